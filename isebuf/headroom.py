# -----------------------------------------------------------------------------
# headroom.py    MOS devices, their roles and saturation margins
# -----------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

MODELS     = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
OFF_A      = 1e-9
RAIL_V     = 0.02
ROLES      = ["diode", "switch", "off", "analog"]
COLUMNS    = ["input_v", "device", "type", "role", "id_ua", "vds_v", "vdsat_v", "margin_mv"]
DIRECTIVES = {".subckt", ".ends", ".param", ".end"}


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: tuple
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    name: str

    @property
    def spice(self):
        """The kit's own instance inside the device subcircuit, as ngspice names it."""
        return "n." + ".".join(self.path).lower() + ".n" + self.model


@dataclass(frozen=True)
class Row:
    input_v: float
    device: str
    type: str
    role: str
    id_ua: float
    vds_v: float
    vdsat_v: float

    @property
    def margin_mv(self):
        return 1000 * (self.vds_v - self.vdsat_v)


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def statements(text, source="netlist"):
    """Logical lines as (line number, tokens), continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise HeadroomError(f"{source}:{number}: continuation with no line above")
            joined[-1][1].extend(stripped[1:].split())
            continue
        joined.append((number, stripped.split()))
    return joined


def parse(texts):
    """Subcircuits (ports, instances) and top-level instances of the given texts."""
    subckts = {}
    top = []
    current = None
    for source, text in texts:
        for number, tokens in statements(text, source):
            where = f"{source}:{number}"
            word = tokens[0].lower()
            if word == ".subckt":
                if current is not None:
                    raise HeadroomError(f"{where}: .subckt inside {current}")
                ports = [token.lower() for token in tokens[2:] if "=" not in token]
                current = tokens[1].lower()
                if current in subckts:
                    raise HeadroomError(f"{where}: {current} defined twice")
                subckts[current] = (ports, [])
            elif word == ".ends":
                if current is None:
                    raise HeadroomError(f"{where}: .ends outside a subcircuit")
                current = None
            elif word.startswith("."):
                if word not in DIRECTIVES:
                    raise HeadroomError(f"{where}: unexpected line {' '.join(tokens)!r}")
            elif word.startswith("m"):
                raise HeadroomError(f"{where}: {tokens[0]} is a bare MOS element, not a kit device")
            elif word.startswith("x"):
                nets = [token for token in tokens[1:] if "=" not in token]
                if len(nets) < 2:
                    raise HeadroomError(f"{where}: instance {tokens[0]} has no model")
                instance = (tokens[0], [net.lower() for net in nets[:-1]], nets[-1].lower())
                (subckts[current][1] if current else top).append(instance)
        if current is not None:
            raise HeadroomError(f"{source}: {current} has no .ends")
    return subckts, top


def devices(subckts, top, cell):
    """Every MOS device below the instances of cell, with nets named from the top."""
    found = []

    def walk(instances, path, nets, inside):
        for name, connections, model in instances:
            here = path + (name,)
            mapped = [nets.get(net, net if net == "0" or not path else ".".join(path + (net,)).lower())
                      for net in connections]
            if model in MODELS:
                if len(mapped) != 4:
                    raise HeadroomError(f"{'.'.join(here)}: {model} needs four nets")
                if inside is not None:
                    found.append(Device(here, model, *mapped, ".".join(here[inside:])))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise HeadroomError(f"{'.'.join(here)}: {len(mapped)} nets for the {len(ports)} ports of {model}")
                below = inside if inside is not None else (len(here) if model == cell else None)
                walk(body, here, dict(zip(ports, mapped)), below)
            elif re.match(r"sg13_.*(nmos|pmos)", model):
                raise HeadroomError(f"{'.'.join(here)}: {model} is not an sg13_lv device")

    walk(top, (), {}, None)
    if not found:
        raise HeadroomError(f"no MOS device found below an instance of {cell}")
    return found


def display(name):
    """Device name without the X that the netlister puts before every instance."""
    head, _, last = name.rpartition(".")
    last = last[1:] if last[:1] in "xX" and len(last) > 1 else last
    return f"{head}.{last}" if head else last


# -----------------------------------------------------------------------------
# Roles and margins
# -----------------------------------------------------------------------------

def role(device, id_a, swapped, gate_v, supply_v):
    """diode, switch, off or analog, in that order of precedence."""
    drain = device.source if swapped else device.drain
    if device.gate == drain:
        return "diode"
    if min(abs(gate_v), abs(gate_v - supply_v)) < RAIL_V:
        return "switch"
    if abs(id_a) < OFF_A:
        return "off"
    return "analog"


def worst_first(rows):
    return sorted(rows, key=lambda row: (row.margin_mv, row.device, row.input_v))


def out_of_saturation(rows):
    return [row for row in worst_first(rows) if row.role == "analog" and row.margin_mv < 0]


# -----------------------------------------------------------------------------
# Rows on disk
# -----------------------------------------------------------------------------

def write_rows(path, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row.input_v:g}", row.device, row.type, row.role, f"{row.id_ua:.6g}",
                             f"{row.vds_v:.9g}", f"{row.vdsat_v:.9g}", f"{row.margin_mv:.4f}"])


def read_rows(path):
    path = Path(path)
    if not path.exists():
        raise HeadroomError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise HeadroomError(f"{path}: columns {reader.fieldnames} are not {COLUMNS}")
        rows = []
        for number, record in enumerate(reader, 2):
            if None in record or None in record.values():
                raise HeadroomError(f"{path}:{number}: wrong number of cells")
            try:
                numbers = {key: float(record[key]) for key in ["input_v", "id_ua", "vds_v", "vdsat_v", "margin_mv"]}
            except ValueError as error:
                raise HeadroomError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in numbers.values()):
                raise HeadroomError(f"{path}:{number}: a value is not finite")
            if record["role"] not in ROLES or record["type"] not in MODELS.values() or not record["device"]:
                raise HeadroomError(f"{path}:{number}: unknown role, type or device")
            row = Row(numbers["input_v"], record["device"], record["type"], record["role"], numbers["id_ua"],
                      numbers["vds_v"], numbers["vdsat_v"])
            if abs(row.margin_mv - numbers["margin_mv"]) > 0.01:
                raise HeadroomError(f"{path}:{number}: margin does not match V_DS - V_DSsat")
            rows.append(row)
    if not rows:
        raise HeadroomError(f"{path} holds no device")
    return rows
