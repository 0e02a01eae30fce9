# -----------------------------------------------------------------------------
# test_model.py    follower model and model bench parsing
# -----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from isebuf import model, spice
from isebuf.model import Follower, Loop, ModelError, Transfer

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


bench = load_bench()
FREQUENCY = np.geomspace(1, 1e9, 451)


# -----------------------------------------------------------------------------
# Step and settling
# -----------------------------------------------------------------------------

def test_one_pole_settles_in_ln1000_time_constants():
    # Crossover at 10 MHz, second pole at 1 GHz, so the step is one pole within 2 %
    ugf = 10e6
    follower = Follower(Loop(a0=1e5, p1_hz=ugf / 1e5, p2_hz=1e9))
    rise, fall = model.step_settling(follower)
    expected = math.log(1000) / (2 * math.pi * ugf)
    assert rise == pytest.approx(expected, rel=0.02)
    assert fall == pytest.approx(expected, rel=0.02)


def test_settling_time_of_known_exponential():
    times = np.linspace(0, 400e-9, 40001)
    tau = 8e-9
    vout = 0.15 + 0.2 * (1 - np.exp(-np.maximum(times - 10e-9, 0) / tau))
    assert model.settling_time(times, vout, 10e-9, 390e-9) == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_settling_time_takes_the_last_exit():
    times = np.linspace(0, 400e-9, 40001)
    vout = 0.35 - 0.2 * np.exp(-times / 5e-9)
    vout[(times > 100e-9) & (times < 110e-9)] += 1e-3
    assert model.settling_time(times, vout, 0.0, 390e-9) == pytest.approx(110e-9, abs=0.05e-9)


def test_settling_time_without_a_step_fails():
    times = np.linspace(0, 1e-6, 101)
    with pytest.raises(ModelError):
        model.settling_time(times, np.full_like(times, 0.2), 0.0, 0.9e-6)


def test_slew_limits_each_edge_to_its_own_rate():
    # 20 % to 80 % of 0.3 V is 0.18 V of slewing: 18 ns at 10 V/us, 36 ns at 5 V/us
    follower = Follower(Loop(a0=1e4, p1_hz=1e4, p2_hz=1e9), slew_rise=10e6, slew_fall=5e6)
    rise = model.transition_time(*follower.edge(0.05, 0.35, 0.2e-6), 0.0, 0.2e-6)
    fall = model.transition_time(*follower.edge(0.35, 0.05, 0.2e-6), 0.0, 0.2e-6)
    assert rise == pytest.approx(18e-9, rel=0.03)
    assert fall == pytest.approx(36e-9, rel=0.03)


@pytest.mark.parametrize("rise_rate, fall_rate", [(12e6, 8e6), (8e6, 12e6)])
def test_slew_fit_recovers_known_rates(rise_rate, fall_rate):
    loop = Loop(a0=2000, p1_hz=1e4, p2_hz=80e6, z_hz=-150e6)
    known = Follower(loop, slew_rise=rise_rate, slew_fall=fall_rate)
    rise = model.transition_time(*known.edge(0.05, 0.35, 0.1e-6), 0.0, 0.1e-6)
    fall = model.transition_time(*known.edge(0.35, 0.05, 0.1e-6), 0.0, 0.1e-6)
    fitted = model.fit_slew(Follower(loop), 0.05, 0.35, rise, fall)
    assert fitted == pytest.approx((rise_rate, fall_rate), rel=1e-3)


def test_slew_fit_refuses_a_step_faster_than_the_loop():
    with pytest.raises(ModelError, match="no more than"):
        model.fit_slew(Follower(Loop(a0=2000, p1_hz=1e4, p2_hz=80e6)), 0.05, 0.35, 1e-9, 1e-9)


# -----------------------------------------------------------------------------
# Loop fit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("zero_hz", [-150e6, 150e6])
def test_fit_recovers_poles_and_zero_of_either_sign(zero_hz):
    known = Loop(a0=2000, p1_hz=10e3, p2_hz=60e6, z_hz=zero_hz)
    fitted = model.fit_loop(FREQUENCY, known.gain(FREQUENCY))
    assert fitted.a0 == pytest.approx(2000, rel=0.01)
    assert fitted.p1_hz == pytest.approx(10e3, rel=0.01)
    assert fitted.p2_hz == pytest.approx(60e6, rel=0.02)
    assert fitted.z_hz == pytest.approx(zero_hz, rel=0.05)


def test_phase_margin_of_known_loop():
    # Crossover well below p2 and z: PM = 90 - atan(f/p2) + atan(f/|z|) for a LHP zero
    loop = Loop(a0=1e4, p1_hz=2e3, p2_hz=100e6, z_hz=-200e6)
    ugf, margin = loop.crossover()
    assert abs(loop.gain(ugf)) == pytest.approx(1, rel=1e-6)
    expected = 90 - math.degrees(math.atan(ugf / 100e6)) + math.degrees(math.atan(ugf / 200e6))
    assert margin == pytest.approx(expected + math.degrees(math.atan(2e3 / ugf)), abs=1e-6)
    assert Loop(a0=1e4, p1_hz=2e3, p2_hz=100e6, z_hz=200e6).crossover()[1] < margin - 5


