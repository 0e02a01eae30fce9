#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# iq.py    production trim at 27 C, then quiescent current at the corner
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from isebuf import spice, trim

ROOT = Path(__file__).resolve().parents[1]

# Supply current of every branch but the output pair, tt, 27 C, 1.2 V, code 8
SUBTRACT_UA = 132.5

CIRCUIT = """
.include {root}/netlist/isebuf.spice
.include {root}/benches/fixture.spice
vin    in    0  {{vload}}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf
"""

SWEEP = """
.control
set num_threads=1
save i(vdd) i(vddo)
{runs}
.endc
.end
"""

ONE_CODE = """
alterparam code = {code}
reset
tran 10n 3u
let isupply = -i(vdd) - i(vddo)
let ioutput = -i(vddo)
meas tran supply_{code} avg isupply from=2u to=3u
meas tran output_{code} avg ioutput from=2u to=3u
"""


def deck(header, netlist, codes):
    runs = "".join(ONE_CODE.format(code=code) for code in codes)
    return ("isebuf trim sweep\n" + header + f".include {netlist}\n" + CIRCUIT.format(root=ROOT)
            + SWEEP.format(runs=runs))


def sweep(header, netlist, folder, name, codes):
    wanted = [f"{kind}_{code}" for code in codes for kind in ("supply", "output")]
    values = spice.run(deck(header, netlist, codes), folder, name, wanted)
    return ({code: 1e6 * values[f"supply_{code}"] for code in codes},
            {code: 1e6 * values[f"output_{code}"] for code in codes})


def main():
    header, netlist, folder = spice.signoff_inputs("iq", "signoff sim signoff/isebuf.toml iq --corner tt")

    # production trim on this process at 27 C and 1.2 V
    trim_header = spice.corner_header(header, temp=27, vdd=1.2)
    supply, output = sweep(trim_header, netlist, folder, "trim", range(16))
    result = trim.choose_code(lambda code: supply[code], SUBTRACT_UA)
    estimate_error = result.estimate_ua - output[result.code]
    ideal = trim.choose_code(lambda code: output[code], 0.0)

    # every code at the corner, which holds the chosen and the nominal code
    code_supply, corner_output = sweep(header, netlist, folder, "codes", range(16))
    rows = [f"{code},{code_supply[code]:.4f},{corner_output[code]:.4f}" for code in range(16)]
    (folder / "codes.csv").write_text("code,supply_ua,output_ua\n" + "\n".join(rows) + "\n")

    print(f"code = {result.code}")
    print(f"code_from_output = {ideal.code}")
    print(f"estimate_error_ua = {estimate_error:.4f}")
    print(f"iq_ua = {corner_output[result.code]:.4f}")
    print(f"iq_untrimmed_ua = {corner_output[8]:.4f}")
    print(f"iq_27c_min_ua = {min(output.values()):.4f}")
    print(f"iq_27c_max_ua = {max(output.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, KeyError, OSError) as error:
        print(f"iq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
