# -----------------------------------------------------------------------------
# test_trim.py    production trim code search
# -----------------------------------------------------------------------------

import math

import pytest

from isebuf.trim import TrimError, choose_code


def table(estimates, subtract_ua=0.0):
    return lambda code: estimates[code] + subtract_ua


def line(start_ua, step_ua, subtract_ua=0.0):
    return lambda code: subtract_ua + start_ua + step_ua * code


# Known curve
def test_known_curve():
    result = choose_code(line(60.0, 6.0, subtract_ua=80.0), subtract_ua=80.0)
    assert result.code == 7
    assert result.estimate_ua == pytest.approx(102.0)
    assert sorted(result.estimates_ua) == list(range(16))
    assert result.estimates_ua[0] == pytest.approx(60.0)


# Unequal distances
@pytest.mark.parametrize(
    "low_ua, high_ua, expected",
    [(97.0, 104.0, 5), (95.0, 102.0, 6), (98.0, 102.0, 5)],
)
def test_nearest_wins(low_ua, high_ua, expected):
    estimates = {4: 90.0, 5: low_ua, 6: high_ua, 7: 110.0}
    result = choose_code(table(estimates), subtract_ua=0.0, codes=range(4, 8))
    assert result.code == expected


# Code order
def test_reversed_order_is_caught():
    with pytest.raises(TrimError, match="does not rise"):
        choose_code(line(150.0, -6.0), subtract_ua=0.0)


def test_flat_step_is_caught():
    estimates = {0: 90.0, 1: 96.0, 2: 96.0, 3: 104.0}
    with pytest.raises(TrimError, match="does not rise"):
        choose_code(table(estimates), subtract_ua=0.0, codes=range(4))


# Bad measurements
@pytest.mark.parametrize(
    "bad, reason",
    [
        (None, "no supply current"),
        ("104.2 uA", "not a number"),
        (True, "not a number"),
        (math.nan, "not finite"),
        (math.inf, "not finite"),
        (-3.0, "negative"),
        (2.0e4, "absurd"),
    ],
)
def test_bad_measurement_fails(bad, reason):
    def measure(code):
        return bad if code == 3 else 150.0 + 6.0 * code

    with pytest.raises(TrimError, match=f"code 3.*{reason}|{reason}.*code 3"):
        choose_code(measure, subtract_ua=80.0)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


# Subtraction
@pytest.mark.parametrize("subtract_ua, expected", [(84.0, 8), (72.0, 6)])
def test_subtract_is_applied(subtract_ua, expected):
    result = choose_code(line(136.0, 6.0), subtract_ua=subtract_ua)
    assert result.code == expected
    assert result.estimate_ua == pytest.approx(100.0)
    assert result.estimates_ua[0] == pytest.approx(136.0 - subtract_ua)
