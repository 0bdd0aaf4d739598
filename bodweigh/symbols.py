import math
from pathlib import Path

from . import cells, files, sizing
from . import kit as kits

KITS = ("sky130", "sg13g2")
FOLDER = Path("symbols")

# the ports drawn on the right of each block's symbol
OUTPUTS = {
    "weight": ("OUTP", "OUTN"),
    "wcell": ("OUTP", "OUTN"),
    "mux4": ("INP", "INN"),
    "mirror": ("IOUT",),
    "invamp": ("VOUT",),
}
SUPPLIES = ("VDD", "VSS")

# every pin but the logic and voltage ports is inout: on a current-mode node (a line, a cell input, an output, the
# mirror's ports) the current is the signal while the far side sets the voltage, and the mux's gates pass either way
DIRECTIONS = {"S0": "in", "S1": "in", "W0": "in", "W1": "in", "VIN": "in", "VOUT": "out"}

PITCH = 20
STUB = 20
LABEL = 0.2
TITLE = 0.3
# xschem's text is about 30 units a character wide at size 1
CHARACTER = 30


class SymbolError(Exception):
    pass


def ports(build=Path("build")):
    """The cell and ports of every block with a symbol, read from each kit's circuit description; one symbol serves
    every kit, so the ports must come in the same order on each."""
    found = {}
    for name in KITS:
        kit = kits.load(name)
        blocks = sizing.read_all(Path(build) / name, kit)["blocks"]
        for block_name in OUTPUTS:
            block = cells.BLOCKS[block_name].describe(blocks)
            if block is None:
                raise SymbolError(f"{name}: the circuit description holds no {block_name} block to draw a symbol of")
            found.setdefault(block_name, {})[name] = (block.cell, tuple(block.ports))
    for by_kit in found.values():
        first = by_kit[KITS[0]]
        for name, other in by_kit.items():
            if other != first:
                raise SymbolError(f"{first[0]} has the ports {' '.join(first[1])} on {KITS[0]} but {other[0]} has "
                                  f"{' '.join(other[1])} on {name}, so one symbol can't serve both kits")
    return {block_name: by_kit[KITS[0]] for block_name, by_kit in found.items()}


def _width(text, size):
    return len(text) * size * CHARACTER


def _pin(port, x, y, inner_x, inner_y):
    return [f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir={DIRECTIONS.get(port, 'inout')}}}",
            f"L 4 {x:g} {y:g} {inner_x:g} {inner_y:g} {{}}"]


def draw(cell, pins, outputs):
    """The text of an xschem symbol of cell with its pins in the order of the .subckt line, which xschem keeps for
    @pinlist: inputs on the left, outputs on the right, VDD on top and VSS at the bottom, every pin end on the 10 grid
    and the pins 20 apart."""
    missing = [port for port in outputs if port not in pins]
    if missing:
        raise SymbolError(f"{cell} has no port {', '.join(missing)} to draw on the right")
    right = [port for port in pins if port in outputs]
    left = [port for port in pins if port not in outputs and port not in SUPPLIES]

    # box
    rows = max(len(left), len(right), 3)
    inner = (max((_width(port, LABEL) for port in left), default=0)
             + max((_width(port, LABEL) for port in right), default=0) + _width(cell, TITLE) + 40)
    half = 10 * math.ceil(inner / 20)
    bottom = (rows - 1) * PITCH / 2 + PITCH
    # a primitive, because the cell's netlist comes from bodweigh build: as a subcircuit without a schematic, xschem
    # would write an empty .subckt of the cell that shadows the real one
    lines = ["v {xschem version=3.4.7 file_version=1.2",
             "* written by bodweigh symbols from the circuit description in bodweigh/cells.py",
             "}",
             "G {}",
             "K {type=primitive",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "}",
             "V {}",
             "S {}",
             "E {}",
             f"P 4 5 {-half} {-bottom:g} {half} {-bottom:g} {half} {bottom:g} {-half} {bottom:g} {-half} {-bottom:g} "
             "{}"]

    # pins
    for port in pins:
        if port in SUPPLIES:
            side = -1 if port == "VDD" else 1
            lines += _pin(port, 0, side * (bottom + STUB), 0, side * bottom)
            lines.append(f"T {{{port}}} 0 {side * (bottom - 10):g} 0 0 {LABEL} {LABEL} {{hcenter=true vcenter=true}}")
            continue
        column, side = (right, 1) if port in outputs else (left, -1)
        y = (column.index(port) - (len(column) - 1) / 2) * PITCH
        lines += _pin(port, side * (half + STUB), y, side * half, y)
        lines.append(f"T {{{port}}} {side * (half - 5)} {y:g} 0 {int(side > 0)} {LABEL} {LABEL} {{vcenter=true}}")

    lines += [f"T {{@symname}} 0 0 0 0 {TITLE} {TITLE} {{hcenter=true vcenter=true}}",
              f"T {{@name}} {-half} {-bottom - 10:g} 0 0 {LABEL} {LABEL} {{vcenter=true}}"]
    return "\n".join(lines) + "\n"


def texts(build=Path("build")):
    """Every symbol's file name and text."""
    return {f"{cell}.sym": draw(cell, pins, OUTPUTS[name]) for name, (cell, pins) in ports(build).items()}


def write(folder=FOLDER, build=Path("build")):
    made = texts(build)
    targets = [Path(folder) / name for name in made]
    files.writable(*targets)
    for target in targets:
        files.write_text(target, made[target.name])
    return targets
