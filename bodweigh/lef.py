from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import files, netlist
from .layout.board import LayoutError

# the routing layers of each kit table, from the bottom up, by their names in the kit's technology LEF
ROUTING = {
    "sky130": {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3"},
    "sg13g2": {"met1": "Metal1", "met2": "Metal2", "met3": "Metal3"},
}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(LayoutError):
    """A GDS or netlist that can't be turned into a LEF view."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: dict = field(default_factory=dict)


def routing(kit):
    """{kit layer: LEF layer} of the kit's routing layers, from the bottom up."""
    if kit.name not in ROUTING:
        raise LefError(f"kit {kit.name}: the LEF names of its routing layers are not known")
    for layer in ROUTING[kit.name]:
        kit.layer(layer)
    return ROUTING[kit.name]


def _reaches(folder, cell, seen=(), remedy=None):
    """(ports, {port: terminal kinds}) of a cell, through the cells it instantiates: 'gate' for a transistor's gate
    and 'channel' for every other terminal."""
    path = files.given(Path(folder) / f"{cell}.spice", LefError, "netlist", remedy)
    circuits = netlist.subcircuits(path, LefError)
    if cell not in circuits:
        raise LefError(f"{path} holds no subcircuit {cell}")
    if cell in seen:
        raise LefError(f"{path}: {cell} instantiates itself")
    ports, body = circuits[cell]
    kinds = {port: set() for port in ports}
    for number, words in body:
        parameters = next((index for index, word in enumerate(words) if "=" in word), len(words))
        model, nets = words[parameters - 1], words[1:parameters - 1]
        if (Path(folder) / f"{model}.spice").is_file():
            inner, reached = _reaches(folder, model, (*seen, cell))
            if len(inner) != len(nets):
                raise LefError(f"{path} line {number}: {model} has {len(inner)} ports, not {len(nets)}")
            for net, port in zip(nets, inner):
                kinds.get(net, set()).update(reached[port])
            continue
        if len(nets) != 4:
            raise LefError(f"{path} line {number}: {model} is no cell of {folder} and has {len(nets)} nets, "
                           f"not the 4 of a transistor")
        for index, net in enumerate(nets):
            kinds.get(net, set()).add("gate" if index == 1 else "channel")
    return ports, kinds


def pins(folder, cell, remedy=None):
    """The ports of the cell's .subckt in their order, as pins without shapes. A signal that reaches only gates is an
    input, and every other port is INOUT, since current flows both ways at the cells' analog ports."""
    ports, kinds = _reaches(folder, cell, remedy=remedy)
    found = []
    for port in ports:
        direction = "INPUT" if kinds[port] == {"gate"} and port not in SUPPLIES else "INOUT"
        found.append(Pin(port, direction, SUPPLIES.get(port, "SIGNAL")))
    return found


def _place(box, kit):
    return f"({box.center().x * kit.dbu:g}, {box.center().y * kit.dbu:g}) um"


def _rectangles(region, kit, gds):
    """A region as rectangles that cover it exactly, in a fixed order."""
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for piece in pieces.each():
        if not piece.is_box():
            raise LefError(f"{gds}: the metal at {_place(piece.bbox(), kit)} is not Manhattan, and only "
                           f"rectangles are written")
        boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def abstract(kit, gds, spice, cell, remedy=None):
    """The LEF view of a drawn cell, from its GDS and its netlist."""
    gds = Path(gds)
    layout, top = files.read_top(gds, LefError, cell, remedy)
    if abs(layout.dbu - kit.dbu) > 1e-12:
        raise LefError(f"{gds} has a database unit of {layout.dbu:g} um, not the kit's {kit.dbu:g} um")
    box = top.bbox()
    if box.empty():
        raise LefError(f"{gds}: {cell} is empty")
    ports = pins(spice, cell, remedy)
    by_name = {pin.name: pin for pin in ports}
    layers = routing(kit)

    def region(name, recursive=True):
        index = layout.find_layer(*kit.layer(name))
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index) if recursive else top.shapes(index))

    def labels(name):
        index = layout.find_layer(*kit.layer(name)) if name in kit.layers else None
        return [] if index is None else list(db.Texts(top.shapes(index)).each())

    # pin shapes and their labels, in the top cell
    obstructions = {}
    for layer, name in layers.items():
        metal = region(layer)
        pinned = region(f"{layer}_pin", recursive=False) if f"{layer}_pin" in kit.layers else db.Region()
        texts = labels(f"{layer}_pin") + labels(f"{layer}_label")
        pieces = list(pinned.merged().each())
        for piece in pieces:
            inside = {text.string for text in texts if piece.inside(text.position())}
            where = _place(piece.bbox(), kit)
            if not inside:
                raise LefError(f"{gds}: the {name} pin shape at {where} carries no label")
            if len(inside) > 1:
                raise LefError(f"{gds}: the {name} pin shape at {where} carries the labels "
                               f"{', '.join(sorted(inside))}")
            label = inside.pop()
            if label not in by_name:
                raise LefError(f"{gds}: the label {label} on {name} at {where} is no port of {cell} in "
                               f"{Path(spice) / f'{cell}.spice'}")
            if not (db.Region(piece) - metal).is_empty():
                raise LefError(f"{gds}: the {name} pin shape of {label} at {where} is not covered by {name} metal")
            by_name[label].shapes.setdefault(name, []).extend(_rectangles(db.Region(piece), kit, gds))
        for text in texts:
            if not any(piece.inside(text.position()) for piece in pieces):
                raise LefError(f"{gds}: the label {text.string} on {name} at ({text.x * kit.dbu:g}, "
                               f"{text.y * kit.dbu:g}) um lies on no pin shape")
        if not metal.is_empty():
            obstructions[name] = _rectangles(metal - pinned, kit, gds)

    for pin in ports:
        if not pin.shapes:
            raise LefError(f"{gds}: the port {pin.name} of {cell} has no labelled pin shape on "
                           f"{', '.join(layers.values())}")
    return _text(kit, cell, box, ports, obstructions, gds)


