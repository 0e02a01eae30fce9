# -----------------------------------------------------------------------------
# spice.py    ngspice runs and printed figures
# -----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^(?P<name>[a-z_][a-z0-9_]*)\s*=\s*(?P<value>\S+)", re.I | re.M)
FAILURE = re.compile(r"^(error|.*fatal|.*simulation interrupted|.*timestep too small)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def figures(text, wanted):
    """Values printed as 'name = number' for every name in wanted."""
    found = {}
    for match in FIGURE.finditer(text):
        found[match["name"].lower()] = match["value"]
    values = {}
    for name in wanted:
        if name.lower() not in found:
            raise SimulationError(f"ngspice printed no value for {name}")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise SimulationError(f"{name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {value} is not finite")
        values[name] = value
    return values


def run(deck, folder, name, wanted):
    """Write the deck, run ngspice in batch mode and return the wanted figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        line = FAILURE.search(text)
        raise SimulationError(f"ngspice failed on {path.name}: {line[0] if line else 'exit ' + str(done.returncode)}")
    return figures(text, wanted)


def corner_header(header, temp=None, vdd=None):
    """The corner's header with its temperature and supply replaced."""
    lines = []
    for line in header.splitlines():
        if temp is not None and re.match(r"\.temp\b", line, re.I):
            line = f".temp {temp}"
        elif vdd is not None and re.match(r"\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={vdd}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if temp is not None and f".temp {temp}" not in text or vdd is not None and f".param vdd={vdd}" not in text:
        raise SimulationError("the header has no .temp or .param vdd line to replace")
    return text


def signoff_inputs(bench, command):
    """Corner header, netlist and run folder that signoff sim hands to a command bench.

    Run by hand, the bench has none of them, so it names the command to use
    and exits with status 2.
    """
    if not all(name in os.environ for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")):
        print(f"{bench}.py runs under signoff sim, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and "
              f"SIGNOFF_DIR. Run it as:\n  {command}", file=sys.stderr)
        sys.exit(2)
    return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"],
            Path(os.environ["SIGNOFF_DIR"]))
