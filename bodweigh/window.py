import hashlib
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import files, spice, weightbench

TARGET = 1.5
WIDTH = 0.2
STEP = weightbench.OUTPUT_STEP
WEIGHT_RUNS = ("w0.25", "w0.5", "w1", "w2")
# weight 1 on select codes 0 to 3
SELECT_RUNS = ("w1", "s1", "s2", "s3")
FIGURES = ("weight_error_pct", "select_error_pct", "nonlinearity_pct", "supply_ua", "line_headroom_v", "line_zero_v")
ENDS = ("low", "high")


class WindowError(Exception):
    pass


def _grid(low, width, step):
    count = round(width / step)
    if count < 1 or abs(count * step - width) > 1e-9:
        raise WindowError(f"a window of {width:g} V is not a whole number of {step:g} V steps")
    return [round(low + index * step, 4) for index in range(count + 1)]


def _tables(errors, corners):
    if not corners:
        raise WindowError("no corners were given to pick a window for")
    if not isinstance(errors, dict):
        raise WindowError(f"the gain errors are a {type(errors).__name__}, not a table of corners")
    tables = {}
    for name in corners:
        if name not in errors:
            raise WindowError(f"corner {name} has no gain errors")
        table = errors[name]
        if not isinstance(table, dict) or not table:
            raise WindowError(f"corner {name} holds no table of gain errors")
        tables[name] = {}
        for voltage, value in table.items():
            try:
                key = round(float(voltage), 4)
            except (TypeError, ValueError, OverflowError):
                key = math.nan
            if not math.isfinite(key):
                raise WindowError(f"corner {name} has a gain error at {voltage!r}, which is not an output voltage")
            if not files.finite(value) or value < 0:
                raise WindowError(f"corner {name} has a gain error of {value!r} at {key:g} V")
            tables[name][key] = float(value)
    return tables


def _worst(tables, low, width, step):
    worst = (-math.inf, "", low)
    for voltage in _grid(low, width, step):
        for name, table in tables.items():
            value = table.get(voltage, math.inf)
            if value > worst[0]:
                worst = (value, name, voltage)
    return worst


def worst(errors, corners, low, width=WIDTH, step=STEP):
    """(gain error, corner, voltage) of the worst grid point of the window from low; a point not swept counts as
    infinite."""
    return _worst(_tables(errors, corners), round(low, 4), width, step)


def _clipped(tables, low, width, step, target):
    """The corner whose sweep ends inside a window that meets the target wherever it was swept, or None."""
    points = _grid(low, width, step)
    if any(table.get(voltage, 0.0) > target for table in tables.values() for voltage in points):
        return None
    return next((name for name, table in tables.items() if any(voltage not in table for voltage in points)), None)


def _reach(tables, low, step, target):
    """The highest grid point from low up to which every corner meets the target, or None where low fails."""
    high = None
    voltage = low
    while all(table.get(voltage, math.inf) <= target for table in tables.values()):
        high = voltage
        voltage = round(voltage + step, 4)
    return high


def pick(errors, corners, target=TARGET, width=WIDTH, step=STEP):
    """The widest window, of width or more, in which every corner meets the target at every grid point; of two
    alike, the lower."""
    tables = _tables(errors, corners)
    widest = None
    for low in sorted(set().union(*tables.values())):
        high = _reach(tables, low, step, target)
        if high is None or high - low < width - 1e-9:
            continue
        if widest is None or high - low > widest[1] - widest[0] + 1e-9:
            widest = (low, high)
    if widest is not None:
        return widest

    best = clipped = None
    for low in sorted(set().union(*tables.values())):
        found = _worst(tables, low, width, step)
        if best is None or found[0] < best[1][0]:
            best = (low, found)
        if clipped is None:
            corner = _clipped(tables, low, width, step, target)
            clipped = (low, corner) if corner else None

    # name the best window that was swept at every corner, and the first one that only the sweep's end stopped
    problem = f"no {width:g} V output window meets {target:g} % at every corner"
    if best is not None and not math.isinf(best[1][0]):
        low, (value, corner, voltage) = best
        problem += (f", and the best of them, {low:.3f} to {low + width:.3f} V, reaches {value:.2f} % "
                    f"at {corner} {voltage:.3f} V")
    if clipped:
        low, corner = clipped
        problem += (f", while the window from {low:.3f} V meets it where it was swept but runs past the sweep of "
                    f"{corner}, which ends at {max(tables[corner]):.3f} V")
    elif best is None or math.isinf(best[1][0]):
        problem += ", as none of them lies inside the swept output voltages of every corner"
    raise WindowError(problem)


