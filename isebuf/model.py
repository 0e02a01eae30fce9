# -----------------------------------------------------------------------------
# model.py    behavioural model of the follower
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, least_squares

BAND = 0.2e-3       # 0.1 % of the 0.2 V step
EDGE = 1e-9         # input ramp, as in the settle bench
STEPS = 12_000      # integration steps of one simulated window


class ModelError(ValueError):
    pass


def paired(first, second, least, what, kind=float):
    """Two sample arrays of one length, at least `least` long and finite."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=kind)
    if first.ndim != 1 or first.shape != second.shape or len(first) < least:
        raise ModelError(f"the {what} needs at least {least} samples, paired one to one")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ModelError(f"the {what} holds a value that is not finite")
    return first, second


# -----------------------------------------------------------------------------
# Open loop
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    """A(s) = a0 (1 - s/wz) / ((1 + s/wp1) (1 + s/wp2)).

    The poles are positive frequencies. The zero lies at s = 2 pi z_hz, so a
    left-half-plane zero has a negative z_hz, and math.inf stands for none.
    """
    a0: float
    p1_hz: float
    p2_hz: float
    z_hz: float = math.inf

    @property
    def a0_db(self):
        return 20 * math.log10(self.a0)

    @property
    def wp1(self):
        return 2 * math.pi * self.p1_hz

    @property
    def wp2(self):
        return 2 * math.pi * self.p2_hz

    @property
    def wz(self):
        return 2 * math.pi * self.z_hz

    def gain(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.a0 * (1 - s / self.wz) / ((1 + s / self.wp1) * (1 + s / self.wp2))

    def phase_deg(self, frequency):
        """Continuous phase, without the wrap of np.angle."""
        f = np.asarray(frequency, dtype=float)
        return -np.degrees(np.arctan(f / self.z_hz) + np.arctan(f / self.p1_hz) + np.arctan(f / self.p2_hz))

    def crossover(self):
        """Unity-gain frequency and phase margin."""
        if self.a0 <= 1:
            raise ModelError(f"a DC gain of {self.a0:.3g} has no unity-gain crossing")
        magnitude = lambda log_f: math.log(abs(self.gain(math.exp(log_f))))
        low = math.log(self.p1_hz * 1e-3)
        high = math.log(self.a0 * self.p1_hz)
        for _ in range(60):
            if magnitude(high) < 0:
                break
            high += math.log(2)
        else:
            raise ModelError("the loop gain never falls below one")
        ugf = math.exp(brentq(magnitude, low, high, xtol=1e-12))
        return ugf, 180 + float(self.phase_deg(ugf))


class StepError:
    """Settling error of the follower's unit step, from its loop gain.

    The step response is (2/pi) times the integral of Re H(w) sin(wt)/w over
    w, with H = T/(1+T), taken by the trapezoid rule on a uniform grid up to
    the last sample. The error is that of the final value H(0), as a share.
    """

    def __init__(self, frequency, times):
        self.frequency = np.asarray(frequency, float)
        span = max(times)
        self.grid = np.linspace(0, self.frequency[-1], int(40 * span * self.frequency[-1]) + 2)
        spacing = self.grid[1]
        w = 2 * np.pi * self.grid
        self.kernel = np.empty((len(times), len(self.grid)))
        self.kernel[:, 0] = times
        self.kernel[:, 1:] = np.sin(np.outer(times, w[1:])) / w[1:]
        self.kernel[:, [0, -1]] *= 0.5
        self.kernel *= 4 * spacing
        self.where = np.log(np.maximum(self.grid, self.frequency[0]))

    def __call__(self, loop_gain):
        closed = loop_gain / (1 + loop_gain)
        real = np.interp(self.where, np.log(self.frequency), closed.real)
        return 1 - self.kernel @ real / closed[0].real


def fit_loop(frequency, loop_gain):
    """A0, both poles and the zero fitted to complex loop-gain samples.

    Two errors are fitted together. Below a tenth of crossover the log error
    of the loop gain holds A0 and the first pole. The follower's step error,
    from the measured and the fitted loop gain alike, holds the second pole
    and the zero. A fit in frequency alone matched the phase margin at tt but
    settled about 20 % faster than the transistors, because the loop's excess
    phase comes from more than one pole.
    """
    f, measured = paired(frequency, loop_gain, 8, "loop gain", complex)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("the loop gain frequencies must be positive and rise")

    # Start values
    a0 = abs(measured[0])
    if a0 <= 10:
        raise ModelError(f"the loop gain at {f[0]:.3g} Hz is only {a0:.3g}")
    below = np.nonzero(np.abs(measured) < 1)[0]
    if not len(below):
        raise ModelError("the loop gain never falls below one")
    ugf = f[below[0]]
    if ugf > f[-1] / 10 or ugf < 100 * f[0]:
        raise ModelError("the loop gain samples must reach from a hundredth to ten times crossover")
    low = f < ugf / 10

    # Step error of the measured loop, to three times its 0.1 % settling
    probe = np.linspace(0, 60, 241)[1:] / (2 * math.pi * ugf)
    error = StepError(f, probe)(measured)
    outside = np.nonzero(np.abs(error) > 1e-3)[0]
    if not len(outside) or outside[-1] == len(probe) - 1:
        raise ModelError("the follower step from the loop gain does not settle to 0.1 % in 60 time constants")
    step_error = StepError(f, np.linspace(0, 3 * probe[outside[-1]], 151)[1:])
    error = step_error(measured)
    scale = 2 * math.pi * ugf

    def unpack(q):
        tau = q[3] / scale
        zero = -1 / (2 * math.pi * tau) if tau else math.inf
        return Loop(math.exp(q[0]), math.exp(q[1]), math.exp(q[2]), float(zero))

    def residual(q):
        tau = q[3] / scale
        s = 2j * np.pi * f
        model = math.exp(q[0]) * (1 + s * tau) / ((1 + s / (2 * math.pi * math.exp(q[1])))
                                                  * (1 + s / (2 * math.pi * math.exp(q[2]))))
        log_error = np.log(model[low] / measured[low])
        step = (step_error(model) - error) / (np.abs(error) + 1e-4)
        return np.concatenate([log_error.real, log_error.imag, 0.1 * step])

    best = None
    for p2_share, tau_share in [(2, 0), (3, 0.3), (3, -0.3), (1.5, 0.6), (1.5, -0.6)]:
        start = [math.log(a0), math.log(ugf / a0), math.log(p2_share * ugf), tau_share]
        try:
            result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000)
        except (ValueError, FloatingPointError):
            continue
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("the loop fit did not converge")
    loop = unpack(best.x)
    if loop.p1_hz > loop.p2_hz:
        loop = Loop(loop.a0, loop.p2_hz, loop.p1_hz, loop.z_hz)
    return loop


# -----------------------------------------------------------------------------
# Static transfer curve and noise
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Transfer:
    """Output against input of the follower from a DC sweep."""
    vin: tuple
    vout: tuple

    def __post_init__(self):
        vin, vout = paired(self.vin, self.vout, 8, "transfer curve")
        if np.any(np.diff(vin) <= 0):
            raise ModelError("the transfer curve input must rise")
        object.__setattr__(self, "spline", CubicSpline(vin, vout))

    def __call__(self, vin, derivative=0):
        return self.spline(vin, derivative)

    def input_for(self, vout):
        """Input that gives this output, within the swept range."""
        error = lambda vin: float(self(vin)) - vout
        low, high = self.vin[0], self.vin[-1]
        if error(low) * error(high) > 0:
            raise ModelError(f"an output of {vout} V lies outside the swept transfer curve")
        return brentq(error, low, high, xtol=1e-12)

    def covers(self, low, high):
        return self.vin[0] <= low and high <= self.vin[-1]


@dataclass(frozen=True)
class Noise:
    """Input-referred noise density (V/sqrt(Hz)) against frequency."""
    frequency: tuple
    density: tuple

    def __post_init__(self):
        f, density = paired(self.frequency, self.density, 2, "noise")
        if np.any(np.diff(f) <= 0) or f[0] <= 0 or np.any(density <= 0):
            raise ModelError("the noise needs rising positive frequencies and positive densities")

    def at(self, frequency):
        f = np.asarray(self.frequency, float)
        if not f[0] <= frequency <= f[-1]:
            raise ModelError(f"{frequency} Hz is outside the noise run")
        return float(np.exp(np.interp(math.log(frequency), np.log(f), np.log(self.density))))

    def rms(self, low, high):
        """Noise integrated from low to high, on a fine log grid."""
        grid = np.geomspace(low, high, 2000)
        density = np.array([self.at(f) for f in grid])
        return float(math.sqrt(np.trapezoid(density ** 2, grid)))


# -----------------------------------------------------------------------------
# Follower
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Follower:
    """The amplifier in unity-gain feedback.

    The first stage is a transconductor of tanh shape into the dominant pole,
    as a differential pair in weak inversion: its rate is
    SR tanh(a0 wp1 e / SR), with SR the rising or the falling slew rate. The
    second pole and the zero follow it.
    """
    loop: Loop
    offset_v: float = 0.0
    slew_rise: float = math.inf     # V/s
    slew_fall: float = math.inf     # V/s
    iq_a: float = math.nan
    transfer: Transfer | None = None
    noise: Noise | None = None

    def jacobian(self):
        wu = self.loop.a0 * self.loop.wp1
        share = self.loop.wp2 / self.loop.wz
        return np.array([[wu * share - self.loop.wp1, -wu * (1 + share)],
                         [self.loop.wp2, -self.loop.wp2]])

    def respond(self, start, stop, points, steps=STEPS):
        """Output for an input through the (time, volts) points, on a fixed grid."""
        times, levels = zip(*points)
        if list(times) != sorted(times):
            raise ModelError("the input points must be in time order")
        dt = (stop - start) / steps
        fastest = max(abs(np.linalg.eigvals(self.jacobian())))
        if fastest * dt > 0.5:
            raise ModelError(f"{steps} steps are too few for a mode at {fastest / (2 * math.pi):.3g} Hz")

        wp1, wp2 = self.loop.wp1, self.loop.wp2
        wu = self.loop.a0 * wp1
        share = wp2 / self.loop.wz
        rise, fall, offset = self.slew_rise, self.slew_fall, self.offset_v
        source = np.interp(start + 0.5 * dt * np.arange(2 * steps + 1), times, levels).tolist()

        def derivative(x1, x2, vin):
            r = wu * (vin + offset - x2 + share * (x1 - x2))
            limit = rise if r > 0 else fall
            if limit != math.inf:
                r = limit * math.tanh(r / limit)
            return r - wp1 * x1, wp2 * (x1 - x2)

        # DC state at the first input level
        x1 = x2 = self.loop.a0 / (1 + self.loop.a0) * (source[0] + offset)
        out = [x2]
        half = 0.5 * dt
        for i in range(steps):
            a1, b1 = derivative(x1, x2, source[2 * i])
            a2, b2 = derivative(x1 + half * a1, x2 + half * b1, source[2 * i + 1])
            a3, b3 = derivative(x1 + half * a2, x2 + half * b2, source[2 * i + 1])
            a4, b4 = derivative(x1 + dt * a3, x2 + dt * b3, source[2 * i + 2])
            x1 += dt / 6 * (a1 + 2 * a2 + 2 * a3 + a4)
            x2 += dt / 6 * (b1 + 2 * b2 + 2 * b3 + b4)
            out.append(x2 - share * (x1 - x2))
        return start + dt * np.arange(steps + 1), np.array(out)

    def edge(self, before, after, hold):
        """Output for an input edge from before to after at time zero."""
        points = [(-EDGE, before), (0.0, before), (EDGE, after), (hold, after)]
        return self.respond(-EDGE, hold, points)


# -----------------------------------------------------------------------------
# Step measures
# -----------------------------------------------------------------------------

def settling_time(times, vout, edge, end, band=BAND):
    """Last time between edge and end that the error leaves the band, less edge.

    The final value is the output at end, and edge is the middle of the input
    ramp, as the settle bench reads them.
    """
    times = np.asarray(times, float)
    vout = np.asarray(vout, float)
    if not times[0] <= edge < end <= times[-1]:
        raise ModelError("the settling window lies outside the waveform")
    final = np.interp(end, times, vout)
    window = (times >= edge) & (times <= end)
    t, error = times[window], np.abs(vout[window] - final)
    crossings = np.nonzero((error[:-1] > band) & (error[1:] <= band))[0]
    if not len(crossings):
        raise ModelError("the output never leaves the settling band")
    i = crossings[-1]
    return float(t[i] + (error[i] - band) / (error[i] - error[i + 1]) * (t[i + 1] - t[i]) - edge)


def transition_time(times, vout, edge, end, low=0.2, high=0.8):
    """Time from the low to the high share of the output step after edge."""
    times = np.asarray(times, float)
    vout = np.asarray(vout, float)
    if not times[0] <= edge < end <= times[-1]:
        raise ModelError("the transition window lies outside the waveform")
    start = np.interp(edge, times, vout)
    final = np.interp(end, times, vout)
    if final == start:
        raise ModelError("the output does not move")
    window = (times >= edge) & (times <= end)
    t, share = times[window], (vout[window] - start) / (final - start)

    def first(level):
        above = np.nonzero(share >= level)[0]
        if not len(above) or above[0] == 0:
            raise ModelError(f"the output does not cross {level:.0%} of its step")
        i = above[0]
        return t[i - 1] + (level - share[i - 1]) / (share[i] - share[i - 1]) * (t[i] - t[i - 1])

    return float(first(high) - first(low))


def step_settling(follower, low=0.15, high=0.35, hold=0.3e-6):
    """0.1 % settling times of the rising and the falling edge."""
    rise = settling_time(*follower.edge(low, high, hold), EDGE / 2, hold)
    fall = settling_time(*follower.edge(high, low, hold), EDGE / 2, hold)
    return rise, fall


def settling_error_pct(model_times, transistor_times):
    """Worse of |model - transistors| / transistors over the edges, in percent."""
    if len(model_times) != len(transistor_times) or not model_times:
        raise ModelError("the model and the transistors need the same edges")
    errors = []
    for model_time, transistor_time in zip(model_times, transistor_times):
        if not (math.isfinite(model_time) and transistor_time > 0 and math.isfinite(transistor_time)):
            raise ModelError(f"settling times {model_time} and {transistor_time} cannot be compared")
        errors.append(100 * abs(model_time - transistor_time) / transistor_time)
    return max(errors)


def fit_slew(follower, low, high, rise_time, fall_time, hold=0.1e-6):
    """Rising and falling slew rates that give the transistors' 20 % to 80 % times."""
    def time(slew, before, after):
        trial = replace(follower, slew_rise=slew, slew_fall=slew)
        return transition_time(*trial.edge(before, after, hold), 0.0, hold)

    swing = abs(high - low)
    rates = []
    for measured, before, after in [(rise_time, low, high), (fall_time, high, low)]:
        fastest = time(math.inf, before, after)
        if not measured > fastest:
            raise ModelError(f"the large step takes {measured * 1e9:.2f} ns, no more than the "
                             f"{fastest * 1e9:.2f} ns of the model without slew")
        slow = 0.6 * swing / measured
        if time(slow, before, after) < measured:
            raise ModelError("no slew rate reaches the large step's time")
        rates.append(brentq(lambda slew: time(slew, before, after) - measured, slow, 100 * slow, rtol=1e-6))
    return tuple(rates)


