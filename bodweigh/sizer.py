import itertools
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy.optimize import brentq

from . import files, gates, match, spice, weight
from .layout.board import LayoutError

TARGETS = Path(__file__).parent / "targets.toml"
TARGET_NAMES = {
    "gain_sigma_pct": ("gain sigma", "%", "at most"),
    "systematic_error_pct": ("systematic gain error", "%", "at most"),
    "bandwidth_mhz": ("bandwidth", "MHz", "at least"),
    "headroom_v": ("line headroom", "V", "at least"),
}
UNIT_CURRENT = weight.TAIL_CURRENT / weight.INPUT_UNITS
WINDOW_STEP = 0.01
# the window must end this far below the lowest supply, where the dc bench still sweeps it
WINDOW_CEILING = 0.05


class SizerError(Exception):
    pass


def read_targets(kit, path=TARGETS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizerError(f"{path} can't be read: {error}") from None
    targets = data.get("targets")
    search = data.get("search", {}).get(kit.name)
    if not isinstance(targets, dict) or not isinstance(search, dict):
        raise SizerError(f"{path} needs a [targets] table and a [search.{kit.name}] table")
    for key in (*TARGET_NAMES, "line_capacitance_ff", "window_width_v"):
        if not files.finite(targets.get(key)) or targets[key] <= 0:
            raise SizerError(f"{path} [targets] {key} is {targets.get(key)!r}, not a number above 0")
    if search.get("pair") not in ("plain", "composite"):
        raise SizerError(f"{path} [search.{kit.name}] pair is {search.get('pair')!r}, not plain or composite")
    lists = ["pair_widths", "pair_lengths", "tail_widths", "tail_lengths"]
    if search["pair"] == "composite":
        lists += ["top_widths", "top_lengths"]
    for key in lists:
        values = search.get(key)
        if not (isinstance(values, list) and values and all(files.finite(value) and value > 0 for value in values)):
            raise SizerError(f"{path} [search.{kit.name}] {key} is {values!r}, not a list of sizes in um")
        for value in values:
            if abs(value / kit.grid - round(value / kit.grid)) > 1e-6 or value < kit.rule("diff_width"):
                raise SizerError(f"{path} [search.{kit.name}] {key} holds {value:g}, off the grid or under the rules")
        if key.endswith("lengths") and set(values) - set(kit.fit["lengths"]):
            raise SizerError(f"{path} [search.{kit.name}] {key} holds lengths that are not fitted")
    mux = search.get("mux_gates")
    if not (isinstance(mux, list) and mux and all(isinstance(gate, list) and len(gate) == 3
                                                  and all(files.finite(size) and size > 0 for size in gate)
                                                  for gate in mux)):
        raise SizerError(f"{path} [search.{kit.name}] mux_gates is {mux!r}, not a list of [w_n, w_p, l]")
    for index, gate in enumerate(mux, 1):
        for name, value, least in zip(("w_n", "w_p", "l"), gate, ("diff_width", "diff_width", "poly_width")):
            where = f"{path} [search.{kit.name}] mux_gates entry {index}"
            if abs(value / kit.grid - round(value / kit.grid)) > 1e-6:
                raise SizerError(f"{where}: {name} of {value:g} um is off the kit's {kit.grid:g} um grid")
            if value < kit.rule(least) - 1e-9:
                raise SizerError(f"{where}: {name} of {value:g} um is under {kit.rule_name(least)} "
                                 f"({kit.rule(least):g} um)")
    return {key: float(targets[key]) for key in targets}, search


def pair_candidates(search):
    if search["pair"] == "plain":
        return [{"w": w, "l": l} for w, l in itertools.product(search["pair_widths"], search["pair_lengths"])]
    return [{"bottom": {"w": w, "l": l}, "top": {"w": top_w, "l": top_l}}
            for w, l, top_w, top_l in itertools.product(search["pair_widths"], search["pair_lengths"],
                                                        search["top_widths"], search["top_lengths"])
            if top_w >= w and top_l < l]


def tail_candidates(search):
    return [{"w": w, "l": l} for w, l in itertools.product(search["tail_widths"], search["tail_lengths"])]


def parts(unit):
    return (unit["bottom"], unit["top"]) if "bottom" in unit else (unit,)


def least(points):
    """The point of least area; equal areas keep the first."""
    if not points:
        raise SizerError("no candidate points")
    return min(points, key=lambda point: point["area_um2"])


def gain_sigma(matching, fits, pair, tail):
    """Relative sigma of the weight-1 gain in %: the ratio of 8 output tails to 8 input tails at the unit current,
    and half the beta mismatch of the 16 F^-1 units against the 16 F units of weight 1."""
    tail_group = weight.Group(fits, "tt", "nmos", tail, 1)
    tail_gm = tail_group.transconductance(UNIT_CURRENT) / UNIT_CURRENT
    ratio = match.ratio_sigma(matching, "nmos", tail["w"], tail["l"], weight.INPUT_UNITS, weight.WEIGHTS["1"], tail_gm)
    bottom = parts(pair)[0]
    beta = match.current_sigma(matching, "nmos", bottom["w"], bottom["l"], 2 * weight.INPUT_UNITS, 0.0)
    return math.hypot(ratio, beta / 2) * 100


class Corners:
    """The simulated tables of every corner: mux gate drops over the input node voltage, and the gate capacitance of
    every pair geometry at the unit current."""

    def __init__(self, kit, search, pairs, folder, jobs=2):
        self.kit = kit
        self.gates = [tuple(gate) for gate in search["mux_gates"]]
        geometries = sorted({(part["w"], part["l"]) for pair in pairs for part in parts(pair)})
        corners = [corner["name"] for corner in kit.corners]

        def drops(name):
            vdd = kit.corner(name)["vdd"]
            voltages = [round(0.2 + WINDOW_STEP * step, 6) for step in range(int((vdd - 0.25) / WINDOW_STEP))]
            return gates.gate_drops(kit, name, self.gates, voltages, Path(folder) / "drops" / name)

        def capacitances(name):
            return gates.gate_capacitance(kit, name, "nmos", geometries, UNIT_CURRENT, Path(folder) / "gates" / name)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            drop_tables = pool.map(drops, corners)
            capacitance_tables = pool.map(capacitances, corners)
            self.drops = dict(zip(corners, drop_tables))
            self.capacitance = dict(zip(corners, capacitance_tables))

    def drop(self, corner, gate, voltage):
        return gates.drop_at(self.drops[corner][tuple(gate)], voltage)

    def unit_capacitance(self, corner, unit):
        """Gate capacitance of a unit at the unit current; a composite counts both of its devices so biased."""
        return sum(self.capacitance[corner][(part["w"], part["l"])] for part in parts(unit))


def stack_deck(kit, corner, pair, tail):
    """The input stack at +0.5 I_T1: 8 diode tails under the two F^-1 groups of 8 diode units, with body effect."""
    def size(part):
        return f"w={part['w']:g}{kit.size_unit} l={part['l']:g}{kit.size_unit}"

    nmos = kit.model("nmos")
    lines = [f"* input stack of {kit.name} at {corner['name']}",
             spice.lib_line(kit, corner["process"], error=SizerError), f".temp {corner['temp']}",
             f"ip 0 inp {weight.TAIL_CURRENT * 3 / 4:g}", f"in 0 inn {weight.TAIL_CURRENT / 4:g}"]
    for index in range(weight.INPUT_UNITS):
        lines.append(f"xt{index} si si 0 0 {nmos} {size(tail)}")
        for side in ("p", "n"):
            if "bottom" in pair:
                lines += [f"xb{side}{index} m{side}{index} in{side} si 0 {nmos} {size(pair['bottom'])}",
                          f"xu{side}{index} in{side} in{side} m{side}{index} 0 {nmos} {size(pair['top'])}"]
            else:
                lines.append(f"xa{side}{index} in{side} in{side} si 0 {nmos} {size(pair)}")
    lines += [".control", "op", "print v(inp)", ".endc", ".end", ""]
    return "\n".join(lines)


def simulated_line_nodes(kit, pair, tail, folder, jobs=2):
    """INP at +0.5 I_T1 at every corner, from ngspice."""
    def one(corner):
        output = spice.run(kit, Path(folder) / corner["name"], "stack.sp", stack_deck(kit, corner, pair, tail),
                           SizerError)
        found = re.findall(r"(?m)^v\(inp\)\s*=\s*(\S+)", output)
        if len(found) != 1:
            raise SizerError(f"the input stack run in {Path(folder) / corner['name']} printed no single v(inp)")
        try:
            return corner["name"], float(found[0])
        except ValueError:
            raise SizerError(f"the input stack run printed v(inp) = {found[0]}") from None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, kit.corners))


