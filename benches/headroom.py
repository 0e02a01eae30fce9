#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# headroom.py    saturation margin of every MOS device
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from isebuf import headroom, spice

ROOT = Path(__file__).resolve().parents[1]

LEVELS = [0.05, 0.25, 0.35]
CELL   = "isebuf_open"
TOP    = "xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf\n"

CIRCUIT = """
.include {root}/netlist/isebuf.spice
.include {root}/benches/fixture.spice
vin    in    0  0.25
rin    in    inp  1k
""" + TOP

QUANTITIES = ["ids", "vds", "vdss", "sdint"]


def deck(header, netlist, devices, nets):
    lines = [".control", "set num_threads=1"]
    for level_index, level in enumerate(LEVELS):
        lines += ["", f"alter vin dc = {level}", "op", f"let supply_{level_index} = v(vdd)"]
        for net_index, net in enumerate(nets):
            lines.append(f"let net_{level_index}_{net_index} = v({net})")
        for index, device in enumerate(devices):
            for quantity in QUANTITIES:
                lines.append(f"let {quantity}_{level_index}_{index} = @{device.spice}[{quantity}]")
        lines.append(f"print supply_{level_index}")
        lines += [f"print net_{level_index}_{net_index}" for net_index in range(len(nets))]
        lines += ["print " + " ".join(f"{quantity}_{level_index}_{index}" for quantity in QUANTITIES)
                  for index in range(len(devices))]
    lines += [".endc", ".end", ""]
    return ("isebuf headroom\n" + header + f".include {netlist}\n" + CIRCUIT.format(root=ROOT)
            + "\n".join(lines))


def main():
    header, netlist, folder = spice.signoff_inputs(
        "headroom", "signoff sim benches/headroom.toml headroom --schematic --corner ss_cold,ff_hot")

    # devices from the netlists, below the instance of the cell
    top = ROOT / "netlist/isebuf.spice"
    subckts, instances = headroom.parse([("bench", TOP), (str(top), top.read_text()),
                                         (netlist, Path(netlist).read_text())])
    devices = headroom.devices(subckts, instances, CELL)
    nets = sorted({device.gate for device in devices} - {"0"})

    # one operating point for each input level
    wanted = [f"supply_{level}" for level in range(len(LEVELS))]
    wanted += [f"net_{level}_{index}" for level in range(len(LEVELS)) for index in range(len(nets))]
    wanted += [f"{quantity}_{level}_{index}" for level in range(len(LEVELS)) for index in range(len(devices))
               for quantity in QUANTITIES]
    values = spice.run(deck(header, netlist, devices, nets), folder, "headroom", wanted)

    rows = []
    for level_index, level in enumerate(LEVELS):
        voltage = {"0": 0.0} | {net: values[f"net_{level_index}_{index}"] for index, net in enumerate(nets)}
        supply = values[f"supply_{level_index}"]
        for index, device in enumerate(devices):
            pick = lambda quantity: values[f"{quantity}_{level_index}_{index}"]
            role = headroom.role(device, pick("ids"), pick("sdint") < 0, voltage[device.gate], supply)
            rows.append(headroom.Row(level, headroom.display(device.name), headroom.MODELS[device.model], role,
                                     1e6 * abs(pick("ids")), pick("vds"), pick("vdss")))
    headroom.write_rows(folder / "headroom.csv", rows)

    failing = headroom.out_of_saturation(rows)
    analog = [row for row in rows if row.role == "analog"]
    print(f"devices = {len(devices)}")
    print(f"out_of_saturation = {len({row.device for row in failing})}")
    print(f"worst_margin_mv = {min(row.margin_mv for row in analog):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, headroom.HeadroomError, KeyError, ValueError, OSError) as error:
        print(f"headroom bench failed: {error}", file=sys.stderr)
        sys.exit(1)
