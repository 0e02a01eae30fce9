# -----------------------------------------------------------------------------
# test_plots.py    readers of the datasheet plot script
# -----------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from isebuf import plots

ROOT = Path(__file__).resolve().parents[1]

VALUES = """row,where,value,unit,netlist
settling,tt,47.686,ns,configured
unity_gain_frequency,tt code=0,23.84502,MHz,configured
offset,"tt, 3sigma of 3 samples",-4.5,mV,configured
offset,"tt, 3sigma of 3 samples",3.8,mV,configured
"""

LOOP = """ frequency         loop_db           loop_deg
 1.0000000000e+00  6.2117617811e+01 -3.1432790542e-03
 1.0000000000e+01  6.2000000000e+01 -3.1000000000e-02
 1.0000000000e+02  5.0000000000e+01 -4.5000000000e+01
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# values.csv
# -----------------------------------------------------------------------------

def test_values_known(tmp_path):
    write(tmp_path / "spec/values.csv", VALUES)
    rows = plots.read_values(tmp_path)
    assert len(rows) == 4
    assert plots.value(rows, "settling", "tt") == pytest.approx(47.686)
    assert plots.value(rows, "unity_gain_frequency", "tt code=0") == pytest.approx(23.84502)
    assert rows[2]["where"] == "tt, 3sigma of 3 samples"


@pytest.mark.parametrize("text", [
    "",
    VALUES.replace("row,where", "name,where"),
    VALUES + "settling,ss_hot,64.1,ns\n",
    VALUES + "settling,ss_hot,fast,ns,configured\n",
    VALUES + "settling,ss_hot,nan,ns,configured\n",
    "row,where,value,unit,netlist\n",
])
def test_values_garbled(tmp_path, text):
    write(tmp_path / "spec/values.csv", text)
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path)


def test_values_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_values(tmp_path)


def test_value_absent_or_twice(tmp_path):
    write(tmp_path / "spec/values.csv", VALUES + "settling,tt,50.0,ns,configured\n")
    rows = plots.read_values(tmp_path)
    with pytest.raises(plots.PlotError, match="2 values"):
        plots.value(rows, "settling", "tt")
    with pytest.raises(plots.PlotError, match="0 values"):
        plots.value(rows, "settling", "ss_hot")


# -----------------------------------------------------------------------------
# wrdata, codes and logs
# -----------------------------------------------------------------------------

def test_columns_known(tmp_path):
    curve = plots.read_columns(write(tmp_path / "loop.txt", LOOP), ["frequency", "loop_db", "loop_deg"])
    assert list(curve["frequency"]) == [1.0, 10.0, 100.0]
    assert curve["loop_db"][2] == pytest.approx(50.0)
    assert curve["loop_deg"][2] == pytest.approx(-45.0)


@pytest.mark.parametrize("text", [
    LOOP.replace("loop_deg", "loop_ph"),
    LOOP + " 1.0e+03  4.0e+01\n",
    LOOP + " 1.0e+03  4.0e+01  oops\n",
    LOOP + " 5.0e+01  4.0e+01  -5.0e+01\n",
    LOOP.splitlines()[0] + "\n" + LOOP.splitlines()[1] + "\n",
])
def test_columns_garbled(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_columns(write(tmp_path / "loop.txt", text), ["frequency", "loop_db", "loop_deg"])


def test_columns_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_columns(tmp_path / "loop.txt", ["frequency", "loop_db"])


def codes_text(skip=None, extra=""):
    rows = [f"{code},{160 + 2 * code:.4f},{85 + 2 * code:.4f}" for code in range(16) if code != skip]
    return "code,supply_ua,output_ua\n" + "\n".join(rows) + "\n" + extra


def test_codes_known(tmp_path):
    codes = plots.read_codes(write(tmp_path / "codes.csv", codes_text()))
    assert sorted(codes) == list(range(16))
    assert codes[0] == (160.0, 85.0)
    assert codes[15] == (190.0, 115.0)


@pytest.mark.parametrize("text", [codes_text(skip=7), codes_text(extra="3,1.0,2.0\n"),
                                  codes_text(extra="16,1.0,2.0\n"), codes_text(extra="x,1,2\n"),
                                  codes_text().replace("output_ua", "iq_ua")])
def test_codes_garbled(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_codes(write(tmp_path / "codes.csv", text))


def sample(folder, number, text):
    write(folder / f"tt_sample_{number}/run.log", text)


def test_offsets_known(tmp_path):
    for number, offset in ((1, -0.5), (2, 1.25), (3, 2.0)):
        sample(tmp_path, number, f"out_end = 0.25\noffset_mv = {offset:e}\n")
    assert list(plots.read_offsets(tmp_path)) == [-0.5, 1.25, 2.0]


@pytest.mark.parametrize("numbers, broken", [((1, 3), None), ((1, 2), 2), ((2, 3), None), ((), None)])
def test_offsets_garbled(tmp_path, numbers, broken):
    for number in numbers:
        sample(tmp_path, number, "offset_mv = oops\n" if number == broken else "offset_mv = 1.0\n")
    with pytest.raises(plots.PlotError):
        plots.read_offsets(tmp_path)


def test_run_folder_names(tmp_path):
    (tmp_path / "openloop/tt_code_0").mkdir(parents=True)
    (tmp_path / "openloop/ss_hot_code_15.0").mkdir(parents=True)
    (tmp_path / "settle/tt").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "openloop", "tt", 0).name == "tt_code_0"
    assert plots.run_folder(tmp_path, "openloop", "ss_hot", 15).name == "ss_hot_code_15.0"
    assert plots.run_folder(tmp_path, "settle", "tt").name == "tt"
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "openloop", "tt", 15)


# -----------------------------------------------------------------------------
# Generator and commit
# -----------------------------------------------------------------------------

def git(folder, *words):
    command = ["git", "-C", str(folder), "-c", "user.name=isebuf", "-c", "user.email=isebuf@localhost", *words]
    return subprocess.run(command, capture_output=True, text=True, check=True).stdout.strip()


def test_commit_clean_and_changed(tmp_path):
    git(tmp_path, "init", "-q")
    write(tmp_path / "deck.sp", "* deck\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "deck")
    head = git(tmp_path, "rev-parse", "--short", "HEAD")
    assert plots.commit(tmp_path) == head

    # untracked files leave the tree clean, a changed tracked file does not
    write(tmp_path / "notes.txt", "scratch\n")
    assert plots.commit(tmp_path) == head
    write(tmp_path / "deck.sp", "* deck, changed\n")
    assert plots.commit(tmp_path) == head + "+changes"


def test_commit_outside_a_repository(tmp_path):
    with pytest.raises(plots.PlotError, match="no commit"):
        plots.commit(tmp_path)


def test_source_names_generator_and_commit():
    caption = plots.source("run build/signoff/isebuf")
    assert caption == f"isebuf/plots.py, run build/signoff/isebuf, plotted at commit {plots.commit()}"


# -----------------------------------------------------------------------------
# Whole script on a small run
# -----------------------------------------------------------------------------

def small_run(folder):
    values = ["row,where,value,unit,netlist",
              'offset,"tt, 3sigma of 3 samples",-2.0,mV,configured',
              'offset,"tt, 3sigma of 3 samples",3.0,mV,configured']
    frequency = np.logspace(0, 9, 10)
    time = np.linspace(1.5e-6, 6e-6, 200)
    for corner in plots.CORNERS:
        values.append(f"settling,{corner},50.0,ns,configured")
        values.append(f"quiescent_current,{corner},99.0,uA,configured")
        for code in plots.CODES:
            values.append(f"unity_gain_frequency,{corner} code={code},20.0,MHz,configured")
            lines = [f"{f:e} {60 - 20 * math.log10(f / 1e3 + 1):e} {-90.0:e}" for f in frequency]
            write(folder / f"spec/openloop/{corner}_code_{code}/loop.txt",
                  "frequency loop_db loop_deg\n" + "\n".join(lines) + "\n")
        output = np.where((time >= 2e-6) & (time < 4e-6), 0.35, 0.15)
        write(folder / f"spec/settle/{corner}/step.txt",
              "time v(out)\n" + "\n".join(f"{t:e} {v:e}" for t, v in zip(time, output)) + "\n")
        write(folder / f"spec/settle/{corner}/run.log", "rise_ns = 4.8e+01\nfall_ns = 5.0e+01\n")
        write(folder / f"spec/iq/{corner}/codes.csv", codes_text().replace("93.0000", "99.0000"))
        write(folder / f"spec/iq/{corner}/command.log", "code = 4\niq_ua = 99.0\n")
    write(folder / "spec/values.csv", "\n".join(values) + "\n")
    for number in (1, 2, 3):
        sample(folder / "spec/offset", number, f"offset_mv = {number - 1.5:e}\n")


def test_script_writes_every_plot(tmp_path, monkeypatch):
    small_run(tmp_path / "run")
    gds = ROOT / "tests/cases/rules/clean.gds.txt"
    drawn = {}
    finish = plots.finish

    def keep(figure, caption, path):
        drawn[path.name] = (caption, [len(axes.lines) for axes in figure.axes])
        return finish(figure, caption, path)

    monkeypatch.setattr(plots, "finish", keep)
    status = plots.main([str(tmp_path / "run"), "--cell", "clean", "--gds", str(gds),
                         "--out", str(tmp_path / "doc")])
    assert status == 0
    names = sorted(path.name for path in (tmp_path / "doc").glob("*.png"))
    assert names == ["follower_step_settling.png", "layout_clean.png", "loop_gain_codes_0_15.png",
                     "offset_histogram.png", "quiescent_current_trim_codes.png"]

    # every figure names its generator and commit
    assert sorted(drawn) == names
    for caption, _ in drawn.values():
        assert caption.startswith("isebuf/plots.py, ")
        assert caption.endswith(f", plotted at commit {plots.commit()}")

    # rising and falling edge, each a waveform and an error panel
    corners = len(plots.CORNERS)
    assert drawn["follower_step_settling.png"][1] == [corners, corners, corners + 2, corners + 2]


def test_step_needs_both_edges(tmp_path, capsys):
    small_run(tmp_path / "run")
    step = tmp_path / "run/spec/settle/ss_hot/step.txt"
    lines = step.read_text().splitlines()
    step.write_text("\n".join(line for line in lines if not line[0].isdigit() or float(line.split()[0]) < 3.5e-6))
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "doc")]) == 1
    assert "ss_hot: step.txt does not span both edges" in capsys.readouterr().err


@pytest.mark.parametrize("text, words", [
    ("rise_ns = 4.8e+01\nfall_ns = 6.0e+01\n", "values.csv 50.0 ns"),
    ("rise_ns = 4.8e+01\n", "no value for fall_ns"),
])
def test_step_edges_agree_with_the_row(tmp_path, capsys, text, words):
    small_run(tmp_path / "run")
    write(tmp_path / "run/spec/settle/tt/run.log", text)
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "doc")]) == 1
    assert words in capsys.readouterr().err


def test_script_fails_on_a_missing_file(tmp_path, capsys):
    small_run(tmp_path / "run")
    (tmp_path / "run/spec/settle/ff_cold/step.txt").unlink()
    status = plots.main([str(tmp_path / "run"), "--gds", str(tmp_path / "none.gds"),
                         "--out", str(tmp_path / "doc")])
    assert status == 1
    assert "ff_cold/step.txt: no such file" in capsys.readouterr().err


def test_script_fails_on_a_held_code_mismatch(tmp_path, capsys):
    small_run(tmp_path / "run")
    write(tmp_path / "run/spec/iq/tt/command.log", "code = 5\n")
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "doc")]) == 1
    assert "tt: codes.csv gives" in capsys.readouterr().err


def test_layout_missing_cell_or_file(tmp_path):
    gds = ROOT / "tests/cases/rules/clean.gds.txt"
    with pytest.raises(plots.PlotError, match="no cell isebuf_open"):
        plots.layout_view(gds, "isebuf_open", tmp_path)
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.layout_view(tmp_path / "none.gds", "clean", tmp_path)