def headroom(cell, vdd, corner, gate, tables):
    """vdd less the line voltage at +0.5 I_T1, the line sitting one mux gate's drop above the input node."""
    node = cell.line_voltage()
    return vdd - node - tables.drop(corner, gate, node), node


def bandwidth(cell, corner, pair, tables, line_capacitance):
    """Pole of an input node: the F^-1 diode's conductance against the line, the F^-1 and every F gate on it."""
    common, _, _ = cell.inputs(0.0)
    conductance = cell.input_pair.transconductance(weight.TAIL_CURRENT / 2, common)
    gates_on_node = weight.INPUT_UNITS + sum(weight.SLICES)
    capacitance = line_capacitance + gates_on_node * tables.unit_capacitance(corner, pair)
    return conductance / (2 * math.pi * capacitance) / 1e6


def window(cells, target, width):
    """Lowest output window [low, low + width] in which weight 1 meets the systematic target at every corner, by the
    model and without the steering switches; the window of the drawn cell comes from its own simulation."""
    lows = []
    for cell in cells:
        _, positive, _ = cell.inputs(0.0)

        def excess(output):
            return cell.gain_error("1", output) - target

        high = positive + 0.3
        if excess(high) > 0:
            return None, {cell.corner: [cell.gain_error("1", high)]}
        low = 0.05
        lows.append(high if excess(low) <= 0 else brentq(excess, low, high, xtol=1e-3))
    start = math.ceil(max(lows) / WINDOW_STEP - 1e-9) * WINDOW_STEP
    edges = (round(start, 6), round(start + width, 6))
    errors = {cell.corner: [cell.gain_error("1", edge) for edge in edges] for cell in cells}
    if edges[1] > min(cell.supply for cell in cells) - WINDOW_CEILING:
        return None, errors
    return edges, errors