def corner_errors(tables):
    """{output voltage: worst gain error in % over every run} of one corner's bench."""
    try:
        return {voltage: max(weightbench.at(tables[run], voltage)["gain_error_pct"] for run in weightbench.RUNS)
                for voltage in sorted(tables["w1"])}
    except KeyError as error:
        raise WindowError(f"the bench holds no run {error}") from None
    except weightbench.BenchError as error:
        raise WindowError(str(error)) from None


def _end(tables, voltage, vdd):
    try:
        figures = {run: weightbench.at(tables[run], voltage) for run in weightbench.RUNS}
    except weightbench.BenchError as error:
        raise WindowError(str(error)) from None
    return {"weight_error_pct": max(figures[run]["gain_error_pct"] for run in WEIGHT_RUNS),
            "select_error_pct": max(figures[run]["gain_error_pct"] for run in SELECT_RUNS),
            "nonlinearity_pct": figures["w1"]["nonlinearity_pct"],
            "supply_ua": figures["w2"]["supply_ua"],
            "line_headroom_v": vdd - max(entry["line_v"] for entry in figures.values()),
            "line_zero_v": figures["w1"]["line_zero_v"]}


def summarize(kit, tables, target=TARGET, width=WIDTH):
    """The data of window.json from {corner: weightbench tables} of every corner of the kit."""
    names = [corner["name"] for corner in kit.corners]
    errors = {name: corner_errors(tables[name]) for name in names if name in tables}
    low, high = pick(errors, names, target, width)
    corners = {}
    for corner in kit.corners:
        name = corner["name"]
        entry = {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                 "worst_error_pct": {f"{voltage:g}": value for voltage, value in errors[name].items()}}
        for end, voltage in zip(ENDS, (low, high)):
            entry[end] = _end(tables[name], voltage, corner["vdd"])
        corners[name] = entry
    return {"kit": kit.name, "target_pct": target, "width_v": width, "window": [low, high], "corners": corners}


def _bench(kit, corner, build, folder):
    try:
        return weightbench.run(kit, corner, build, folder)
    except weightbench.BenchError as error:
        raise WindowError(f"{kit.name} {corner['name']}: {error}") from None


def netlist_digest(kit, build):
    """The digest of the bench's netlists in build, each of which must be what sizing.json gives now."""
    from . import cells, netlist, sizing

    build = Path(build)
    try:
        sizes = sizing.read_all(build, kit)
    except sizing.SizingError as error:
        raise WindowError(str(error)) from None
    blocks = [entry.describe(sizes["blocks"]) for entry in cells.BLOCKS.values()]
    blocks = {block.cell: block for block in blocks if block is not None}
    texts = []
    for cell in weightbench.CELLS:
        path = build / "spice" / f"{cell}.spice"
        if not path.is_file():
            raise WindowError(f"{path} is missing: run bodweigh build {kit.name}")
        text = path.read_text()
        if text != netlist.subcircuit(kit, blocks[cell]):
            raise WindowError(f"{path} was not built from {build / 'sizing.json'}: run bodweigh build {kit.name}")
        texts.append(text)
    return hashlib.sha256("".join(texts).encode()).hexdigest()


def measure(kit, build, folder, jobs=2):
    """Runs the dc bench at every corner of the kit, each in folder/CORNER, and returns the data of window.json with
    the digest of the netlists it simulated."""
    build, folder = Path(build), Path(folder)
    digest = netlist_digest(kit, build)
    spice.model_library(kit, WindowError)
    spice.start()

    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {corner["name"]: pool.submit(_bench, kit, corner, build, folder / corner["name"])
                   for corner in kit.corners}
        tables = {name: future.result() for name, future in futures.items()}
    finally:
        # runs in flight end before the step's folder is dropped, so none writes into it afterwards
        pool.shutdown(wait=True, cancel_futures=True)
    return dict(summarize(kit, tables), netlists=digest)


