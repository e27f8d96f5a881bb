"""Estimated area of the analog blocks, counted from their devices in spice/."""

import argparse
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "farin_analog"
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_R.cdl"

FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
GATE_STEP_UM = 0.020
DIFFUSION_PITCHES = 1
SHEET_OHMS = 1000.0
RESISTOR_WIDTH_UM = 0.1
RESISTOR_PITCH_UM = 0.2
CAP_FF_PER_UM2 = 2.0

RULE = (
    "Area is an estimate from the devices alone. A transistor takes nfin times the 27 nm fin pitch "
    "by one 54 nm gate pitch for every 20 nm of gate length, plus one gate pitch of diffusion. "
    "A resistor takes 0.02 um2 a kOhm (an assumed 1 kOhm a square, 0.1 um wide on a 0.2 um pitch) "
    "and a capacitor 0.5 um2 a fF (an assumed 2 fF/um2), both at their nominal values. "
    "Wire-load capacitors (cwire) take none, and wiring, wells, guard rings and spacing are not counted. "
    "Kit cells are counted by the transistors of the kit's netlist under the same rule."
)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SCALES = {"rscale", "cscale"}


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    kind: str
    name: str
    nfin: int = 0
    length_um: float = 0.0
    value: float = 0.0
    wire: bool = False
    cell: str = ""