def _text(kit, cell, box, ports, obstructions, gds):
    units = round(1 / kit.dbu)
    digits = len(str(units)) - 1
    step = round(kit.grid / kit.dbu)
    if 10 ** digits != units:
        raise LefError(f"kit {kit.name}: a database unit of {kit.dbu:g} um is no power of ten")

    def um(value):
        if value % step:
            raise LefError(f"{gds}: {cell} has a coordinate of {value * kit.dbu:g} um, off the kit's {kit.grid:g} um "
                           f"grid")
        whole, part = divmod(abs(value), units)
        return f"{'-' if value < 0 else ''}{whole}.{part:0{digits}d}"

    def shapes(layered, indent):
        lines = []
        for layer, boxes in layered.items():
            lines.append(f"{indent}LAYER {layer} ;")
            lines += [f"{indent}  RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]
        return lines

    # the geometry keeps the GDS coordinates and ORIGIN moves the box's corner to 0, 0. FOREIGN names that corner
    # in the GDS, so that a reader places the GDS where it places the geometry (KLayout's does)
    lines = [f"# generated by bodweigh lef {kit.name}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}", "  CLASS BLOCK ;", f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  FOREIGN {cell} {um(box.left)} {um(box.bottom)} ;", f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for pin in ports:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        lines += shapes(pin.shapes, "      ") + ["    END", f"  END {pin.name}"]
    covered = {layer: boxes for layer, boxes in obstructions.items() if boxes}
    if covered:
        lines += ["  OBS"] + shapes(covered, "    ") + ["  END"]
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(kit, folder, cells):
    """Writes build/KIT/lef/CELL.lef of every cell; every view is made before the first file is replaced."""
    folder = Path(folder)
    remedy = files.rebuild(kit)
    views = {cell: abstract(kit, folder / "gds" / f"{cell}.gds", folder / "spice", cell, remedy) for cell in cells}
    targets = {cell: folder / "lef" / f"{cell}.lef" for cell in views}
    files.writable(*targets.values())
    for cell, text in views.items():
        files.write_text(targets[cell], text)
    return list(targets.values())