def size_cell(kit, fits, matching, targets, search, tables, footprint, folder, jobs=2, bench_window=None):
    """The pair, tail and mux gate of the least drawn area of bw_weight, by its footprint model, that meet every
    target, with its predicted figures. A point that meets them by the model is drawn, and has its input stack
    simulated at every corner, where the simulated headroom must meet the target too. bench_window is the output
    window of the last bench run, where there is one, at whose ends the model must meet the systematic target as
    well."""
    corners = [corner["name"] for corner in kit.corners]
    supplies = {name: kit.corner(name)["vdd"] for name in corners}
    pairs, tails = pair_candidates(search), tail_candidates(search)

    def area(index):
        return footprint.area(pairs[index[0]], tails[index[1]], tables.gates[index[2]])

    best = {name: None for name in TARGET_NAMES}
    known, simulated = {}, {}
    undrawn = 0

    def keep(name, value):
        worse = (lambda old, new: new < old) if TARGET_NAMES[name][2] == "at most" else (lambda old, new: new > old)
        if value is not None and (best[name] is None or worse(best[name], value)):
            best[name] = value

    # the gain sigma is taken first, so that only units that can meet it are drawn for the footprint
    sigmas = {}
    for key in itertools.product(range(len(pairs)), range(len(tails))):
        sigmas[key] = gain_sigma(matching, fits, pairs[key[0]], tails[key[1]])
        keep("gain_sigma_pct", sigmas[key])
    everything = itertools.product(range(len(pairs)), range(len(tails)), range(len(tables.gates)))
    points = sorted((index for index in everything
                     if sigmas[index[:2]] <= targets["gain_sigma_pct"] and math.isfinite(area(index))), key=area)

    for pair_index, tail_index, gate_index in points:
        pair, tail, gate = pairs[pair_index], tails[tail_index], tables.gates[gate_index]
        key = (pair_index, tail_index)
        sigma = sigmas[key]
        if key not in known:
            known[key] = [weight.Cell(fits, name, pair, tail) for name in corners]
        cells = known[key]
        try:
            rooms = {cell.corner: headroom(cell, supplies[cell.corner], cell.corner, gate, tables) for cell in cells}
        except gates.GateError:
            continue
        lowest = min(room for room, _ in rooms.values())
        keep("headroom_v", lowest)
        if lowest < targets["headroom_v"]:
            continue
        speeds = {cell.corner: bandwidth(cell, cell.corner, pair, tables, targets["line_capacitance_ff"] * 1e-15)
                  for cell in cells}
        keep("bandwidth_mhz", min(speeds.values()))
        if min(speeds.values()) < targets["bandwidth_mhz"]:
            continue
        edges, errors = window(cells, targets["systematic_error_pct"], targets["window_width_v"])
        if edges is not None and bench_window:
            for cell in cells:
                errors[cell.corner] += [cell.gain_error("1", edge) for edge in bench_window]
        worst = max(max(values) for values in errors.values())
        keep("systematic_error_pct", worst)
        if edges is None or worst > targets["systematic_error_pct"]:
            continue

        # the model draws each size apart, so a point can still fail where its sizes meet
        try:
            drawn = footprint.drawn(pair, tail, gate)
        except LayoutError:
            undrawn += 1
            continue
        if key not in simulated:
            simulated[key] = simulated_line_nodes(kit, pair, tail, Path(folder) / "stack" / str(len(simulated)), jobs)
        try:
            rooms = {name: (supplies[name] - node - tables.drop(name, gate, node), node)
                     for name, node in simulated[key].items()}
        except gates.GateError:
            continue
        if min(room for room, _ in rooms.values()) < targets["headroom_v"]:
            continue
        return {
            "cell": "bw_wcell",
            "pair": pair,
            "tail": tail,
            "mux_gate": {"w_n": gate[0], "w_p": gate[1], "l": gate[2]},
            "model_window": list(edges),
            "predicted": {
                "area_um2": round(footprint.area(pair, tail, gate), 3),
                "drawn_area_um2": round(drawn, 3),
                "gain_sigma_pct": round(sigma, 4),
                "corners": {name: {"systematic_error_pct": [round(value, 4) for value in errors[name]],
                                   "headroom_v": round(rooms[name][0], 4),
                                   "line_node_v": round(rooms[name][1], 4),
                                   "model_line_node_v": round(known[key][corners.index(name)].line_voltage(), 4),
                                   "bandwidth_mhz": round(speeds[name], 3)} for name in corners},
            },
        }
    missed = []
    for name, (label, unit, sense) in TARGET_NAMES.items():
        value = best[name]
        reached = value is not None and (value <= targets[name] if sense == "at most" else value >= targets[name])
        if not reached:
            shown = "none" if value is None else f"{value:.3g} {unit}"
            missed.append(f"{label} {sense} {targets[name]:g} {unit} (best {shown})")
    if undrawn:
        missed.append(f"points that meet the model's targets can't be drawn ({undrawn})")
    raise SizerError("no candidate meets every target: " + "; ".join(missed or ["the targets together"]))
