#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py    follower model fitted at the corner, against transistors
# -----------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import sys
from pathlib import Path

# One thread, as the benches are timed for it; numpy reads this at import.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from isebuf import model, spice, trim

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

LEVEL      = 0.25                      # input of the loop-gain run, as the openloop bench
SWEEP      = (0.05, 0.35, 1e-3)        # static transfer curve
LARGE      = (0.05, 0.35)              # step for the slew rates
NOISE_AT   = {"1khz": 1e3, "100khz": 100e3, "1mhz": 1e6}
NOISE_BAND = (100.0, 10e6)             # integrated noise

# Input of the step run (time, V): the settle bench's step and its return,
# with holds of 0.6 us in place of 2 us to keep the corner short, then the
# large step up and down.
RISE_AT, FALL_AT, LARGE_AT = 0.2e-6, 0.8e-6, 1.4e-6
LARGE_RISE_AT, LARGE_FALL_AT, STOP = 1.6e-6, 1.85e-6, 2.1e-6
STEP_INPUT = [(0, 0.15), (RISE_AT, 0.15), (RISE_AT + 1e-9, 0.35), (FALL_AT, 0.35), (FALL_AT + 1e-9, 0.15),
              (LARGE_AT, 0.15), (LARGE_AT + 1e-9, 0.05), (LARGE_RISE_AT, 0.05), (LARGE_RISE_AT + 1e-9, 0.35),
              (LARGE_FALL_AT, 0.35), (LARGE_FALL_AT + 1e-9, 0.05), (STOP, 0.05)]


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

FOLLOWER = """
vin    in    0  dc {start} ac 1 pwl({pwl})
rin    in    inp  1k noisy=0
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf
"""

OPEN = """
vin    in    0  {level}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp inn out ibias trim0 trim1 trim2 trim3 en isebuf

* loop break between out and inn
vinj   brk   out  dc 0 ac 1
vsense brk   inn  dc 0
iinj   0     brk  dc 0 ac 0
"""

LOOP_RUN = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 50 1 1g
let tv = -v(out)/v(brk)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1 1g
let ti = i(vinj)/i(vsense)

* combined return ratio
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac loop_ugf_hz when loop_db=0
meas ac loop_phase_deg find loop_deg when loop_db=0
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop.txt loop_real loop_imag
.endc
.end
"""

# The settle bench's measures, moved to this run's edges
FOLLOWER_RUN = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* static transfer curve
dc vin {sweep}
wrdata transfer.txt v(out)

* input noise
alter vin dc={level}
noise v(out) vin dec 20 {noise_low} 100meg
setplot noise1
wrdata noise.txt inoise_spectrum

* steps
alter vin dc={start}
save v(out)
tran 0.1n {stop}
wrdata step.txt v(out)
let band = 0.2e-3
meas tran high find v(out) at={rise_end}
meas tran low  find v(out) at={fall_end}
let rise_error = abs(v(out) - high)
let fall_error = abs(v(out) - low)
meas tran rise_last when rise_error=band fall=last from={rise_at} to={rise_end}
meas tran fall_last when fall_error=band fall=last from={fall_at} to={fall_end}
let rise_ns = (rise_last - {rise_mid})*1e9
let fall_ns = (fall_last - {fall_mid})*1e9
print rise_ns fall_ns
.endc
.end
"""

# A 7.2 um rppd against an ideal resistor of the same value
RPPD = """
xr     a  0  0  rppd w=1e-6 l=7.2e-6 b=0
iac    0  a  dc 0 ac 1

.control
set num_threads=1
ac lin 1 1k 1k
let rppd_ohm = mag(v(a))
print rppd_ohm
noise v(a) iac lin 3 1k 1meg
let rppd_density = noise1.onoise_spectrum[1]
print rppd_density
.endc
.end
"""

def deck(title, header, netlist, circuit, control):
    return (f"isebuf model bench, {title}\n" + header + f".include {netlist}\n"
            f".include {ROOT}/netlist/isebuf.spice\n"
            f".include {ROOT}/benches/fixture.spice\n" + circuit + control)