# -----------------------------------------------------------------------------
# Distortion
# -----------------------------------------------------------------------------

def thd(follower, frequency=10e3, center=0.2, swing=0.2, harmonics=9, points=4096):
    """THD of a sine through the static curve, with the loop gain at each harmonic.

    The static curve's departure from its linear part is taken as a source at
    the output, which the loop suppresses by 1 + A0 at DC and by 1 + A(jkw) at
    harmonic k, so each harmonic of the curve is scaled by
    (1 + A0) / (1 + A(jkw)). The input amplitude is set for the output swing,
    and the FFT spans one whole period.
    """
    transfer = follower.transfer
    if transfer is None:
        raise ModelError("the model holds no transfer curve")
    amplitude = swing / 2
    middle = transfer.input_for(center)
    slope = float(transfer(middle, 1))
    if not slope > 0:
        raise ModelError("the transfer curve does not rise at the centre of the sine")
    drive = amplitude / slope
    if not transfer.covers(middle - drive, middle + drive):
        raise ModelError("the sine runs outside the swept transfer curve")

    phase = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(transfer(middle + drive * np.sin(phase))) * 2 / points
    k = np.arange(2, harmonics + 1)
    suppression = (1 + follower.loop.a0) / (1 + follower.loop.gain(k * frequency))
    distortion = np.abs(spectrum[k] * suppression)
    return float(20 * np.log10(math.sqrt(np.sum(distortion ** 2)) / abs(spectrum[1])))
