# -----------------------------------------------------------------------------
# test_runlog.py    rows and verdict of make run
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from isebuf import runlog

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests/cases/runlog"
CONFIG = "signoff/isebuf.toml"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # The configuration names its include from the project's root
    monkeypatch.chdir(ROOT)


def case(folder, name, text=None, status=None):
    """A copy of a case log and its status in folder, either of them replaced."""
    log = folder / f"{name}.log"
    log.write_text((CASES / f"{name}.log").read_text() if text is None else text)
    status_text = (CASES / f"{name}.status").read_text() if status is None else f"{status}\n"
    log.with_suffix(".status").write_text(status_text)
    return str(log)


def settle_missed(folder):
    text = (CASES / "settle.log").read_text()
    text = text.replace("row settling, met: 47.626 ns (at most 150)", "row settling, missed: 167.2 ns (at most 150)")
    return case(folder, "settle", text, status=1)


def verdict(capsys, logs, config=CONFIG):
    status = runlog.main(["verdict", config, *logs])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("make run: ")
    return lines[0], status


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def test_project_rows():
    rows = runlog.stretch_rows(CONFIG)
    assert rows["psrr"] and rows["thd"] and rows["trim_estimate_error"]
    assert not rows["settling"] and not rows["model_phase_margin"]


def test_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\n\n[[spec]]\nname = "psrr"\nstretch = true\n')
    (tmp_path / "own.toml").write_text(f'include = ["{tmp_path}/limits.toml"]\n[[spec]]\nname = "leak"\n')
    assert runlog.stretch_rows(tmp_path / "own.toml") == {"gain": False, "psrr": True, "leak": False}


@pytest.mark.parametrize("text", ['include = "none.toml"\n', "[[spec]\n", '[[spec]]\nmax = 1\n'])
def test_config_broken(tmp_path, capsys, text):
    (tmp_path / "own.toml").write_text(text)
    line, status = verdict(capsys, [case(tmp_path, "settle")], str(tmp_path / "own.toml"))
    assert status == 1
    assert line.startswith("make run: FAIL, ")


# -----------------------------------------------------------------------------
# Known logs
# -----------------------------------------------------------------------------

def test_rows_mark_stretch(tmp_path, capsys):
    assert runlog.main(["rows", CONFIG, case(tmp_path, "settle"), case(tmp_path, "psrr")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["row settling, met: 47.626 ns (at most 150) at tt",
                     "row minimum_output_current, met: 47.76441 uA (at least 10) at tt",
                     "stretch row psrr, missed: 29.63343 dB (at least 30) at tt"]


def test_stretch_miss_passes(tmp_path, capsys):
    line, status = verdict(capsys, [case(tmp_path, "settle"), case(tmp_path, "psrr")])
    assert status == 0
    assert line == "make run: PASS, 2 benches, 1 stretch miss (psrr)"


def test_all_met(tmp_path, capsys):
    line, status = verdict(capsys, [case(tmp_path, "settle")])
    assert status == 0
    assert line == "make run: PASS, 1 bench, 0 stretch misses"


@pytest.mark.parametrize("binding_first", [True, False])
def test_binding_and_stretch_miss(tmp_path, capsys, binding_first):
    logs = [settle_missed(tmp_path), case(tmp_path, "psrr")]
    line, status = verdict(capsys, logs if binding_first else logs[::-1])
    assert status == 1
    assert line == "make run: FAIL, binding rows missed: settling; 1 stretch miss (psrr)"

    runlog.main(["rows", CONFIG, *logs])
    assert capsys.readouterr().out.splitlines() == [
        "row settling, missed: 167.2 ns (at most 150) at tt",
        "row minimum_output_current, met: 47.76441 uA (at least 10) at tt",
        "stretch row psrr, missed: 29.63343 dB (at least 30) at tt"]


def test_signoff_status_kept(tmp_path, capsys):
    log = case(tmp_path, "offset", "SIGNOFF ERROR: there is no bench offset\n", status=2)
    line, status = verdict(capsys, [case(tmp_path, "settle"), log])
    assert status == 2
    assert "signoff sim exited 2" in line


def test_run_fault_fails(tmp_path, capsys):
    text = ("settle tt: ngspice stopped; see build/run/settle/spec/settle/tt/run.log\n"
            "row settling, not measured: ngspice stopped\n"
            "row minimum_output_current, not measured: ngspice stopped\n"
            "Not a sign-off. Configured netlists; runs in build/run/settle/spec\n")
    log = case(tmp_path, "settle", text, status=1)
    line, status = verdict(capsys, [log])
    assert status == 1
    assert line.startswith("make run: FAIL, binding rows missed: settling, minimum_output_current")


def test_failed_bench_shows_its_log(tmp_path, capsys):
    text = ("settle tt: ngspice stopped; see build/run/settle/spec/settle/tt/run.log\n"
            "Not a sign-off. Configured netlists; runs in build/run/settle/spec\n")
    log = case(tmp_path, "settle", text, status=1)
    runlog.main(["rows", CONFIG, log])
    assert capsys.readouterr().out.splitlines() == [
        "settle tt: ngspice stopped; see build/run/settle/spec/settle/tt/run.log",
        f"bench settle: signoff sim exited 1, see {log}"]
    line, status = verdict(capsys, [log])
    assert status == 1
    assert line == f"make run: FAIL, bench settle: signoff sim exited 1, see {log}; 0 stretch misses"


# -----------------------------------------------------------------------------
# Garbled or missing logs
# -----------------------------------------------------------------------------

SETTLE = (CASES / "settle.log").read_text()


@pytest.mark.parametrize("text, words", [
    ("", "cut short"),
    (SETTLE.rsplit("Not a sign-off", 1)[0], "cut short"),
    (SETTLE.replace("row settling, met:", "row settling, fine:"), "not understood"),
    (SETTLE.replace("row settling,", "row settle_time,"), "not in the configuration"),
    (SETTLE.replace("row settling, met:", "row settling, missed:"), "exit status 0"),
    ("settle tt: high=0.35\nNot a sign-off. Configured netlists\n", "no rows"),
])
def test_garbled_log_fails(tmp_path, capsys, text, words):
    line, status = verdict(capsys, [case(tmp_path, "psrr"), case(tmp_path, "settle", text, status=0)])
    assert status == 1
    assert line.startswith("make run: FAIL, ")
    assert words in line


def test_missing_log_fails(tmp_path, capsys):
    log = case(tmp_path, "settle")
    Path(log).unlink()
    line, status = verdict(capsys, [case(tmp_path, "psrr"), log])
    assert status == 1
    assert "no such log" in line


@pytest.mark.parametrize("status_text", [None, "", "done"])
def test_missing_status_fails(tmp_path, capsys, status_text):
    log = Path(case(tmp_path, "settle"))
    if status_text is None:
        log.with_suffix(".status").unlink()
    else:
        log.with_suffix(".status").write_text(status_text)
    line, status = verdict(capsys, [str(log)])
    assert status == 1
    assert "exit status" in line