@pytest.mark.parametrize("damage", ["nan", "short", "flat"])
def test_fit_refuses_damaged_loop_gain(damage):
    gain = Loop(a0=2000, p1_hz=10e3, p2_hz=60e6).gain(FREQUENCY)
    frequency = FREQUENCY
    if damage == "nan":
        gain[200] = np.nan
    elif damage == "short":
        frequency, gain = frequency[:5], gain[:5]
    else:
        gain = np.full_like(gain, 50.0)
    with pytest.raises(ModelError):
        model.fit_loop(frequency, gain)


# -----------------------------------------------------------------------------
# Distortion and noise
# -----------------------------------------------------------------------------

def square_curve(bend):
    vin = np.linspace(0.05, 0.35, 301)
    return Transfer(tuple(vin), tuple(vin + bend * (vin - 0.2) ** 2))


def test_thd_of_known_square_term():
    # The second harmonic of a (vin - 0.2)^2 is a A^2 / 2: 1e-4 V of 0.1 V, -60 dB
    follower = Follower(Loop(a0=1e4, p1_hz=1e9, p2_hz=1e10), transfer=square_curve(0.02))
    assert model.thd(follower) == pytest.approx(-60.0, abs=0.05)


def test_thd_rises_where_the_loop_gain_falls():
    # With p1 at 10 kHz the loop suppresses 20 kHz sqrt(5) times less than DC
    follower = Follower(Loop(a0=1e4, p1_hz=10e3, p2_hz=1e9), transfer=square_curve(0.02))
    assert model.thd(follower) == pytest.approx(-60.0 + 20 * math.log10(math.sqrt(5)), abs=0.05)


def test_thd_outside_the_curve_fails():
    follower = Follower(Loop(a0=1e4, p1_hz=1e9, p2_hz=1e10), transfer=square_curve(0.02))
    with pytest.raises(ModelError):
        model.thd(follower, center=0.32)


def test_noise_integral_of_white_density():
    noise = model.Noise((10.0, 1e8), (20e-9, 20e-9))
    assert noise.at(1e3) == pytest.approx(20e-9)
    assert noise.rms(100.0, 10e6) == pytest.approx(20e-9 * math.sqrt(10e6 - 100), rel=1e-6)


def test_noise_refuses_garbled_density():
    with pytest.raises(ModelError):
        model.Noise((10.0, 1e3, 1e5), (20e-9, math.nan, 20e-9))


# -----------------------------------------------------------------------------
# Agreement figure
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("model_times, expected", [((46e-9, 52e-9), 10.0), ((52e-9, 46e-9), 4.0),
                                                   ((35e-9, 50e-9), 30.0)])
def test_settling_error_is_the_worse_edge_unsigned(model_times, expected):
    # transistors rise in 50 ns and fall in 47.27 ns
    assert model.settling_error_pct(model_times, (50e-9, 47.27e-9)) == pytest.approx(expected, abs=0.05)


# -----------------------------------------------------------------------------
# Bench parsing
# -----------------------------------------------------------------------------

STEP_LOG = """
rise_last           =  2.481860e-07
rise_ns = 4.7686000000e+01
fall_ns = 4.7176000000e+01
"""


def test_bench_reads_transistor_settling():
    assert bench.transistor_settling(STEP_LOG) == pytest.approx((47.686e-9, 47.176e-9))


@pytest.mark.parametrize("log", [STEP_LOG.replace("fall_ns", "fall_time"),
                                 STEP_LOG.replace("4.7176000000e+01", "4.71x"),
                                 STEP_LOG.replace("4.7176000000e+01", "-4.7176000000e+01")])
def test_bench_refuses_missing_or_garbled_settling(log):
    with pytest.raises((spice.SimulationError, bench.BenchError)):
        bench.transistor_settling(log)


def write_table(path, heading, rows):
    path.write_text(" ".join(heading) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_bench_reads_named_columns(tmp_path):
    rows = [[f"{k:e}", f"{0.1 * k:e}", f"{-k:e}"] for k in range(1, 11)]
    write_table(tmp_path / "loop.txt", ["frequency", "loop_real", "loop_imag"], rows)
    columns = bench.read_columns(tmp_path / "loop.txt", ["frequency", "loop_imag"])
    assert columns["loop_imag"][3] == pytest.approx(-4.0)
    assert columns["frequency"][-1] == pytest.approx(10.0)


@pytest.mark.parametrize("damage", ["missing", "column", "number", "rows", "nan"])
def test_bench_refuses_damaged_columns(tmp_path, damage):
    rows = [[f"{k:e}", f"{0.1 * k:e}"] for k in range(1, 11)]
    heading = ["frequency", "inoise_spectrum"]
    if damage == "column":
        heading = ["frequency", "onoise_spectrum"]
    elif damage == "number":
        rows[4][1] = "1.0e-0x"
    elif damage == "rows":
        rows = rows[:3]
    elif damage == "nan":
        rows[4][1] = "nan"
    if damage != "missing":
        write_table(tmp_path / "noise.txt", heading, rows)
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"])
