import json
import math
from pathlib import Path

import numpy as np

from . import files, kit as kits, spice, weight

DROP_CURRENT = 3.75e-6
# well below any pole, since the gate is driven by an ideal source
CAPACITANCE_FREQUENCY = 1e6
DEVICES = ("nmos", "pmos")
# the capacitor on each input line of the ac bench
LINE_CAPACITANCE = 100e-15


class GateError(Exception):
    pass


def _corner(kit, corner_name):
    try:
        return kit.corner(corner_name)
    except kits.KitError as error:
        raise GateError(str(error)) from None


def _size(kit, width, length):
    return f"w={width:g}{kit.size_unit} l={length:g}{kit.size_unit}"


def _sizes(entries, count, what):
    sizes = []
    for entry in entries:
        if not (isinstance(entry, (tuple, list)) and len(entry) == count
                and all(files.finite(value) and 0 < value <= 100 for value in entry)):
            raise GateError(f"{what} {entry!r} is not {count} sizes above 0 and up to 100 um")
        sizes.append(tuple(entry))
    if not sizes:
        raise GateError(f"no {what} was given")
    return list(dict.fromkeys(sizes))


def _read(path, columns):
    return spice.read_table(path, columns, GateError)


def _node_voltages(node_voltages, vdd):
    try:
        voltages = np.array([float(value) for value in node_voltages])
    except (TypeError, ValueError):
        raise GateError(f"node voltages {node_voltages!r} are not a list of numbers") from None
    if not len(voltages):
        raise GateError("no node voltage was given")
    if not np.all(np.isfinite(voltages)):
        raise GateError(f"node voltages {node_voltages!r} are not all finite")
    if voltages.min() < 0 or voltages.max() > vdd:
        raise GateError(f"node voltages run from {voltages.min():g} to {voltages.max():g} V, "
                        f"outside the supply of {vdd:g} V")
    if len(voltages) == 1:
        return voltages, 0.01
    steps = np.diff(voltages)
    if steps.min() <= 0 or steps.max() - steps.min() > 1e-6 * steps.mean():
        raise GateError("node voltages must rise in even steps, as they are one dc sweep")
    return voltages, float(steps.mean())


