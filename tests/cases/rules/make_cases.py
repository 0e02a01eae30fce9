#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_cases.py    small layouts for the rule script's tests
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
HEADER = "# written by tests/cases/rules/make_cases.py\n"

ACTIV   = (1, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
GATPOLY = (5, 0)
IND     = (27, 0)
METAL   = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def tie(self, left, bottom, size=1.0):
        self.box(ACTIV, left, bottom, left + size, bottom + size)
        return self.box(PSD, left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)

    def n_plus(self, left, bottom, width=1.0, height=1.0):
        return self.box(ACTIV, left, bottom, left + width, bottom + height)

    def pair(self, metal, width, space, run, neighbour=None, length=None):
        """A wide line and a narrower neighbour beside it, parallel over run."""
        length = length or run + 2.0
        neighbour = neighbour or 0.2
        self.box(METAL[metal], 0, 0, width, length)
        start = 0.5 * (length - run)
        return self.box(METAL[metal], width + space, start, width + space + neighbour, start + run)

    def write(self, folder):
        options = db.SaveLayoutOptions()
        options.format = "GDS2Text"
        options.gds2_write_timestamps = False
        path = folder / f"{self.name}.gds.txt"
        self.layout.write(str(path), options)
        path.write_text(HEADER + path.read_text())


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
# One 1 um tie at the origin, N+ areas to its right or along its diagonal.
# Each figure is the distance of the area's far side.

def latchup_cases():
    yield Case("lub_near").tie(0, 0).n_plus(19.5, 0)
    yield Case("lub_far").tie(0, 0).n_plus(20.5, 0)
    yield Case("lub_diagonal_near").tie(0, 0).n_plus(14.0, 14.0)
    yield Case("lub_diagonal_far").tie(0, 0).n_plus(14.5, 14.5)
    yield Case("lub_strip").tie(0, 0).n_plus(6.0, 0, width=15.5)

    # gate over the N+ area, counted with it
    yield Case("lub_gate").tie(0, 0).n_plus(15.0, 0, width=6.5).box(GATPOLY, 20.8, -0.2, 21.6, 1.2)

    # pMOS-like P+ in a well, no tie
    yield (Case("lub_tie_in_well").tie(0, 0).n_plus(20.5, 0).tie(24.0, 0)
           .box(NWELL, 23.0, -1.0, 26.0, 2.0))

    # N+ inside a well is no N+ area for the rule
    yield Case("lub_in_well").tie(0, 0).n_plus(40.0, 0).box(NWELL, 39.0, -1.0, 42.0, 2.0)

    # two far areas, 20.5 um and 21.0 um, in both orders
    yield Case("lub_two").tie(0, 0).n_plus(20.5, 0).n_plus(-21.0, 0)
    yield Case("lub_two_mirrored").tie(0, 0).n_plus(21.0, 0).n_plus(-20.5, 0)

    yield Case("lub_no_tie").n_plus(0, 0)


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def spacing_cases():
    yield Case("m1e_near").pair(1, 0.31, 0.22, 1.2)
    yield Case("m1e_far").pair(1, 0.31, 0.21, 1.2)
    yield Case("m1e_narrow").pair(1, 0.30, 0.19, 1.2)
    yield Case("m1e_short").pair(1, 0.31, 0.19, 1.0)
    yield Case("m1f_near").pair(1, 10.5, 0.60, 10.5)
    yield Case("m1f_far").pair(1, 10.5, 0.59, 10.5)

    for metal in (2, 3, 4, 5):
        yield Case(f"m{metal}e_near").pair(metal, 0.40, 0.24, 1.2)
        yield Case(f"m{metal}e_far").pair(metal, 0.40, 0.23, 1.2)
        yield Case(f"m{metal}f_near").pair(metal, 10.5, 0.60, 10.5)
        yield Case(f"m{metal}f_far").pair(metal, 10.5, 0.59, 10.5)
    yield Case("m2e_narrow").pair(2, 0.39, 0.21, 1.2)

    yield Case("tm2_near").pair("TM2", 5.5, 5.0, 55.0, neighbour=2.0)
    yield Case("tm2_far").pair("TM2", 5.5, 4.9, 55.0, neighbour=2.0)
    yield Case("tm2_short").pair("TM2", 5.5, 4.9, 50.0, neighbour=2.0)

    # inductor area, left out by the rule
    yield Case("tm2_inductor").pair("TM2", 5.5, 4.9, 55.0, neighbour=2.0).box(IND, -1, -1, 15, 59)

    # notch of 0.21 um between two wide arms of one polygon
    yield (Case("m1e_notch").box(METAL[1], 0, 0, 0.5, 3.0).box(METAL[1], 0, 0, 1.21, 0.5)
           .box(METAL[1], 0.71, 0, 1.21, 3.0))

    # neighbours at 0.20 um and 0.21 um on either side, in both orders
    yield (Case("m1e_two").box(METAL[1], 0, 0, 0.31, 3.0)
           .box(METAL[1], -0.40, 0.9, -0.20, 2.1).box(METAL[1], 0.52, 0.9, 0.72, 2.1))
    yield (Case("m1e_two_mirrored").box(METAL[1], 0, 0, 0.31, 3.0)
           .box(METAL[1], -0.41, 0.9, -0.21, 2.1).box(METAL[1], 0.51, 0.9, 0.71, 2.1))


# -----------------------------------------------------------------------------
# Whole cells and broken files
# -----------------------------------------------------------------------------

def other_cases():
    yield (Case("clean").tie(0, 0).n_plus(19.5, 0).n_plus(3.0, 3.0, width=4.0)
           .pair(1, 0.31, 0.22, 1.2).pair(3, 10.5, 0.60, 10.5))
    yield Case("no_layers").box(GATPOLY, 0, 0, 1.0, 1.0)


def main(argv):
    folder = Path(argv[0]) if argv else HERE
    cases = [*latchup_cases(), *spacing_cases(), *other_cases()]
    for case in cases:
        case.write(folder)

    # two top cells
    both = Case("two_tops")
    both.tie(0, 0)
    both.layout.create_cell("spare").shapes(both.layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    both.write(folder)

    (folder / "garbled.gds.txt").write_text(
        HEADER + "HEADER 600\nBGNLIB\nLIBNAME LIB\nUNITS 0.001 1e-09\nBGNSTR\nSTRNAME garbled\n"
        "BOUNDARY\nLAYER eight\nDATATYPE 0\nXY 0: 0\n")
    (folder / "empty.gds.txt").write_text("")
    print(f"wrote {len(cases) + 3} cases in {folder}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
