# -----------------------------------------------------------------------------
# rules.py    latch-up tie distance and wide-metal spacing
# -----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers and rules of the kit
# -----------------------------------------------------------------------------
# Numbers as in the kit's layers_def.drc, values as in sg13g2_tech_default.json.

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

TIE_REACH_UM = 20.0
COARSE_SIDES = 64
FINE_SIDES   = 128


@dataclass(frozen=True)
class Spacing:
    rule: str
    layer: tuple
    space_um: float
    width_um: float
    run_um: float
    exclude: tuple = None


SPACINGS = (
    Spacing("M1.e",   METAL1,    0.22, 0.30,  1.0),
    Spacing("M1.f",   METAL1,    0.60, 10.0, 10.0),
    Spacing("M2.e",   METAL2,    0.24, 0.39,  1.0),
    Spacing("M2.f",   METAL2,    0.60, 10.0, 10.0),
    Spacing("M3.e",   METAL3,    0.24, 0.39,  1.0),
    Spacing("M3.f",   METAL3,    0.60, 10.0, 10.0),
    Spacing("M4.e",   METAL4,    0.24, 0.39,  1.0),
    Spacing("M4.f",   METAL4,    0.60, 10.0, 10.0),
    Spacing("M5.e",   METAL5,    0.24, 0.39,  1.0),
    Spacing("M5.f",   METAL5,    0.60, 10.0, 10.0),
    Spacing("TM2.bR", TOPMETAL2, 5.00, 5.00, 50.0, IND),
)

RULES = ("LU.b",) + tuple(spacing.rule for spacing in SPACINGS)


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    cell: str
    rule: str
    violations: int
    worst_um: float
    limit_um: float
    note: str = ""

    @property
    def passed(self):
        return self.violations == 0

    def line(self):
        worst = "-" if self.worst_um is None else f"{self.worst_um:.3f} um"
        bound = "max" if self.rule == "LU.b" else "min"
        text = (f"{self.cell:<18} {self.rule:<7} {self.violations:>4} violations   "
                f"worst {worst:>11}   {bound} {self.limit_um:.2f} um")
        return text + (f"   ({self.note})" if self.note else "")


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def load(path):
    """The layout and its single top cell, or RuleError."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def shapes(layout, top, pair):
    """Every shape of one layer under the top cell, flattened and merged."""
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
# Gate areas stay in the N+ area, as in the kit's nact_fet derivation, since a
# finger's drain and source join under its gate in the drawn Activ.

def disc(radius, sides):
    """A regular polygon inside a circle of the given radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def beyond(n_plus, ties, reach_um, sides, dbu):
    """The part of the N+ area farther than reach_um from every tie."""
    return n_plus - ties.minkowski_sum(disc(reach_um / dbu, sides))


def farthest(n_plus, ties, dbu):
    """Largest distance from the N+ area to the nearest tie, to about 0.03 %."""
    box = (n_plus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu

    # coarse polygon first, then the fine one inside its error band
    for sides, steps in ((COARSE_SIDES, 16), (FINE_SIDES, 5)):
        if sides == FINE_SIDES:
            low *= math.cos(math.pi / COARSE_SIDES)
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if beyond(n_plus, ties, middle, sides, dbu).is_empty():
                high = middle
            else:
                low = middle
    return high


def latchup(layout, top):
    activ = shapes(layout, top, ACTIV)
    wells = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    n_plus = (activ - shapes(layout, top, PSD) - shapes(layout, top, NSD_BLOCK) - wells).merged()
    ties = ((activ & shapes(layout, top, PSD)) - wells).merged()
    cell = top.name

    if n_plus.is_empty():
        return Result(cell, "LU.b", 0, None, TIE_REACH_UM, "no N+ area outside a well")
    if ties.is_empty():
        return Result(cell, "LU.b", n_plus.count(), math.inf, TIE_REACH_UM, "no substrate tie")

    far = beyond(n_plus, ties, TIE_REACH_UM, FINE_SIDES, layout.dbu)
    violations = 0 if far.is_empty() else n_plus.interacting(far).count()
    return Result(cell, "LU.b", violations, farthest(n_plus, ties, layout.dbu), TIE_REACH_UM)


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
# Notches inside one polygon are measured as well, which the kit's deck leaves
# out, because a notch beside a wide line is a space as the rule is written.

def spaces(metal, wide, distance, run):
    """Edge pairs closer than distance over a run longer than run, beside a wide part."""
    pairs = metal.space_check(distance, False, db.Region.Euclidian, None, run + 1, None)
    boundary = wide.edges()
    kept = db.EdgePairs()
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & boundary).is_empty():
                kept.insert(pair)
                break
    return kept


def spacing(layout, top, rule):
    metal = shapes(layout, top, rule.layer)
    if metal.is_empty():
        return Result(top.name, rule.rule, 0, None, rule.space_um, "no shapes")

    # parts wider than the rule's width, by opening
    half = round(0.5 * rule.width_um / layout.dbu)
    body = metal - shapes(layout, top, rule.exclude) if rule.exclude else metal
    wide = body.sized(-half).sized(half) & body
    if wide.is_empty():
        return Result(top.name, rule.rule, 0, None, rule.space_um, "no wide line")

    run = round(rule.run_um / layout.dbu)
    limit = round(rule.space_um / layout.dbu)
    broken = spaces(metal, wide, limit, run)
    markers = broken.polygons(1).merged()

    # narrowest space in scope, searched to twice the limit
    near = spaces(metal, wide, 2 * limit, run)
    worst = min((pair.distance() for pair in near.each()), default=None)
    worst_um = None if worst is None else worst * layout.dbu
    note = "" if worst is not None else f"nothing within {2 * rule.space_um:g} um"
    return Result(top.name, rule.rule, markers.count(), worst_um, rule.space_um, note)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def measure(path):
    """Every rule on one file, or RuleError when the file cannot be judged."""
    layout, top = load(path)
    layers = (ACTIV,) + tuple(rule.layer for rule in SPACINGS)
    if all(shapes(layout, top, pair).is_empty() for pair in set(layers)):
        raise RuleError(f"{path}: none of the layers Activ, Metal1 to Metal5 or TopMetal2")
    return [latchup(layout, top)] + [spacing(layout, top, rule) for rule in SPACINGS]


def main(argv):
    if not argv:
        print("usage: python3 -m isebuf.rules FILE.gds...", file=sys.stderr)
        return 2
    failed = 0
    for path in argv:
        try:
            results = measure(path)
        except RuleError as error:
            print(f"error: {error}")
            failed += 1
            continue
        for result in results:
            print(result.line())
        broken = [result.rule for result in results if not result.passed]
        if len(results) != len(RULES):
            print(f"error: {path}: {len(results)} of {len(RULES)} rules measured")
            failed += 1
        elif broken:
            print(f"{path}: broken {', '.join(broken)}")
            failed += 1
    print(f"rules: {len(argv) - failed} of {len(argv)} files clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
