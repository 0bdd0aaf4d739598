import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import files


# a group's gate centroid may lie this share of the array pitch from the array's centre, in x and in y
LIMIT = 0.01
SLICE = re.compile(r"(MC|MD|MT2_)(\d+)")


class CentroidError(Exception):
    """The GDS can't be read, or its matched groups can't be found."""


@dataclass
class Gate:
    """One extracted transistor: its nets and the place and area of its gate, in um."""
    kind: str
    gate: str
    ends: tuple
    area: float
    x: float
    y: float
    box: tuple


@dataclass
class Unit:
    """One unit of a matched group: a transistor, or a composite of two in series through a middle net."""
    devices: list
    kind: str
    gate: str
    ends: tuple

    def other(self, net):
        return _other(self.ends, net)


@dataclass
class Group:
    name: str
    units: int
    area: float
    x: float
    y: float


@dataclass
class Verdict:
    cell: str
    centre: tuple
    pitch: float
    limit: float
    groups: list
    problems: list

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        x0, y0 = self.centre
        lines = [f"{self.cell}: array centre at ({x0:.4f}, {y0:.4f}) um, pitch {self.pitch:.4f} um, "
                 f"limit {self.limit:.4f} um in x and in y",
                 f"  {'group':16s} {'units':>5s} {'x (um)':>10s} {'y (um)':>10s} {'dx (um)':>9s} {'dy (um)':>9s}"]
        for group in self.groups:
            x, y, dx, dy = (_shown(value) for value in (group.x, group.y, group.x - x0, group.y - y0))
            lines.append(f"  {group.name:16s} {group.units:5d} {x:10.4f} {y:10.4f} {dx:9.4f} {dy:9.4f}")
        return lines + [f"{self.cell}: {problem}" for problem in self.problems]


def _shown(value):
    """The value as printed to 0.1 nm, without a minus sign on zero."""
    return round(value, 4) + 0.0


def _layers(kit, layout, l2n):
    def layer(name):
        index = layout.find_layer(*kit.layers[name]) if name in kit.layers else None
        return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
    return layer