@dataclass
class Count:
    devices: int = 0
    fins: int = 0
    resistors: int = 0
    capacitors: int = 0
    device_um2: float = 0.0
    resistor_um2: float = 0.0
    capacitor_um2: float = 0.0
    cells: Counter = field(default_factory=Counter)

    @property
    def area_um2(self):
        return self.device_um2 + self.resistor_um2 + self.capacitor_um2

    def add(self, other, times=1):
        self.devices += times * other.devices
        self.fins += times * other.fins
        self.resistors += times * other.resistors
        self.capacitors += times * other.capacitors
        self.device_um2 += times * other.device_um2
        self.resistor_um2 += times * other.resistor_um2
        self.capacitor_um2 += times * other.capacitor_um2


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def passive_value(text):
    """Nominal value of a resistor or capacitor, and whether it is a wire load."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    value, wire = 1.0, False
    for term in expression.split("*"):
        term = term.strip().lower()
        if term in SCALES:
            continue
        if term == "cwire":
            wire = True
            continue
        value *= number(term)
    if not (math.isfinite(value) and value > 0):
        raise NetlistError(f"value {text!r} is not positive")
    return value, wire


def transistor_um2(nfin, length_um):
    steps = math.ceil(length_um / GATE_STEP_UM - 1e-9)
    return nfin * FIN_PITCH_UM * GATE_PITCH_UM * (steps + DIFFUSION_PITCHES)


def resistor_um2(ohms):
    return ohms / SHEET_OHMS * RESISTOR_WIDTH_UM * RESISTOR_PITCH_UM


def capacitor_um2(farads):
    return farads * 1e15 / CAP_FF_PER_UM2


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(tokens, where):
    name = tokens[0]
    kind = name[0].upper()
    params = {}
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
        else:
            plain.append(token)
    if kind == "M":
        if len(plain) != 5 or not re.match(r"^[np]mos_", plain[4], re.IGNORECASE):
            raise NetlistError(f"{where}: transistor {name} is not 'd g s b model'")
        if "nfin" not in params or "l" not in params:
            raise NetlistError(f"{where}: transistor {name} lacks l or nfin")
        nfin = number(params["nfin"])
        if nfin < 1 or nfin != int(nfin):
            raise NetlistError(f"{where}: transistor {name} has nfin {params['nfin']}")
        length_um = number(params["l"]) * 1e6
        if length_um <= 0:
            raise NetlistError(f"{where}: transistor {name} has l {params['l']}")
        return Element("M", name, nfin=int(nfin), length_um=length_um)
    if kind in "RC":
        if len(plain) != 3:
            raise NetlistError(f"{where}: {name} is not 'n1 n2 value'")
        value, wire = passive_value(plain[2])
        return Element(kind, name, value=value, wire=wire)
    if kind == "X":
        if "m" in params:
            raise NetlistError(f"{where}: instance {name} carries m=")
        if len(plain) < 2:
            raise NetlistError(f"{where}: instance {name} names no subcircuit")
        return Element("X", name, cell=plain[-1])
    raise NetlistError(f"{where}: element {name} is not a transistor, resistor, capacitor or instance")


def parse(text, source, wanted=None):
    """Subcircuits of a netlist as {name: [Element]}; with wanted, those alone."""
    cells = {}
    body = None
    for line in logical_lines(text):
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if body is not None:
                raise NetlistError(f"{source}: .subckt inside {current}")
            if len(tokens) < 2:
                raise NetlistError(f"{source}: .subckt without a name")
            current = tokens[1]
            body = [] if wanted is None or current in wanted else False
        elif card == ".ends":
            if body is None:
                raise NetlistError(f"{source}: .ends without .subckt")
            if body is not False:
                cells[current] = body
            body = None
        elif body is False:
            continue
        elif card.startswith("."):
            if body is not None or wanted is None:
                raise NetlistError(f"{source}: unexpected {tokens[0]}")
        elif body is None:
            if wanted is None:
                raise NetlistError(f"{source}: {tokens[0]} outside a subcircuit")
        else:
            body.append(element(tokens, f"{source}, {current}"))
    if body is not None:
        raise NetlistError(f"{source}: {current} has no .ends")
    return cells


def load_blocks(folder):
    folder = Path(folder)
    files = sorted(folder.glob("*.sp"))
    if not files:
        raise NetlistError(f"no netlist in {folder}")
    blocks = {}
    for path in files:
        cells = parse(path.read_text(), path.name)
        if len(cells) != 1:
            raise NetlistError(f"{path.name}: holds {len(cells)} subcircuits, not one")
        blocks.update(cells)
    return blocks


def kit_netlist():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT_CELLS


def load_kit_cells(names, path=None):
    path = Path(path) if path else kit_netlist()
    if not path.is_file():
        raise NetlistError(f"kit cells {', '.join(sorted(names))} need {path}, which is missing")
    cells = parse(path.read_text(), path.name, wanted=set(names))
    missing = set(names) - set(cells)
    if missing:
        raise NetlistError(f"{', '.join(sorted(missing))}: in neither spice/ nor {path.name}")
    return cells


def referenced(blocks):
    return {e.cell for body in blocks.values() for e in body if e.kind == "X"}


class Estimate:
    def __init__(self, blocks, kit_cells=None):
        self.blocks = dict(blocks)
        self.kit = set()
        missing = referenced(self.blocks) - set(self.blocks)
        if missing:
            kit = kit_cells if kit_cells is not None else load_kit_cells(missing)
            absent = missing - set(kit)
            if absent:
                raise NetlistError(f"unknown subcircuits: {', '.join(sorted(absent))}")
            self.kit = set(kit)
            self.blocks.update({name: kit[name] for name in kit})
        self.counts = {}

    def count(self, name, path=()):
        if name in path:
            raise NetlistError(f"{name} instantiates itself through {' > '.join(path)}")
        if name in self.counts:
            return self.counts[name]
        if name not in self.blocks:
            raise NetlistError(f"unknown subcircuit {name}")
        total = Count()
        for e in self.blocks[name]:
            if e.kind == "M":
                total.devices += 1
                total.fins += e.nfin
                total.device_um2 += transistor_um2(e.nfin, e.length_um)
            elif e.kind == "R":
                total.resistors += 1
                total.resistor_um2 += resistor_um2(e.value)
            elif e.kind == "C" and not e.wire:
                total.capacitors += 1
                total.capacitor_um2 += capacitor_um2(e.value)
            elif e.kind == "X":
                total.add(self.count(e.cell, path + (name,)))
                total.cells[e.cell] += 1
        self.counts[name] = total
        return total

    def instances(self, top=TOP):
        """Blocks placed in the top, in netlist order, with their counts."""
        if top not in self.blocks:
            raise NetlistError(f"no subcircuit {top}")
        order = Counter()
        for e in self.blocks[top]:
            if e.kind == "X":
                order[e.cell] += 1
        return [(cell, times, self.count(cell)) for cell, times in order.items()]

    def contents(self, name):
        cells = self.count(name).cells
        parts = [f"{times} {cell}" for cell, times in cells.items() if cell not in self.kit]
        kit = sum(times for cell, times in cells.items() if cell in self.kit)
        if kit:
            parts.append(f"{kit} kit cells")
        return ", ".join(parts)


def table(estimate, top=TOP):
    """Rows of (block, instances, contains, devices, fins, resistors, capacitors, um2) and the total."""
    rows = []
    for cell, times, count in estimate.instances(top):
        rows.append((cell, times, estimate.contents(cell), times * count.devices, times * count.fins,
                     times * count.resistors, times * count.capacitors, times * count.area_um2))
    total = estimate.count(top)
    rows.append(("total", "", "", total.devices, total.fins, total.resistors, total.capacitors, total.area_um2))
    return rows


HEADER = ("block", "instances", "contains", "devices", "fins", "resistors", "capacitors", "um2 (estimate)")


def format_area(um2):
    if um2 >= 100:
        return f"{um2:,.0f}"
    return f"{um2:.1f}" if um2 >= 10 else f"{um2:.2f}"


def text_table(rows):
    cells = [HEADER] + [tuple(str(v) for v in row[:-1]) + (format_area(row[-1]),) for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(HEADER))]
    out = []
    for row in cells:
        out.append("  ".join(v.ljust(w) if i < 3 else v.rjust(w) for i, (v, w) in enumerate(zip(row, widths))))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="estimated area of the analog blocks")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of block netlists")
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)
    try:
        estimate = Estimate(load_blocks(args.spice))
        rows = table(estimate, args.top)
    except (NetlistError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(RULE)
    print()
    print(text_table(rows))
    print()
    print(f"total {format_area(rows[-1][-1])} um2, an estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