def pwl(points):
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

def read_columns(path, names, rows=8):
    """Named columns of a wrdata file with one scale column and a name line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    heading = lines[0].split()
    missing = [name for name in names if name not in heading]
    if missing:
        raise BenchError(f"{path.name} has no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if table.ndim != 2 or table.shape[0] < rows or table.shape[1] != len(heading):
        raise BenchError(f"{path.name} holds {table.shape[0] if table.ndim == 2 else 0} full rows, "
                         f"fewer than {rows}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return {name: table[:, heading.index(name)] for name in names}


def transistor_settling(text):
    """Rising and falling 0.1 % settling times (s) as the step run printed them."""
    values = spice.figures(text, ["rise_ns", "fall_ns"])
    for name, value in values.items():
        if not 0 < value < 1e9 * (FALL_AT - RISE_AT):
            raise BenchError(f"{name} = {value} lies outside its window")
    return values["rise_ns"] * 1e-9, values["fall_ns"] * 1e-9


def load_iq_bench():
    spec = importlib.util.spec_from_file_location("iq_bench", ROOT / "benches/iq.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------

def simulate_loop(header, netlist, folder):
    text = deck("loop gain", header, netlist, OPEN.format(level=LEVEL), LOOP_RUN)
    values = spice.run(text, folder, "loop", ["loop_ugf_hz", "loop_phase_deg"])
    columns = read_columns(folder / "loop.txt", ["frequency", "loop_real", "loop_imag"])
    return columns["frequency"], columns["loop_real"] + 1j * columns["loop_imag"], values


def simulate_follower(header, netlist, folder):
    circuit = FOLLOWER.format(start=STEP_INPUT[0][1], pwl=pwl(STEP_INPUT))
    control = FOLLOWER_RUN.format(level=LEVEL, start=STEP_INPUT[0][1],
        sweep=" ".join(f"{value:g}" for value in SWEEP), noise_low=f"{NOISE_BAND[0]:g}", stop=f"{STOP:g}",
        rise_at=f"{RISE_AT:g}", rise_mid=f"{RISE_AT + 0.5e-9:g}", rise_end=f"{FALL_AT - 10e-9:g}",
        fall_at=f"{FALL_AT:g}", fall_mid=f"{FALL_AT + 0.5e-9:g}", fall_end=f"{LARGE_AT - 10e-9:g}")
    text = deck("follower", header, netlist, circuit, control)
    spice.run(text, folder, "follower", [])
    log = (folder / "follower.log").read_text()
    transfer = read_columns(folder / "transfer.txt", ["v-sweep", "v(out)"])
    noise = read_columns(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    step = read_columns(folder / "step.txt", ["time", "v(out)"])
    return transfer, noise, step, transistor_settling(log)


def rppd_noise_ratio(header, folder):
    """Noise of a rppd over that of an ideal resistor of the same value."""
    values = spice.run("isebuf model bench, rppd noise\n" + header + RPPD, folder, "rppd",
                       ["rppd_ohm", "rppd_density"])
    temperature = float(re.search(r"^\.temp\s+(\S+)", header, re.M)[1]) + 273.15
    thermal = math.sqrt(4 * 1.380649e-23 * temperature * values["rppd_ohm"])
    return values["rppd_density"] / thermal


def trimmed_current(header, netlist, folder):
    """Output-stage current at the corner, at the code the production trim picks at 27 C."""
    iq = load_iq_bench()
    supply, _ = iq.sweep(spice.corner_header(header, temp=27, vdd=1.2), netlist, folder, "trim", range(16))
    result = trim.choose_code(lambda code: supply[code], iq.SUBTRACT_UA)
    _, output = iq.sweep(header, netlist, folder, "corner", [result.code])
    return result.code, output[result.code] * 1e-6


# -----------------------------------------------------------------------------
# Fit and comparison
# -----------------------------------------------------------------------------

def build(loop_data, transfer, noise, step, iq_a):
    frequency, loop_gain, _ = loop_data
    loop = model.fit_loop(frequency, loop_gain)
    curve = model.Transfer(tuple(transfer["v-sweep"]), tuple(transfer["v(out)"]))
    offset = float(curve(LEVEL)) * (1 + 1 / loop.a0) - LEVEL
    follower = model.Follower(loop, offset_v=offset, iq_a=iq_a, transfer=curve,
                              noise=model.Noise(tuple(noise["frequency"]), tuple(noise["inoise_spectrum"])))

    # slew rates from the transistors' large step
    times, vout = step["time"], step["v(out)"]
    large = (model.transition_time(times, vout, LARGE_RISE_AT, LARGE_FALL_AT - 10e-9),
             model.transition_time(times, vout, LARGE_FALL_AT, STOP - 10e-9))
    rise, fall = model.fit_slew(follower, *LARGE, *large)
    return model.Follower(loop, offset, rise, fall, iq_a, curve, follower.noise), large


def main():
    header, netlist, folder = spice.signoff_inputs("model", "signoff sim signoff/isebuf.toml model --corner tt")
    loop_data = simulate_loop(header, netlist, folder)
    transfer, noise, step, (rise, fall) = simulate_follower(header, netlist, folder)
    code, iq_a = trimmed_current(header, netlist, folder)
    resistor_noise = rppd_noise_ratio(header, folder)
    if not 0.9 < resistor_noise < 1.1:
        raise BenchError(f"the rppd makes {resistor_noise:.3f} of its thermal noise, so .noise misses resistors")

    follower, large = build(loop_data, transfer, noise, step, iq_a)
    # The figure is the worse edge's error, each edge against its own transistor time
    model_rise, model_fall = model.step_settling(follower)
    error = model.settling_error_pct((model_rise, model_fall), (rise, fall))
    ugf, margin = follower.loop.crossover()
    measured = loop_data[2]

    print(f"settle_error_pct = {error:.3f}")
    print(f"thd_db = {model.thd(follower):.2f}")
    print(f"settle_ns = {1e9 * max(rise, fall):.3f}")
    print(f"rise_ns = {1e9 * rise:.3f}")
    print(f"fall_ns = {1e9 * fall:.3f}")
    print(f"model_settle_ns = {1e9 * max(model_rise, model_fall):.3f}")
    print(f"model_rise_ns = {1e9 * model_rise:.3f}")
    print(f"model_fall_ns = {1e9 * model_fall:.3f}")
    print(f"a0_db = {follower.loop.a0_db:.3f}")
    print(f"p1_hz = {follower.loop.p1_hz:.6g}")
    print(f"p2_hz = {follower.loop.p2_hz:.6g}")
    print(f"z_hz = {follower.loop.z_hz:.6g}")
    print(f"model_ugf_mhz = {ugf / 1e6:.3f}")
    print(f"model_pm_deg = {margin:.2f}")
    print(f"loop_ugf_mhz = {measured['loop_ugf_hz'] / 1e6:.3f}")
    print(f"loop_pm_deg = {180 + measured['loop_phase_deg']:.2f}")
    print(f"offset_mv = {1e3 * follower.offset_v:.4f}")
    print(f"slew_rise_v_per_us = {follower.slew_rise / 1e6:.3f}")
    print(f"slew_fall_v_per_us = {follower.slew_fall / 1e6:.3f}")
    print(f"large_rise_ns = {1e9 * large[0]:.3f}")
    print(f"large_fall_ns = {1e9 * large[1]:.3f}")
    print(f"code = {code}")
    print(f"iq_ua = {1e6 * follower.iq_a:.4f}")
    for name, frequency in NOISE_AT.items():
        print(f"noise_{name}_nv = {1e9 * follower.noise.at(frequency):.3f}")
    print(f"noise_uv = {1e6 * follower.noise.rms(*NOISE_BAND):.3f}")
    print(f"rppd_noise_ratio = {resistor_noise:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, trim.TrimError, BenchError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