def _extract(kit, path, remedy=None):
    """The transistors of the GDS's one top cell, flattened, and its port labels by net."""
    path = Path(path)
    layout, top = files.read_top(path, CentroidError, remedy=remedy)
    layout.flatten(top.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = _layers(kit, layout, l2n)

    # device layers
    diff, well, poly, cut = layer("diff"), layer("nwell"), layer("poly"), layer("contact")
    n_diff, p_diff = diff - well, diff & well
    terminals = {"nmos": (n_diff - poly, n_diff & poly), "pmos": (p_diff - poly, p_diff & poly)}
    for kind, (sd, gate) in terminals.items():
        l2n.register(sd, f"{kind}_sd")
        l2n.register(gate, f"{kind}_gate")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": sd, "G": gate, "P": poly})

    # conductors from diffusion and poly up to the top metal
    below = [sd for sd, _ in terminals.values()] + [poly]
    if kit.layers.get("tap") != kit.layers["diff"]:
        below.append(layer("tap"))
    chain = [cut] + ([layer(kit.stack["local"]), layer(kit.stack["local_cut"])] if kit.local else [])
    metals = [layer(name) for name in kit.stack["metals"]]
    chain.append(metals[0])
    for via, metal in zip(kit.stack["vias"], metals[1:]):
        chain += [layer(via), metal]
    for conductor in below:
        l2n.connect(conductor)
        l2n.connect(conductor, cut)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(chain[-1])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CentroidError(f"{path}: {top.name} holds no device")

    # port names from the labels on each metal
    names = {}
    conductors = ([kit.stack["local"]] if kit.local else []) + list(kit.stack["metals"])
    for name, region in zip(conductors, ([chain[1]] if kit.local else []) + metals):
        index = layout.find_layer(*kit.layers[f"{name}_label"]) if f"{name}_label" in kit.layers else None
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            net = l2n.probe_net(region, db.Point(shape.text.x, shape.text.y))
            if net is None:
                raise CentroidError(f"{path}: the label {shape.text.string} lies on no {name} shape")
            names.setdefault(net.cluster_id, set()).add(shape.text.string)
    for cluster, labels in names.items():
        if len(labels) > 1:
            raise CentroidError(f"{path}: the labels {' and '.join(sorted(labels))} name one net")
    nets = {cluster: labels.pop() for cluster, labels in names.items()}
    seen = Counter(nets.values())
    for label, count in seen.items():
        if count > 1:
            raise CentroidError(f"{path}: the label {label} names {count} unconnected nets")

    def net_name(net):
        return nets.get(net.cluster_id, f"${net.cluster_id}")

    gates = []
    for device in circuit.each_device():
        kind = device.device_class().name
        found = {terminal: net_name(device.net_for_terminal(terminal)) for terminal in ("S", "G", "D")}
        gate_terminal = device.device_class().terminal_id("G")
        shapes = db.Region()
        for reference in device.net_for_terminal("G").each_terminal():
            if reference.device().id() == device.id() and reference.terminal_id() == gate_terminal:
                for region in l2n.shapes_of_terminal(reference).values():
                    shapes += region
        polygons = list(shapes.merged().each())
        if not polygons:
            raise CentroidError(f"{path}: transistor {device.expanded_name()} has no gate shape")
        area = sum(polygon.area() for polygon in polygons)
        x = sum(polygon.area() * _centre(polygon)[0] for polygon in polygons) / area
        y = sum(polygon.area() * _centre(polygon)[1] for polygon in polygons) / area
        box = shapes.bbox()
        scale = layout.dbu
        gates.append(Gate(kind, found["G"], (found["S"], found["D"]), area * scale ** 2, x * scale, y * scale,
                          (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)))
    return top.name, gates, set(nets.values())


def _centre(polygon):
    """Area centroid of a polygon in database units."""
    points = list(polygon.each_point_hull())
    twice, x, y = 0, 0.0, 0.0
    for (x0, y0), (x1, y1) in zip(((p.x, p.y) for p in points), ((p.x, p.y) for p in points[1:] + points[:1])):
        cross = x0 * y1 - x1 * y0
        twice += cross
        x += (x0 + x1) * cross
        y += (y0 + y1) * cross
    return x / (3 * twice), y / (3 * twice)


def _units(path, gates, ports):
    """Transistors joined into composite units through middle nets: an unlabelled net that only the source or
    drain of two transistors of one kind and gate reach, whose other ends differ."""
    touches = {}
    gate_nets = {gate.gate for gate in gates}
    for index, gate in enumerate(gates):
        for end in set(gate.ends):
            touches.setdefault(end, []).append(index)
    middles = {}
    for net, indices in touches.items():
        if net in ports or net in gate_nets or len(indices) != 2:
            continue
        first, second = (gates[index] for index in indices)
        if first.kind != second.kind or first.gate != second.gate:
            continue
        if first.ends.count(net) != 1 or second.ends.count(net) != 1:
            continue
        outer = (_other(first.ends, net), _other(second.ends, net))
        if outer[0] == outer[1]:
            continue
        for index in indices:
            if index in middles:
                raise CentroidError(f"{path}: a transistor on {gates[index].gate} sits in a stack of more than two")
            middles[index] = (net, indices, outer)
    units, done = [], set()
    for index, gate in enumerate(gates):
        if index in done:
            continue
        if index in middles:
            net, indices, outer = middles[index]
            done.update(indices)
            units.append(Unit([gates[i] for i in indices], gate.kind, gate.gate, outer))
        else:
            units.append(Unit([gate], gate.kind, gate.gate, gate.ends))
    return units


def _other(ends, net):
    first, second = ends
    return second if first == net else first


def _need(path, cell, ports, *names):
    for name in names:
        if name not in ports:
            raise CentroidError(f"{path}: {cell} carries no port label {name}")


def _dummies(units, kind):
    return [unit for unit in units if unit.kind == kind and unit.gate == "VSS" and "VSS" in unit.ends]


def _mirror_groups(path, cell, units, ports):
    """MI, the diode on IIN, and MO from IOUT, both from VSS."""
    _need(path, cell, ports, "IIN", "IOUT", "VSS")
    groups = {"MI": [], "MO": []}
    for unit in units:
        if unit.kind == "nmos" and unit.gate == "IIN" and "VSS" in unit.ends:
            other = unit.other("VSS")
            if other in ("IIN", "IOUT"):
                groups["MI" if other == "IIN" else "MO"].append(unit)
    sources = {name: "VSS" for name in groups}
    return groups, sources, [], [], _dummies(units, "nmos")


def _weight_groups(path, cell, units, ports):
    """MA and MB, the diodes that share SI; the slices, whose gates sit on MA's or MB's gate net and which share a
    source node other than SI; the tails from SI or a slice's source node to VSS. MA's side is the one whose slices
    reach OUTP through one transistor."""
    _need(path, cell, ports, "VSS", "OUTP")
    nmos = [unit for unit in units if unit.kind == "nmos"]
    inputs = {}
    for unit in nmos:
        if unit.gate in unit.ends and "VSS" not in unit.ends:
            inputs.setdefault(unit.gate, []).append(unit)
    if len(inputs) != 2:
        raise CentroidError(f"{path}: {len(inputs)} nets of {cell} carry diode-connected units off VSS, not two "
                            f"(MA and MB)")
    commons = {unit.other(gate) for gate, group in inputs.items() for unit in group}
    if len(commons) != 1:
        raise CentroidError(f"{path}: MA and MB of {cell} share no common node")
    common = commons.pop()

    # slices by their common source node
    sides = {gate: [unit for unit in nmos if unit.gate == gate and gate not in unit.ends] for gate in inputs}
    first, second = ({end for unit in side for end in unit.ends} for side in sides.values())
    sources = (first & second) - {common}
    slices = {gate: {} for gate in inputs}
    for gate, side in sides.items():
        for unit in side:
            source = [end for end in unit.ends if end in sources]
            if len(source) != 1:
                raise CentroidError(f"{path}: a unit of {cell} gated by {gate} shares no source node with the "
                                    f"other side")
            slices[gate].setdefault(source[0], []).append(unit)

    # the side whose drains reach OUTP
    def reaches(gate):
        drains = {unit.other(source) for source, group in slices[gate].items() for unit in group}
        return any("OUTP" in unit.ends and set(unit.ends) & drains for unit in units)
    positive = [gate for gate in inputs if reaches(gate)]
    if len(positive) != 1:
        raise CentroidError(f"{path}: the slices of {len(positive)} sides of {cell} reach OUTP, not one")
    gate_p = positive[0]
    gate_n = next(gate for gate in inputs if gate != gate_p)

    # slices by count, and slices of equal count by the place of their leftmost gate
    def count(source):
        return len(slices[gate_p].get(source, []))

    def order(source):
        places = [(device.x, device.y) for unit in slices[gate_p].get(source, []) for device in unit.devices]
        return count(source), min(places, default=(0.0, 0.0))
    groups = {"MA": inputs[gate_p], "MB": inputs[gate_n], "MT1": []}
    named = {"MA": common, "MB": common, "MT1": "VSS"}
    partners = [("MA", "MB")]
    tails = {common: "MT1"}
    ordered = sorted(sources, key=order)
    counts = Counter(count(source) for source in ordered)
    taken = Counter()
    triples = []
    for index, source in enumerate(ordered):
        # the GDS names no slice, so slices that share a unit count are named by place, not by a netlist number
        if counts[count(source)] == 1:
            triple = (f"MC{index}", f"MD{index}", f"MT2_{index}")
        else:
            place = _place(taken[count(source)], counts[count(source)])
            taken[count(source)] += 1
            triple = (f"MC {place}", f"MD {place}", f"MT2 {place}")
        for name, gate in zip(triple, (gate_p, gate_n)):
            groups[name] = slices[gate].get(source, [])
            named[name] = source
        groups[triple[2]] = []
        named[triple[2]] = "VSS"
        tails[source] = triple[2]
        partners.append(triple[:2])
        triples.append(triple)
    for unit in nmos:
        if "VSS" in unit.ends and unit.other("VSS") in tails and unit.gate != "VSS":
            groups[tails[unit.other("VSS")]].append(unit)
    return groups, named, partners, triples, _dummies(units, "nmos")


def _place(rank, count):
    """The place of a slice among count slices of one unit count, from the left."""
    return ("left", "right")[rank] if count == 2 else f"{rank + 1} from the left"


# how the groups of each matched cell are found; the build draws every one on every kit
CELLS = {"bw_mirror": _mirror_groups, "bw_wcell": _weight_groups, "bw_weight": _weight_groups}


def _split(path, name, units, source):
    """A group's transistors, or its bottoms (on the source node) and tops where its units are composite."""
    sizes = {len(unit.devices) for unit in units}
    if sizes == {2}:
        bottoms, tops = [], []
        for unit in units:
            first, second = unit.devices
            bottom = first if source in first.ends else second
            bottoms.append(bottom)
            tops.append(second if bottom is first else first)
        return {f"{name} bottom": bottoms, f"{name} top": tops}
    if len(sizes) > 1:
        raise CentroidError(f"{path}: {name} mixes composite and single units")
    return {name: [unit.devices[0] for unit in units]}


def _pitch(path, cell, reference, array, dbu):
    """The finger pitch of the row that holds the reference group's lowest gate: the commonest spacing of its gate
    centres, the smaller of two equally common ones, so that a few moved gates do not change it."""
    first = min(reference, key=lambda gate: (gate.y, gate.x))
    row = sorted(round(gate.x / dbu) for gate in array if gate.box[1] <= first.y <= gate.box[3])
    spacings = Counter(second - first for first, second in zip(row, row[1:]))
    if not spacings:
        raise CentroidError(f"{path}: the row of the first matched gate of {cell} holds no other gate, so it has no "
                            f"pitch")
    most = max(spacings.values())
    return min(spacing for spacing, count in spacings.items() if count == most) * dbu


def judge(kit, path, expected=None, remedy=None):
    """The centroid of every matched group of the cell in the GDS against the centre of its array, and the unit
    counts of partner groups and, where given, of the description."""
    cell, gates, ports = _extract(kit, path, remedy)
    if cell not in CELLS:
        raise CentroidError(f"{path}: the top cell {cell} has no matched groups known to the check")
    units = _units(path, gates, ports)
    groups, sources, partners, triples, dummies = CELLS[cell](path, cell, units, ports)
    problems = []
    for name, members in groups.items():
        if not members:
            problems.append(f"{name} has no unit")
    for first, second in partners:
        if len(groups[first]) != len(groups[second]):
            problems.append(f"{first} has {len(groups[first])} units and its partner {second} {len(groups[second])}")
    if expected is not None:
        problems += _against(expected, groups, triples)
    split = {}
    for name, members in groups.items():
        if members:
            split.update(_split(path, name, members, sources[name]))
    if not split:
        raise CentroidError(f"{path}: no matched group of {cell} was found")

    array = [gate for members in split.values() for gate in members]
    array += [device for unit in dummies for device in unit.devices]
    x0 = (min(gate.box[0] for gate in array) + max(gate.box[2] for gate in array)) / 2
    y0 = (min(gate.box[1] for gate in array) + max(gate.box[3] for gate in array)) / 2
    pitch = _pitch(path, cell, next(iter(split.values())), array, kit.dbu)
    limit = LIMIT * pitch
    found = []
    for name, members in split.items():
        area = sum(gate.area for gate in members)
        x = sum(gate.area * gate.x for gate in members) / area
        y = sum(gate.area * gate.y for gate in members) / area
        found.append(Group(name, len(members), area, x, y))
        for axis, distance in (("x", x - x0), ("y", y - y0)):
            if abs(distance) > limit:
                problems.append(f"{name} is off the common centre by {abs(distance):.4f} um in {axis}, over the "
                                f"limit of {limit:.4f} um")
    return Verdict(cell, (x0, y0), pitch, limit, found, problems)


def _against(expected, groups, triples):
    """The unit counts that differ from the description. Slices are compared as a set of (MC, MD, MT2) counts,
    since the check can't tell which netlist slice a slice of a shared count is."""
    problems = []
    sliced = {name for triple in triples for name in triple}
    plain = {name: count for name, count in expected.items() if not SLICE.fullmatch(name)}
    for name in sorted(set(plain) | (set(groups) - sliced)):
        found, wanted = len(groups.get(name, [])), plain.get(name, 0)
        if found != wanted:
            problems.append(f"{name} has {found} units where the description has {wanted}")
    described = {}
    for name, count in expected.items():
        match = SLICE.fullmatch(name)
        if match:
            described.setdefault(int(match[2]), {})[match[1]] = count
    wanted = sorted(tuple(counts.get(prefix, 0) for prefix in ("MC", "MD", "MT2_")) for counts in described.values())
    found = sorted(tuple(len(groups[name]) for name in triple) for triple in triples)
    if found != wanted:
        problems.append(f"the slices hold {_listed(found)} units of MC, MD and MT2 where the description has "
                        f"{_listed(wanted)}")
    return problems


def _listed(counts):
    return ", ".join("/".join(str(count) for count in triple) for triple in counts) or "none"


def expected(block):
    """Units of every matched group of a description, named as the check names them; a composite unit counts
    once, by its bottom device."""
    return dict(Counter(re.sub(r"_?\d+B?$", "", device.name) for device in block.devices
                        if device.group and not device.dummy and not device.group.endswith("_TOP")))

