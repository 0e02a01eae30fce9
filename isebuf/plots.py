# -----------------------------------------------------------------------------
# plots.py    datasheet plots from a sign-off run
# -----------------------------------------------------------------------------

import argparse
import csv
import functools
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

from isebuf import spice

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT      = Path(__file__).resolve().parents[1]
GENERATOR = "isebuf/plots.py"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
           "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}
CODES   = (0, 15)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# 0.1 % of the 0.2 V step, and each edge of the settle bench: name, start,
# time of its final value and the figure of its settling time
BAND_V = 0.2e-3
EDGES  = (("rising",  2.0005e-6, 3.99e-6, "rise_ns"),
          ("falling", 4.0005e-6, 5.99e-6, "fall_ns"))

IQ_LIMITS_UA     = (85.0, 115.0)
OFFSET_LIMIT_MV  = 9.0
PHASE_AT_PM_DEG  = -125.0
DPI              = 120

# drawn layers, lowest first
LAYERS = (
    ("NWell",     (31, 0),  "#b8d8b8"),
    ("Activ",     (1, 0),   "#2e8b57"),
    ("PolyRes",   (128, 0), "#f4a6a6"),
    ("GatPoly",   (5, 0),   "#d62728"),
    ("Metal1",    (8, 0),   "#1f77b4"),
    ("Metal2",    (10, 0),  "#9467bd"),
    ("Metal3",    (30, 0),  "#8c564b"),
    ("Metal4",    (50, 0),  "#e377c2"),
    ("Metal5",    (67, 0),  "#bcbd22"),
    ("MIM",       (36, 0),  "#17becf"),
    ("TopMetal1", (126, 0), "#ff7f0e"),
    ("TopMetal2", (134, 0), "#7f7f7f"),
)


class PlotError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def _text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise PlotError(f"{path}: empty file")
    return text


