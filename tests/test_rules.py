# -----------------------------------------------------------------------------
# test_rules.py    rule script on the small layouts
# -----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from isebuf import rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/rules"


def case(name):
    return CASES / f"{name}.gds.txt"


def results(name):
    return {result.rule: result for result in rules.measure(case(name))}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
# case, rule, violations, worst in um (None where nothing is in scope)

EXPECTED = [
    ("lub_near",          "LU.b",   0, 19.5),
    ("lub_far",           "LU.b",   1, 20.5),
    ("lub_diagonal_near", "LU.b",   0, math.hypot(14.0, 14.0)),
    ("lub_diagonal_far",  "LU.b",   1, math.hypot(14.5, 14.5)),
    ("lub_strip",         "LU.b",   1, 20.5),
    ("lub_gate",          "LU.b",   1, 20.5),
    ("lub_tie_in_well",   "LU.b",   1, 20.5),
    ("lub_in_well",       "LU.b",   0, None),
    ("lub_two",           "LU.b",   2, 21.0),
    ("lub_two_mirrored",  "LU.b",   2, 21.0),
    ("m1e_near",          "M1.e",   0, 0.22),
    ("m1e_far",           "M1.e",   1, 0.21),
    ("m1e_narrow",        "M1.e",   0, None),
    ("m1e_short",         "M1.e",   0, None),
    ("m1e_notch",         "M1.e",   1, 0.21),
    ("m1e_two",           "M1.e",   2, 0.20),
    ("m1e_two_mirrored",  "M1.e",   2, 0.20),
    ("m1f_near",          "M1.f",   0, 0.60),
    ("m1f_far",           "M1.f",   1, 0.59),
    ("m2e_narrow",        "M2.e",   0, None),
    ("tm2_near",          "TM2.bR", 0, 5.0),
    ("tm2_far",           "TM2.bR", 1, 4.9),
    ("tm2_short",         "TM2.bR", 0, None),
    ("tm2_inductor",      "TM2.bR", 0, None),
] + [
    (f"m{metal}{kind}_{side}", f"M{metal}.{kind}", int(side == "far"), space)
    for metal in (2, 3, 4, 5)
    for kind, near, far in (("e", 0.24, 0.23), ("f", 0.60, 0.59))
    for side, space in (("near", near), ("far", far))
]


@pytest.mark.parametrize("name, rule, violations, worst", EXPECTED)
def test_known_answer(name, rule, violations, worst):
    result = results(name)[rule]
    assert result.violations == violations
    if worst is None:
        assert result.worst_um is None
    else:
        assert result.worst_um == pytest.approx(worst, abs=0.005)


# Every other rule on a one-rule case stays clean
@pytest.mark.parametrize("name, rule", [(name, rule) for name, rule, count, _ in EXPECTED if count])
def test_only_its_rule_breaks(name, rule):
    broken = [result.rule for result in rules.measure(case(name)) if not result.passed]
    assert broken == [rule]


def test_clean_case_passes_every_rule():
    found = results("clean")
    assert sorted(found) == sorted(rules.RULES)
    assert all(result.passed for result in found.values())
    assert found["LU.b"].worst_um == pytest.approx(19.5, abs=0.005)
    assert found["M1.e"].worst_um == pytest.approx(0.22, abs=0.0005)
    assert found["M3.f"].worst_um == pytest.approx(0.60, abs=0.0005)


def test_no_tie_breaks_every_area():
    result = results("lub_no_tie")["LU.b"]
    assert result.violations == 1
    assert result.worst_um == math.inf


# -----------------------------------------------------------------------------
# Files that cannot be judged
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("missing", "no such file"),
    ("empty", "empty file"),
    ("garbled", "unreadable"),
    ("two_tops", "2 top cells"),
    ("no_layers", "none of the layers"),
])
def test_broken_file_fails(name, message):
    if name == "missing":
        assert not case(name).exists()
    with pytest.raises(rules.RuleError, match=message):
        rules.measure(case(name))


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "blank.gds"
    rules.db.Layout().write(str(path))
    with pytest.raises(rules.RuleError, match="no top cell"):
        rules.measure(path)


# Committed cases are what the script writes today
def test_cases_are_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True,
                   capture_output=True)
    written = sorted(path.name for path in tmp_path.glob("*.gds.txt"))
    assert written == sorted(path.name for path in CASES.glob("*.gds.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def command(*names):
    return subprocess.run([sys.executable, "-m", "isebuf.rules", *(str(case(name)) for name in names)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line():
    clean = command("clean", "m1e_near")
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert clean.stdout.count("\n") == 2 * len(rules.RULES) + 1

    broken = command("clean", "m3e_far")
    assert broken.returncode == 1
    assert "m3e_far            M3.e       1 violations" in broken.stdout

    unreadable = command("clean", "garbled", "missing")
    assert unreadable.returncode == 1
    assert "1 of 3 files clean" in unreadable.stdout

    assert command().returncode == 2