def data_problem(data, kit_name, names, supplies=None):
    """The first thing in a window.json's data that is missing, garbled or not of the kit and its corners (with
    {corner: vdd} where given), or an empty string."""
    if not isinstance(data, dict):
        return f"holds a {type(data).__name__}, not an object"
    for key in ("kit", "target_pct", "width_v", "window", "corners"):
        if key not in data:
            return f"has no {key}"
    if data["kit"] != kit_name:
        return f"was measured for kit {data['kit']!r}, not {kit_name!r}"
    target, width, window = data["target_pct"], data["width_v"], data["window"]
    if not files.finite(target) or target <= 0:
        return f"target_pct is {target!r}, not a number above 0"
    if not files.finite(width) or width < WIDTH - 1e-9:
        return f"width_v is {width!r}, not a number of {WIDTH:g} V or more"
    if not (isinstance(window, list) and len(window) == 2 and all(files.finite(value) for value in window)):
        return f"window is {window!r}, not a pair of finite numbers"
    low, high = window
    if high - low < WIDTH - 1e-9:
        return f"window {low:g} to {high:g} V does not rise by {WIDTH:g} V or more"

    corners = data["corners"]
    if not isinstance(corners, dict):
        return "has no table of corners"
    for name in names:
        entry = corners.get(name)
        if not isinstance(entry, dict):
            return f"has no corner {name}"
        for key in ("vdd", "temp"):
            if not files.finite(entry.get(key)):
                return f"corner {name} {key} is {entry.get(key)!r}, not a finite number"
        if not isinstance(entry.get("process"), str):
            return f"corner {name} names no process"
        for end in ENDS:
            figures = entry.get(end)
            if not isinstance(figures, dict):
                return f"corner {name} has no figures at the {end} end"
            for key in FIGURES:
                if not files.finite(figures.get(key)):
                    return f"corner {name} {key} at the {end} end is {figures.get(key)!r}, not a finite number"
        if supplies is not None and abs(entry["vdd"] - supplies[name]) > 1e-9:
            return f"corner {name} was run at {entry['vdd']:g} V, not at the kit's {supplies[name]:g} V"

    # the window lies inside the rails of every corner
    lowest = min(corners[name]["vdd"] for name in names)
    if low <= 0 or high >= lowest:
        return f"window {low:g} to {high:g} V does not lie between 0 V and the lowest supply of {lowest:g} V"

    # the stored window must be the one its own gain errors give
    try:
        picked = pick({name: corners[name].get("worst_error_pct") for name in names}, names, target, width)
    except WindowError as error:
        return f"fails its own check, since {error}"
    if abs(picked[0] - low) > 1e-6 or abs(picked[1] - high) > 1e-6:
        return f"holds window {low:g} to {high:g} V, but its gain errors give {picked[0]:g} to {picked[1]:g} V"
    return ""


def write(data, build):
    """Writes build/window.json whole, after the same checks as read."""
    corners = data.get("corners") if isinstance(data, dict) else None
    problem = data_problem(data, data.get("kit"), list(corners)) if isinstance(corners, dict) else "has no corners"
    if problem:
        raise WindowError(f"the window data {problem}")
    return files.write_text(Path(build) / "window.json", json.dumps(data, indent=1) + "\n")


def read(build, kit, current=False):
    """build/window.json, checked against the kit: its name, a window of 0.2 V or more inside the rails, every corner
    at its supply; where current, also measured on the netlists that sizing.json gives now."""
    path = Path(build) / "window.json"
    data = files.read_json(path, WindowError, f"run bodweigh window {kit.name}")
    supplies = {corner["name"]: corner["vdd"] for corner in kit.corners}
    problem = data_problem(data, kit.name, list(supplies), supplies)
    if problem:
        raise WindowError(f"{path} {problem}")
    if current and data.get("netlists") != netlist_digest(kit, build):
        raise WindowError(f"{path} was measured on other netlists than {Path(build) / 'sizing.json'} gives now: "
                          f"run bodweigh window {kit.name}")
    return data


def write_params(data, build):
    """build/window.spice: the window as .param lines (vwin_low, vwin_high, vwin_mid) for the benches to include."""
    low, high = data["window"]
    lines = [f"* output window of bw_wcell on {data['kit']}, written by bodweigh window",
             f".param vwin_low={low:g} vwin_high={high:g} vwin_mid={round((low + high) / 2, 6):g}", ""]
    return files.write_text(Path(build) / "window.spice", "\n".join(lines))