def read_values(run):
    """Rows of the run's values.csv, each with its value as a float."""
    path = Path(run) / "spec/values.csv"
    lines = list(csv.reader(_text(path).splitlines()))
    if lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: header {lines[0]} is not {VALUES_HEADER}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, fields))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise PlotError(f"{path}:{number}: value {row['value']!r} is not a number") from None
        if not math.isfinite(row["value"]):
            raise PlotError(f"{path}:{number}: value {row['value']} is not finite")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def value(rows, name, where):
    """The one value of a row at one place, such as ('settling', 'tt')."""
    found = [row["value"] for row in rows if row["row"] == name and row["where"] == where]
    if len(found) != 1:
        raise PlotError(f"values.csv has {len(found)} values of {name} at {where}, expected one")
    return found[0]


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = _text(path).splitlines()
    header = lines[0].split()
    if header != list(names):
        raise PlotError(f"{path}: columns {header}, expected {list(names)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise PlotError(f"{path}: expected rows of {len(names)} numbers")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: {names[0]} does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_codes(path):
    """Supply and output current in uA at each trim code, from the iq bench."""
    lines = list(csv.reader(_text(path).splitlines()))
    if lines[0] != ["code", "supply_ua", "output_ua"]:
        raise PlotError(f"{path}: header {lines[0]}")
    codes = {}
    for fields in lines[1:]:
        try:
            code, supply, output = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise PlotError(f"{path}: bad line {fields}") from None
        if len(fields) != 3 or code in codes or not (math.isfinite(supply) and math.isfinite(output)):
            raise PlotError(f"{path}: bad line {fields}")
        codes[code] = (supply, output)
    if sorted(codes) != list(range(16)):
        raise PlotError(f"{path}: codes {sorted(codes)}, expected 0 to 15")
    return codes


def read_figures(path, names):
    """Figures printed as 'name = number' in an ngspice or bench log."""
    try:
        return spice.figures(_text(path), names)
    except spice.SimulationError as error:
        raise PlotError(f"{path}: {error}") from None


def read_offsets(folder):
    """offset_mv of every mismatch sample, tt_sample_1 upwards without a gap."""
    folder = Path(folder)
    found = sorted(int(match[1]) for path in folder.glob("tt_sample_*")
                   if (match := re.fullmatch(r"tt_sample_(\d+)", path.name)))
    if not found:
        raise PlotError(f"{folder}: no tt_sample_N folders")
    if found != list(range(1, len(found) + 1)):
        raise PlotError(f"{folder}: samples {found} are not 1 to {len(found)}")
    return np.array([read_figures(folder / f"tt_sample_{n}/run.log", ["offset_mv"])["offset_mv"]
                     for n in found])


def run_folder(spec, bench, corner, code=None):
    """A bench's run folder at a corner, and at a code where the row sweeps it."""
    if code is None:
        names = [corner]
    else:
        names = [f"{corner}_code_{code}", f"{corner}_code_{float(code)}"]
    for name in names:
        if (spec / bench / name).is_dir():
            return spec / bench / name
    raise PlotError(f"{spec / bench}: no run folder {' or '.join(names)}")


def commit(root=ROOT):
    """Short commit of the work tree, with +changes when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"no commit to name for {root}: {error}") from None
    if not head:
        raise PlotError(f"no commit to name for {root}")
    return head + "+changes" * bool(changes)


@functools.cache
def plotting_commit():
    """The work tree's commit when plotting starts, before any plot is rewritten."""
    return commit()


def source(what):
    """Caption naming the generator, what it plots and the commit of the work tree."""
    return f"{GENERATOR}, {what}, plotted at commit {plotting_commit()}"


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def finish(figure, caption, path):
    figure.text(0.01, 0.005, caption, fontsize=7, color="dimgray", ha="left", va="bottom")
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return path


def loop_gain(run, rows, out):
    spec = Path(run) / "spec"
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7.0, 6.0), sharex=True)
    for corner in CORNERS:
        for code, style in zip(CODES, ("-", "--")):
            curve = read_columns(run_folder(spec, "openloop", corner, code) / "loop.txt",
                                 ["frequency", "loop_db", "loop_deg"])
            ugf = value(rows, "unity_gain_frequency", f"{corner} code={code}")
            label = f"{corner} code {code}, {ugf:.1f} MHz"
            gain.semilogx(curve["frequency"], curve["loop_db"], style, color=COLOURS[corner],
                          lw=1.0, label=label)
            phase.semilogx(curve["frequency"], curve["loop_deg"], style, color=COLOURS[corner], lw=1.0)
    gain.axhline(0.0, color="gray", lw=0.6)
    phase.axhline(PHASE_AT_PM_DEG, color="gray", lw=0.6, ls=":")
    phase.text(2.0, PHASE_AT_PM_DEG + 4, "55 deg phase margin", fontsize=7, color="gray")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_ylim(-60, 80)
    gain.set_title("Follower loop gain, trim codes 0 (solid) and 15 (dashed)", fontsize=10)
    gain.legend(fontsize=6, ncol=2, loc="lower left")
    for axes in (gain, phase):
        axes.grid(True, which="both", lw=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return finish(figure, source(f"run {run}"), out / "loop_gain_codes_0_15.png")


def follower_step(run, rows, out):
    spec = Path(run) / "spec"
    figure, axes = plt.subplots(2, 2, figsize=(9.0, 6.0), sharex="col", sharey="row")
    for corner in CORNERS:
        folder = run_folder(spec, "settle", corner)
        curve = read_columns(folder / "step.txt", ["time", "v(out)"])
        time, out_v = curve["time"], curve["v(out)"]
        if not time[0] < EDGES[0][1] < EDGES[-1][2] < time[-1]:
            raise PlotError(f"{corner}: step.txt does not span both edges of the step")

        # each edge against its own settling time, the worse of which is the row
        edge_ns = read_figures(folder / "run.log", [edge[3] for edge in EDGES])
        settle_ns = value(rows, "settling", corner)
        if not math.isclose(max(edge_ns.values()), settle_ns, abs_tol=0.01):
            raise PlotError(f"{corner}: run.log gives edges of {edge_ns} ns, values.csv {settle_ns} ns")

        for column, (name, start, final_at, figure_name) in enumerate(EDGES):
            final = np.interp(final_at, time, out_v)
            shown = (time > start - 20e-9) & (time < start + 150e-9)
            axes[0, column].plot(1e9 * (time[shown] - start), out_v[shown], color=COLOURS[corner], lw=1.0,
                                 label=f"{corner}, {edge_ns[figure_name]:.1f} ns")
            axes[1, column].plot(1e9 * (time[shown] - start), 1e3 * (out_v[shown] - final),
                                 color=COLOURS[corner], lw=1.0)

    for column, (name, start, _, _) in enumerate(EDGES):
        wave, error = axes[:, column]
        for bound in (-BAND_V, BAND_V):
            error.axhline(1e3 * bound, color="gray", lw=0.8, ls="--")
        wave.set_title(f"{name} edge at {1e6 * start:.0f} us", fontsize=9)
        wave.legend(fontsize=7, loc="center right", title="corner, settling time", title_fontsize=7)
        error.set_xlabel("time after the input edge (ns)")
        for one in (wave, error):
            one.grid(True, lw=0.3)
    axes[1, 0].set_ylim(-1.0, 1.0)
    axes[0, 0].set_ylabel("output (V)")
    axes[1, 0].set_ylabel("error to final value (mV)")
    figure.suptitle("Follower step 0.15 V to 0.35 V and back, 0.1 % band (dashed)", fontsize=10)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return finish(figure, source(f"run {run}"), out / "follower_step_settling.png")


def quiescent_current(run, rows, out):
    spec = Path(run) / "spec"
    figure, axes = plt.subplots(figsize=(7.0, 4.5))
    for corner in CORNERS:
        folder = run_folder(spec, "iq", corner)
        codes = read_codes(folder / "codes.csv")
        held = int(read_figures(folder / "command.log", ["code"])["code"])
        trimmed = value(rows, "quiescent_current", corner)
        if not math.isclose(trimmed, codes[held][1], abs_tol=0.1):
            raise PlotError(f"{corner}: codes.csv gives {codes[held][1]} uA at code {held}, "
                            f"values.csv {trimmed} uA")
        axes.plot(range(16), [codes[code][1] for code in range(16)], "o-", ms=3, lw=1.0,
                  color=COLOURS[corner], label=f"{corner}, code {held}, {trimmed:.1f} uA")
        axes.plot([held], [trimmed], "s", ms=8, mfc="none", color=COLOURS[corner])
    for bound in IQ_LIMITS_UA:
        axes.axhline(bound, color="gray", lw=0.8, ls="--")
    axes.set_xticks(range(16))
    axes.set_xlabel("trim code")
    axes.set_ylabel("output-stage current I(vddo) (uA)")
    axes.set_title("Quiescent current against trim code, held code boxed", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, lw=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return finish(figure, source(f"run {run}"), out / "quiescent_current_trim_codes.png")


def offset_histogram(run, out):
    rows = read_values(run)
    offsets = read_offsets(Path(run) / "spec/offset")
    where = f"tt, 3sigma of {len(offsets)} samples"
    bounds = sorted(row["value"] for row in rows if row["row"] == "offset" and row["where"] == where)
    if len(bounds) != 2:
        raise PlotError(f"values.csv has {len(bounds)} offset values at {where!r}, expected two")
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    figure, axes = plt.subplots(figsize=(7.0, 4.5))
    axes.hist(offsets, bins=np.linspace(-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV, 37), color="tab:blue",
              edgecolor="black", lw=0.5)
    for bound in bounds:
        axes.axvline(bound, color="tab:red", lw=1.0, ls="--")
    for bound in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axes.axvline(bound, color="gray", lw=1.0)
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Input offset of {len(offsets)} mismatch samples at tt, mean {mean:.2f} mV, "
                   f"sigma {sigma:.2f} mV\nmean and 3 sigma (dashed) {bounds[0]:.2f} mV to "
                   f"{bounds[1]:.2f} mV, limit (solid) {OFFSET_LIMIT_MV:g} mV", fontsize=9)
    axes.grid(True, lw=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return finish(figure, source(f"run {run}"), out / "offset_histogram.png")


def layout_view(gds, cell, out):
    from isebuf import rules

    try:
        layout, top = rules.load(gds)
    except rules.RuleError as error:
        raise PlotError(str(error)) from None
    if top.name != cell:
        raise PlotError(f"{gds}: no cell {cell} at the top")

    figure, axes = plt.subplots(figsize=(7.0, 7.0))
    drawn = 0
    for name, pair, colour in LAYERS:
        region = rules.shapes(layout, top, pair)
        outlines = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        if outlines:
            axes.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors=colour,
                                               alpha=0.45, lw=0.3, label=name))
            drawn += 1
    if not drawn:
        raise PlotError(f"{gds}: {cell} has none of the drawn layers")
    box = top.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell}, {box.width():.1f} um by {box.height():.1f} um", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return finish(figure, source(f"layout {gds}"), out / f"layout_{cell}.png")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isebuf.plots")
    parser.add_argument("run", nargs="?", default="build/signoff/isebuf", help="signoff run folder")
    parser.add_argument("--offset", help="run folder of the mismatch samples (default RUN)")
    parser.add_argument("--cell", default="isebuf_open", help="cell of the layout plot")
    parser.add_argument("--gds", help="its GDS (default build/layout/CELL.gds)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args(argv)

    run = Path(options.run)
    offset = Path(options.offset) if options.offset else run
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    gds = options.gds or f"build/layout/{options.cell}.gds"
    try:
        rows = read_values(run)
        written = [loop_gain(run, rows, out), follower_step(run, rows, out),
                   quiescent_current(run, rows, out), offset_histogram(offset, out),
                   layout_view(gds, options.cell, out)]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