def drop_deck(kit, corner, gates, voltages, step):
    lines = [f"* bodweigh gate drops {kit.name} {corner['name']}",
             spice.lib_line(kit, corner["process"], error=GateError), f".temp {corner['temp']}",
             f"vdd vdd 0 {corner['vdd']:g}", f"vnode node 0 {voltages[0]:.9g}"]
    for index, (width_nmos, width_pmos, length) in enumerate(gates):
        lines += [f"i{index} 0 line{index} {DROP_CURRENT:g}",
                  f"xn{index} line{index} vdd node 0 {kit.model('nmos')} {_size(kit, width_nmos, length)}",
                  f"xp{index} line{index} 0 node vdd {kit.model('pmos')} {_size(kit, width_pmos, length)}"]
    probes = " ".join(f"v(line{index})" for index in range(len(gates)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"dc vnode {voltages[0]:.9g} {voltages[-1]:.9g} {step:.9g}", f"wrdata drops.txt {probes}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def gate_drops(kit, corner_name, gates, node_voltages, folder):
    """Drop V(line) - V(node) of each (w_nmos, w_pmos, l) gate at each node voltage, with DROP_CURRENT into the node."""
    corner = _corner(kit, corner_name)
    gates = _sizes(gates, 3, "gate")
    voltages, step = _node_voltages(node_voltages, corner["vdd"])
    spice.run(kit, folder, "drops.sp", drop_deck(kit, corner, gates, voltages, step), error=GateError)
    rows = _read(Path(folder) / "drops.txt", 1 + len(gates))

    # match the sweep's points to the asked voltages, since ngspice may round off the last step
    picked = []
    for voltage in voltages:
        nearest = int(np.argmin(np.abs(rows[:, 0] - voltage)))
        if abs(rows[nearest, 0] - voltage) > 1e-3 * step:
            raise GateError(f"the sweep holds no point at {voltage:g} V")
        picked.append(nearest)
    rows = rows[picked]
    table = {}
    for index, gate in enumerate(gates):
        drops = rows[:, 1 + index] - rows[:, 0]
        table[gate] = [(float(voltage), float(drop)) for voltage, drop in zip(voltages, drops)]
    return table


def drop_at(table_entry, v_node):
    if not table_entry:
        raise GateError("the drop table entry is empty")
    voltages = np.array([voltage for voltage, _ in table_entry])
    drops = np.array([drop for _, drop in table_entry])
    if not files.finite(v_node) or not voltages[0] - 1e-9 <= v_node <= voltages[-1] + 1e-9:
        raise GateError(f"node voltage {v_node!r} V is outside the swept {voltages[0]:g} to {voltages[-1]:g} V")
    return float(np.interp(v_node, voltages, drops))


def capacitance_deck(kit, corner, device, geometries, current):
    model = kit.model(device)
    lines = [f"* bodweigh gate capacitance {kit.name} {corner['name']} {device}",
             spice.lib_line(kit, corner["process"], error=GateError), f".temp {corner['temp']}",
             f"vdd vdd 0 {corner['vdd']:g}"]
    rail = "0" if device == "nmos" else "vdd"
    for index, (width, length) in enumerate(geometries):
        size = _size(kit, width, length)
        feed = f"ir{index} vdd r{index}" if device == "nmos" else f"ir{index} r{index} 0"

        # a diode-connected twin sets the bias, and its gate voltage drives the gate and drain of the measured device
        lines += [f"{feed} {current:g}", f"xr{index} r{index} r{index} {rail} {rail} {model} {size}",
                  f"eg{index} b{index} 0 r{index} 0 1", f"ed{index} d{index} 0 r{index} 0 1",
                  f"va{index} g{index} b{index} dc 0 ac 1",
                  f"x{index} d{index} g{index} {rail} {rail} {model} {size}"]
    probes = " ".join(f"c{index}" for index in range(len(geometries)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}"]
    lines += [f"let c{index} = -imag(i(va{index})) / (2 * pi * {CAPACITANCE_FREQUENCY:g})"
              for index in range(len(geometries))]
    lines += [f"wrdata capacitance.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


def gate_capacitance(kit, corner_name, device, geometries, current, folder):
    """Small-signal capacitance in F at the gate of each (w, l) device, saturated with its drain at the gate voltage."""
    corner = _corner(kit, corner_name)
    if device not in DEVICES:
        raise GateError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if not files.finite(current) or not 0 < current <= 1e-3:
        raise GateError(f"current {current!r} A is not above 0 and up to 1 mA")
    geometries = _sizes(geometries, 2, "geometry")
    deck = capacitance_deck(kit, corner, device, geometries, current)
    spice.run(kit, folder, "capacitance.sp", deck, error=GateError)
    row = _read(Path(folder) / "capacitance.txt", 1 + len(geometries))[0]
    if np.any(row[1:] <= 0):
        raise GateError(f"the gate capacitance of {device} came out at or below zero in {folder}")
    return {geometry: float(value) for geometry, value in zip(geometries, row[1:])}


def capacitance_fit(table):
    """Returns ((c_area in F/um2, c_width in F/um), rms relative residual) of C = c_area W L + c_width W."""
    geometries = list(table)
    if len({length for _, length in geometries}) < 2:
        raise GateError("the capacitance fit needs geometries of two lengths at least")
    widths = np.array([width for width, _ in geometries], dtype=float)
    lengths = np.array([length for _, length in geometries], dtype=float)
    measured = np.array([table[geometry] for geometry in geometries], dtype=float)
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise GateError("the capacitance table holds values that are not above zero")
    terms = np.column_stack([widths * lengths, widths]) / measured[:, None]
    (area, width), *_ = np.linalg.lstsq(terms, np.ones(len(measured)), rcond=None)
    if area <= 0:
        raise GateError(f"the capacitance fit gives {area:g} F/um2 per gate area, not a value above zero")
    residual = float(np.sqrt(np.mean((terms @ np.array([area, width]) - 1) ** 2)))
    return (float(area), float(width)), residual


def capacitance(fit, w, l):
    area, width = fit
    return area * w * l + width * w


def input_node(kit, build, corner_name, folder):
    """gm of the F^-1 group at I_T1/2 and the simulated gate capacitance of every unit on its node, in S and F, from
    the fit and sizing of a kit's build folder."""
    try:
        fits = json.loads((Path(build) / "fit.json").read_text())
        block = json.loads((Path(build) / "sizing.json").read_text())["blocks"]["wcell"]
        pair, tail = block["pair"], block["tail"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GateError(f"{build} holds no fit and wcell sizing to work the input node from: {error!r}") from None
    common, _, _ = weight.Cell(fits, corner_name, pair, tail).inputs(0.0)
    conductance = weight.Group(fits, corner_name, "nmos", pair, weight.INPUT_UNITS).transconductance(
        weight.TAIL_CURRENT / 2, common)
    parts = [pair["bottom"], pair["top"]] if "bottom" in pair else [pair]
    unit_current = weight.TAIL_CURRENT / weight.INPUT_UNITS
    table = gate_capacitance(kit, corner_name, "nmos", [(part["w"], part["l"]) for part in parts], unit_current,
                             folder)
    units = weight.INPUT_UNITS + sum(weight.SLICES)
    return conductance, units * sum(table.values())


def hand_bandwidth(conductance, gates, wiring=0.0):
    """-3 dB bandwidth in MHz of the input node: gm over the line, the gates on the node and any wiring, all in F."""
    for name, value in (("gm", conductance), ("gate capacitance", gates)):
        if not files.finite(value) or value <= 0:
            raise GateError(f"the {name} of the input node is {value!r}, not a value above zero")
    if not files.finite(wiring) or wiring < 0:
        raise GateError(f"the wiring of the input node is {wiring!r} F, not a value of zero or more")
    return conductance / (2 * math.pi * (LINE_CAPACITANCE + gates + wiring)) / 1e6
