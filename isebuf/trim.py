# -----------------------------------------------------------------------------
# trim.py    production trim code search
# -----------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

# A supply current above this is a broken measurement, not a part.
MAX_CURRENT_UA = 10_000.0


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    estimates_ua: dict[int, float]
    estimate_ua: float


def _current(code, value):
    if value is None:
        raise TrimError(f"no supply current measured at code {code}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"supply current at code {code} is not a number: {value!r}")
    current = float(value)
    if not math.isfinite(current):
        raise TrimError(f"supply current at code {code} is not finite: {current}")
    if current < 0:
        raise TrimError(f"supply current at code {code} is negative: {current} uA")
    if current > MAX_CURRENT_UA:
        raise TrimError(f"supply current at code {code} is absurd: {current} uA")
    return current


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TrimError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def choose_code(measure, subtract_ua, target_ua=100.0, codes=range(16)):
    """Pick the code whose output-stage current estimate is nearest target_ua.

    measure(code) returns the supply current in uA. The estimate is that
    current less subtract_ua, and a tie goes to the lower code.
    """
    subtract_ua = _finite("subtract_ua", subtract_ua)
    target_ua = _finite("target_ua", target_ua)
    codes = sorted(codes)
    if not codes:
        raise TrimError("no codes to measure")
    if len(set(codes)) != len(codes):
        raise TrimError(f"codes repeat: {codes}")

    # Measure every code
    estimates = {}
    for code in codes:
        estimates[code] = _current(code, measure(code)) - subtract_ua

    # Code order check
    for low, high in zip(codes, codes[1:]):
        if estimates[high] <= estimates[low]:
            raise TrimError(
                f"estimate does not rise with the code: {estimates[low]:.2f} uA at code {low}, "
                f"{estimates[high]:.2f} uA at code {high} (trim bits reversed or swapped?)"
            )

    # Nearest to target
    best = min(codes, key=lambda code: (abs(estimates[code] - target_ua), code))
    return TrimResult(code=best, estimates_ua=estimates, estimate_ua=estimates[best])
