import argparse
import hashlib
import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack
from pathlib import Path

import numpy as np

from . import files, spice, weight, weightbench, window
from . import kit as kits

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ("bw_weight", "bw_wcell", "bw_mux4")

# bench: deck, the extracted cells it includes, and whether it takes the kit's line driver
BENCH_DECKS = {"dc": ("crossing_dc.sp", ("bw_weight",), True),
               "ideal": ("weight_dc.sp", ("bw_weight",), False),
               "ac": ("weight_ac.sp", ("bw_weight",), False),
               "tran": ("weight_tran.sp", ("bw_weight",), False),
               "mux": ("mux.sp", ("bw_wcell", "bw_mux4"), False)}
PRINTED = {"ac": ("bandwidth_w1_mhz",), "tran": ("settle_up_ns", "settle_down_ns"),
           "mux": ("off_leakage_na", "on_resistance_kohm")}
WEIGHT_RUNS = ("w0.25", "w0.5", "w1", "w2")
# weight 1 on select codes 0 to 3
SELECT_RUNS = ("w1", "s1", "s2", "s3")
ENDS = ("low", "high")
DRIVER_COLUMNS = 4

# passive corners of each kit, less capacitance first
PASSIVE = {"sky130": ("low", "high"), "sg13g2": ("bcs", "wcs")}
# the kit's own spread of metal capacitance: file beside the model library, section, parameter
WIRING = {"sky130": ("rescap/res_{res}__cap_{cap}__lin.spice", None,
                     "sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield__cor"),
          "sg13g2": ("cornerCAP.lib", "cap_{cap}", "cap_cpara")}

# figure: the row's figure, the design target in targets.toml, and the unit
FIGURES = {"gain_error_pct": ("dc.gain_error_pct", "systematic_error_pct", "%"),
           "nonlinearity_pct": ("dc.nonlinearity_w1_pct", None, "%"),
           "supply_ua": ("dc.supply_w2_ua", None, "uA"),
           "line_headroom_v": ("dc.line_headroom_v", "headroom_v", "V"),
           "bandwidth_w1_mhz": ("ac.bandwidth_w1_mhz", "bandwidth_mhz", "MHz"),
           "settle_up_ns": (None, None, "ns"),
           "settle_down_ns": (None, None, "ns"),
           "off_leakage_na": ("mux.off_leakage_na", None, "nA"),
           "on_resistance_kohm": ("mux.on_resistance_kohm", None, "kOhm")}
# the hand figure: line headroom at slow-cold from the fitted V_GS of the stack, within this fraction of the bench
HAND_CROSSING = "ss_cold_low"
HAND_TOLERANCE = 0.25
HAND_CURRENT = 0.75 * weight.TAIL_CURRENT


class CrossingError(Exception):
    pass


def _number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def printed(text, name, where):
    """The one value that ngspice printed as 'name = number' in the run at where."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise CrossingError(f"the run in {where} printed {len(found)} values of {name}, not one")
    value = _number(found[0])
    if value is None:
        raise CrossingError(f"the run in {where} printed {name} = {found[0]}, which is not a finite number")
    return value


def judge(value, limit):
    """True where value meets a limit of {'max': x} or {'min': x}."""
    if not files.finite(value):
        raise CrossingError(f"{value!r} is not a figure that can be judged")
    if "max" in limit:
        return value <= limit["max"]
    if "min" in limit:
        return value >= limit["min"]
    raise CrossingError(f"the limit {limit!r} has neither max nor min")


def worst(values, floor=False):
    """(value, key) of the greatest of {key: value}, or of the least where floor."""
    if not values:
        raise CrossingError("there is no figure to pick the worst of")
    pick = min if floor else max
    key = pick(values, key=lambda name: values[name])
    return values[key], key


# rows and crossings

def rows(kit_name, root=ROOT):
    """{figure key: row} from the weight configuration of the kit and its locked limits."""
    found = {}
    for path in (root / "signoff" / f"weight_{kit_name}.limits.toml", root / "signoff" / f"weight_{kit_name}.toml"):
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise CrossingError(f"{path} is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{path} can't be read: {error}") from None
        for spec in data.get("spec", []):
            if "figure" in spec:
                limit = {key: spec[key] for key in ("max", "min") if key in spec}
                found[spec["figure"]] = dict(limit, name=spec["name"], stretch=bool(spec.get("stretch")))
    return found


def locked_corners(kit_name, root=ROOT):
    path = root / "signoff" / f"weight_{kit_name}.limits.toml"
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except FileNotFoundError:
        raise CrossingError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path} can't be read: {error}") from None
    if not corners:
        raise CrossingError(f"{path} names no corners")
    return corners


def targets(root=ROOT):
    path = root / "bodweigh" / "targets.toml"
    try:
        return tomllib.loads(path.read_text())["targets"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError):
        raise CrossingError(f"{path} holds no [targets] table") from None


def crossings(kit, locked):
    """The temperature crossings of the kit table, then every locked corner with its passive corner turned the
    other way; a corner at the typical passive corner is turned both ways."""
    if kit.name not in PASSIVE:
        raise CrossingError(f"kit {kit.name} has no passive corners known to the crossing benches")
    less, more = PASSIVE[kit.name]
    other = {less: more, more: less}
    found = [{"name": corner["name"], "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
              "res": "typ", "cap": "typ", "from": corner["name"]}
             for corner in kit.corners if corner.get("crossing")]
    for corner in locked:
        res, cap = corner.get("res"), corner.get("cap")
        if res is None and cap is None:
            turned = [(less, less), (more, more)]
        elif res in other and cap in other:
            turned = [(other[res], other[cap])]
        else:
            raise CrossingError(f"corner {corner['name']} has res {res!r} and cap {cap!r}, which kit {kit.name} "
                                f"does not turn")
        for res, cap in turned:
            suffix = f"rc_{res}" if res == cap else f"res_{res}_cap_{cap}"
            found.append({"name": f"{corner['name']}_{suffix}", "process": corner["process"], "vdd": corner["vdd"],
                          "temp": corner["temp"], "res": res, "cap": cap, "from": corner["name"]})
    return found


# models and wiring at a passive corner

def _section(path, name):
    """The cards of a section of a model library, with whole paths, and the sections that it calls written out."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CrossingError(f"the model library {path} is missing") from None
    found = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text)
    if found is None:
        raise CrossingError(f"{path} has no section {name}")
    for line in found.group(1).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(kit, crossing):
    """The lines that load the kit's models at the crossing's process and passive corner, as signoff loads them."""
    library = spice.model_library(kit, CrossingError)
    section = kit.models["section"].format(process=crossing["process"])
    res, cap = crossing["res"], crossing["cap"]
    if res == "typ" and cap == "typ":
        return [f".lib {library} {section}"]
    if kit.name == "sky130":
        # the kit pairs its passive corners with typical devices only, so they are swapped into the section
        text = "\n".join(_section(library, section))
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise CrossingError(f"section {section} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        return text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}").split("\n")
    if kit.name == "sg13g2":
        return [f".lib {library} {section}", f".lib {library.parent / 'cornerRES.lib'} res_{res}",
                f".lib {library.parent / 'cornerCAP.lib'} cap_{cap}"]
    raise CrossingError(f"kit {kit.name} has no passive corners known to the crossing benches")


def wiring_factor(kit, res, cap):
    """(factor, source) by which the wiring capacitance is scaled at a passive corner, from the kit's own files."""
    if res == "typ" and cap == "typ":
        return 1.0, "typical"
    if kit.name not in WIRING:
        raise CrossingError(f"kit {kit.name} gives no spread of wiring capacitance known to the crossing benches")
    pattern, section, name = WIRING[kit.name]
    path = spice.model_library(kit, CrossingError).parent / pattern.format(res=res, cap=cap)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CrossingError(f"{path} is missing, so the wiring can't be set to cap {cap}") from None
    if section:
        found = re.search(rf"(?ims)^\.lib {re.escape(section.format(cap=cap))}[ \t]*$(.*?)^\.endl", text)
        if found is None:
            raise CrossingError(f"{path} has no section {section.format(cap=cap)}")
        text = found.group(1)
    values = re.findall(rf"(?mi)^\s*(?:\.param|\+)?\s*{re.escape(name)}\s*=\s*([^\s;]+)", text)
    if len(values) != 1 or _number(values[0]) is None or _number(values[0]) <= 0:
        raise CrossingError(f"{path} gives {name} {len(values)} times or not as a number above zero")
    where = path.relative_to(spice.model_library(kit, CrossingError).parent)
    return _number(values[0]), f"{name} in {where}" + (f" section {section.format(cap=cap)}" if section else "")


def scaled(text, factor):
    """An extracted netlist with every capacitor's value times factor."""
    lines, count = [], 0
    for line in text.split("\n"):
        if line[:1] in ("C", "c"):
            words = line.split()
            value = _number(words[3]) if len(words) == 4 else None
            if value is None:
                raise CrossingError(f"the capacitor line {line!r} is not 'name node node value'")
            line = f"{words[0]} {words[1]} {words[2]} {value * factor:.6g}"
            count += 1
        lines.append(line)
    if not count:
        raise CrossingError("the extracted netlist holds no wiring capacitance to scale")
    return "\n".join(lines)


# decks and runs

def deck(kit, crossing, bench, netlists, window_params, driver=None, ends=None, base=None):
    """A bench deck with the crossing's models, temperature and supply, the netlists and the output window; the
    signoff dc bench has its output sweeps narrowed to the window's ends. Where base is given, the netlists are
    named from it, the folder that the deck runs in."""
    try:
        text = (BENCHES / bench).read_text()
    except FileNotFoundError:
        raise CrossingError(f"the bench {BENCHES / bench} is missing") from None
    if BENCHES / bench == weightbench.DECK:
        if ends is None:
            raise CrossingError(f"{bench} runs at the crossings only at the window's ends, and none were given")
        low, high = ends
        text = weightbench.narrowed(text, f"vo {low:.6g} {high + (high - low) / 2:.6g} {high - low:.6g}",
                                    CrossingError)
    lines = text.split("\n")
    supplies = [index for index, line in enumerate(lines) if line.startswith(".param vdd")]
    if len(supplies) != 1:
        raise CrossingError(f"{bench} must hold one .param vdd line")
    lines[supplies[0]] = f".param vdd={crossing['vdd']}"
    named = [os.path.relpath(Path(path).resolve(), Path(base).resolve()) if base else Path(path).resolve()
             for path in netlists]
    includes = [*named, Path(window_params).resolve()] + ([Path(driver).resolve()] if driver else [])
    body = [lines[0], *model_lines(kit, crossing), f".temp {crossing['temp']}"]
    body += [f".include {path}" for path in includes]
    return "\n".join(body + lines[1:])


def driver_deck(kit):
    path = BENCHES / f"crossing_driver_{kit.name}.sp"
    if not path.is_file():
        raise CrossingError(f"there is no line driver for kit {kit.name} ({path} is missing)")
    return path


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except FileNotFoundError:
        raise CrossingError(f"{path} is missing") from None


# readers

def read_driver(folder, run):
    """{output voltage: line current gain of the driver pair} of one run of the PMOS bench."""
    gains = {}
    for voltage, block in weightbench.read_sweep(Path(folder) / f"driver_{run}.txt", DRIVER_COLUMNS,
                                                 CrossingError).items():
        signal = weightbench.SWEEP_GAIN * block[:, 0]
        gains[voltage] = float(np.polyfit(signal, block[:, 2] - block[:, 3], 1)[0])
    return gains


def _at(table, voltage, where):
    for key, value in table.items():
        if abs(key - voltage) < 1e-6:
            return value
    raise CrossingError(f"the run in {where} swept no output voltage of {voltage:g} V")


def dc_figures(folder, vdd, ends, driver=False):
    """The dc figures of one run of a crossing dc bench at both ends of the window: gain error by run and end, the
    worst nonlinearity at weight 1, supply current at weight 2, the least line headroom."""
    try:
        tables = weightbench.read_all(folder)
    except weightbench.BenchError as error:
        raise CrossingError(str(error)) from None
    at = {run: {end: _at(tables[run], voltage, folder) for end, voltage in zip(ENDS, ends)} for run in tables}
    headroom = {f"{run}_{end}": vdd - at[run][end]["line_v"] for run in at for end in ENDS}
    values = {"gain_error_pct": {run: {end: at[run][end]["gain_error_pct"] for end in ENDS} for run in at},
              "nonlinearity_pct": worst({end: at["w1"][end]["nonlinearity_pct"] for end in ENDS})[0],
              "supply_ua": worst({end: at["w2"][end]["supply_ua"] for end in ENDS})[0],
              "line_headroom_v": worst(headroom, floor=True)[0]}
    if driver:
        values["driver_error_pct"] = {}
        for run in at:
            gains = read_driver(folder, run)
            values["driver_error_pct"][run] = {end: abs(_at(gains, voltage, folder) - 1) * 100
                                               for end, voltage in zip(ENDS, ends)}
    return values


def printed_figures(bench, folder):
    path = Path(folder) / (Path(BENCH_DECKS[bench][0]).stem + ".out")
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise CrossingError(f"ngspice wrote no {path}") from None
    return {name: printed(text, name, folder) for name in PRINTED[bench]}


def worst_gain(table):
    """(gain error, run, end) of the worst entry of {run: {end: gain error}}."""
    flat = {(run, end): value for run, ends in table.items() for end, value in ends.items()}
    value, (run, end) = worst(flat)
    return value, run, end


def collect(chosen, runs, final, ends):
    """{crossing: its entry with the figures read from the runs in runs}, naming the runs by their place in final."""
    results = {}
    for crossing in chosen:
        folder = runs / crossing["name"]
        figures = dc_figures(folder / "dc", crossing["vdd"], ends, driver=True)
        for bench in PRINTED:
            figures.update(printed_figures(bench, folder / bench))
        ideal = dc_figures(folder / "ideal", crossing["vdd"], ends)
        results[crossing["name"]] = dict(crossing, figures=figures, ideal=ideal,
                                         runs={bench: str(final / crossing["name"] / bench) for bench in BENCH_DECKS})
    return results


# the hand figure

def hand_headroom(fits, corner, pair, tail, vdd, on_resistance):
    """Line headroom at +0.5 I_T1 from the fitted V_GS of the tail diodes at I_T1 and of the F^-1 diodes at
    3/4 I_T1 on them, with the body effect, plus that current through the selected gate's on-resistance."""
    try:
        tails = weight.Group(fits, corner, "nmos", tail, weight.INPUT_UNITS)
        pairs = weight.Group(fits, corner, "nmos", pair, weight.INPUT_UNITS)
        common = tails.diode(weight.TAIL_CURRENT)
        node = pairs.diode(HAND_CURRENT, common)
    except (weight.ModelError, KeyError, TypeError, ValueError) as error:
        raise CrossingError(f"the hand headroom can't be worked at {corner}: {error}") from None
    drop = HAND_CURRENT * on_resistance
    return {"tail_v": common, "pair_v": node - common, "mux_drop_v": drop, "line_v": node + drop,
            "headroom_v": vdd - node - drop}


def hand_check(hand, bench):
    """The hand figure against the bench's, with the ratio and whether it lies within HAND_TOLERANCE."""
    if not files.finite(bench) or bench <= 0:
        raise CrossingError(f"the bench headroom {bench!r} can't be compared with a hand figure")
    ratio = hand["headroom_v"] / bench
    return dict(hand, bench_v=bench, ratio=ratio, within=abs(ratio - 1) <= HAND_TOLERANCE,
                tolerance=HAND_TOLERANCE)


# the whole study of a kit

def _job(kit, task):
    name, bench, folder, text = task
    spice.run(kit, folder, BENCH_DECKS[bench][0], text, CrossingError)
    return name, bench


def measure(kit, build, jobs=2, root=ROOT):
    """The study of the kit in build/KIT/crossings.json, with the extracted netlists and the runs in
    build/KIT/crossings/. Every one of them is kept from the last good study until this one is whole."""
    build = Path(build)
    if build.resolve() != (Path(root) / "build" / kit.name).resolve():
        raise CrossingError(f"{build} is not the build of kit {kit.name} in the checkout {root}, whose layouts "
                            f"signoff extracts: run bodweigh crossings from the checkout's root")
    window_data = window.read(build, kit, current=True)
    ends = window_data["window"]
    found_rows, found_targets = rows(kit.name, root), targets(root)
    chosen = crossings(kit, locked_corners(kit.name, root))
    gds = build / "gds" / "bw_weight.gds"
    gds_digest = digest(gds)
    driver = driver_deck(kit)
    final = build / "crossings"
    spice.start()

    with ExitStack() as commit:
        with spice.kept(final) as staged:
            netlists = spice.extract(kit, CELLS, staged, root, CrossingError)
            runs = staged / "runs"
            texts = {cell: path.read_text() for cell, path in netlists.items()}
            wiring, tasks = {}, []
            for crossing in chosen:
                factor, source = wiring_factor(kit, crossing["res"], crossing["cap"])
                crossing.update(wiring=factor, wiring_source=source)
                cells = dict(netlists)
                if factor != 1.0:
                    key = f"cap_{crossing['cap']}"
                    if key not in wiring:
                        wiring[key] = {cell: runs / "wiring" / key / f"{cell}.spice" for cell in CELLS}
                        for cell, path in wiring[key].items():
                            files.write_text(path, scaled(texts[cell], factor))
                    cells = wiring[key]
                for bench, (name, included, driven) in BENCH_DECKS.items():
                    folder = runs / crossing["name"] / bench
                    text = deck(kit, crossing, name, [cells[cell] for cell in included], build / "window.spice",
                                driver if driven else None, ends, base=folder)
                    tasks.append((crossing["name"], bench, folder, text))

            pool = ThreadPoolExecutor(max_workers=jobs)
            try:
                for future in [pool.submit(_job, kit, task) for task in tasks]:
                    future.result()
            finally:
                # runs in flight end before the step's folder is dropped, so none writes into it afterwards
                pool.shutdown(wait=True, cancel_futures=True)

            results = collect(chosen, runs, final / "runs", ends)

            if HAND_CROSSING not in results:
                raise CrossingError(f"kit {kit.name} has no crossing {HAND_CROSSING} for the hand headroom")
            fits = files.read_json(build / "fit.json", CrossingError, f"run bodweigh fit {kit.name}")
            sizes = files.read_json(build / "sizing.json", CrossingError, f"run bodweigh size {kit.name}")
            try:
                cell = sizes["blocks"]["wcell"]
                pair, tail = cell["pair"], cell["tail"]
            except (KeyError, TypeError):
                raise CrossingError(f"{build / 'sizing.json'} holds no pair and tail of bw_wcell") from None
            entry = results[HAND_CROSSING]
            hand = hand_headroom(fits, HAND_CROSSING, pair, tail, entry["vdd"],
                                 entry["figures"]["on_resistance_kohm"] * 1e3)
            hand = dict(hand_check(hand, entry["figures"]["line_headroom_v"]), crossing=HAND_CROSSING,
                        run=entry["runs"]["dc"])

            data = {"kit": kit.name, "command": f"bodweigh crossings {kit.name} --jobs {jobs}",
                    "gds": {"path": str(gds), "sha256": gds_digest},
                    "extracted": {cell: {"path": str(final / path.name), "sha256": digest(path)}
                                  for cell, path in netlists.items()},
                    "window": ends, "rows": found_rows,
                    "targets": {key: found_targets[key] for key in ("systematic_error_pct", "headroom_v",
                                                                    "bandwidth_mhz")},
                    "driver": str(driver.relative_to(ROOT)),
                    "crossings": results, "hand": hand}
            study = json.dumps(data, indent=2) + "\n"

            # the folder and crossings.json take their places under one hold of the stops, so that crossings.json
            # never names a netlist or run that a stop has just moved away
            commit.enter_context(spice.stops_held())
        files.write_text(build / "crossings.json", study)
    return data


# the report

KITS = ("sky130", "sg13g2")
# the copies of the studies that doc writes and the checkout holds
COMMITTED = ROOT / "doc" / "crossings"
TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
RUN_NAMES = {"w0.25": "weight 1/4", "w0.5": "weight 1/2", "w1": "weight 1", "w2": "weight 2", "s1": "code 1",
             "s2": "code 2", "s3": "code 3"}
CODES = {"w1": 0, "s1": 1, "s2": 2, "s3": 3}
FORMATS = {"gain_error_pct": ".2f", "nonlinearity_pct": ".3f", "supply_ua": ".2f", "line_headroom_v": ".3f",
           "bandwidth_w1_mhz": ".1f", "settle_up_ns": ".1f", "settle_down_ns": ".1f", "off_leakage_na": ".3g",
           "on_resistance_kohm": ".2f"}
NAMES = {"gain_error_pct": "gain error", "nonlinearity_pct": "nonlinearity at weight 1",
         "supply_ua": "supply current at weight 2", "line_headroom_v": "line headroom",
         "bandwidth_w1_mhz": "bandwidth at weight 1", "settle_up_ns": "settling, code 10 to 11",
         "settle_down_ns": "settling, code 11 to 10", "off_leakage_na": "mux off leakage",
         "on_resistance_kohm": "mux on-resistance"}
DC_KEYS = ("gain_error_pct", "nonlinearity_pct", "supply_ua", "line_headroom_v")


def _table_problem(table, where):
    if not isinstance(table, dict):
        return f"{where} is not a table of runs"
    for run in weightbench.RUNS:
        entry = table.get(run)
        if not isinstance(entry, dict) or not all(files.finite(entry.get(end)) for end in ENDS):
            return f"{where} has no figure at both window ends of run {run}"
    return ""


def data_problem(data, kit_name, names):
    """The first thing in a crossings.json that is missing or garbled, or an empty string."""
    if not isinstance(data, dict):
        return "holds no table"
    for key in ("kit", "command", "gds", "extracted", "window", "rows", "targets", "crossings", "hand", "driver"):
        if key not in data:
            return f"has no {key}"
    if data["kit"] != kit_name:
        return f"was measured for kit {data['kit']!r}, not {kit_name!r}"
    if not isinstance(data["gds"], dict) or not isinstance(data["gds"].get("sha256"), str):
        return "names no digest of the GDS"
    crossings_ = data["crossings"]
    if not isinstance(crossings_, dict):
        return "has no table of crossings"
    for name in names:
        entry = crossings_.get(name)
        if not isinstance(entry, dict):
            return f"has no crossing {name}"
        for key in ("process", "vdd", "temp", "res", "cap", "wiring", "runs", "figures", "ideal"):
            if key not in entry:
                return f"has no {key} at crossing {name}"
        figures, ideal = entry["figures"], entry["ideal"]
        if not isinstance(figures, dict) or not isinstance(ideal, dict):
            return f"has no figures at crossing {name}"
        for key in FIGURES:
            if key == "gain_error_pct":
                problem = _table_problem(figures.get(key), f"the gain error at crossing {name}")
            elif not files.finite(figures.get(key)):
                problem = f"has no {NAMES[key]} at crossing {name}"
            else:
                problem = ""
            if problem:
                return problem
        problem = (_table_problem(figures.get("driver_error_pct"), f"the driver error at crossing {name}")
                   or _table_problem(ideal.get("gain_error_pct"), f"the ideal gain error at crossing {name}"))
        if problem:
            return problem
        if not all(files.finite(ideal.get(key)) for key in DC_KEYS[1:]):
            return f"has no ideal-source dc figures at crossing {name}"
    hand = data["hand"]
    if not isinstance(hand, dict) or not all(files.finite(hand.get(key)) for key in
                                             ("tail_v", "pair_v", "mux_drop_v", "headroom_v", "bench_v", "ratio")):
        return "has no hand headroom"
    return ""


def load(kit_name, build=Path("build"), root=ROOT, path=None, remedy=None):
    """build/KIT/crossings.json, or the study at path, which must hold every crossing of the kit."""
    kit = kits.load(kit_name)
    names = [crossing["name"] for crossing in crossings(kit, locked_corners(kit_name, root))]
    path = Path(path) if path else Path(build) / kit_name / "crossings.json"
    remedy = remedy or f"run bodweigh crossings {kit_name}"
    data = files.read_json(path, CrossingError, remedy)
    problem = data_problem(data, kit_name, names)
    if problem:
        raise CrossingError(f"{path} {problem}: {remedy}")
    return data


def _limit(data, key):
    """The row of a figure, or None where it has no row."""
    row_key = FIGURES[key][0]
    return data["rows"].get(row_key) if row_key else None


def _target(data, key):
    """The design target of a figure as a limit, or None."""
    target_key, row = FIGURES[key][1], _limit(data, key)
    if target_key is None or row is None:
        return None
    return {"min" if "min" in row else "max": data["targets"][target_key]}


def _bound(limit):
    return f"at least {limit['min']:g}" if "min" in limit else f"at most {limit['max']:g}"


def misses(data, against="row"):
    """Every figure of every crossing past its row's limit (or the design target), one entry a figure and crossing,
    with the worst run and end of the gain error and the ideal source's figure beside it."""
    found = []
    for name, entry in data["crossings"].items():
        figures = entry["figures"]
        for key in FIGURES:
            limit = _limit(data, key) if against == "row" else _target(data, key)
            if limit is None:
                continue
            if key == "gain_error_pct":
                failed = {(run, end): value for run, ends in figures[key].items() for end, value in ends.items()
                          if not judge(value, limit)}
                if not failed:
                    continue
                value, (run, end) = worst(failed)
                found.append({"crossing": name, "figure": key, "value": value, "run": run, "end": end,
                              "ideal": entry["ideal"][key][run][end],
                              "driver": figures["driver_error_pct"][run][end],
                              "headroom": figures["line_headroom_v"], "limit": limit,
                              "stretch": bool(limit.get("stretch")), "folder": entry["runs"]["dc"]})
            elif not judge(figures[key], limit):
                bench = {"bandwidth_w1_mhz": "ac", "off_leakage_na": "mux", "on_resistance_kohm": "mux"}.get(key, "dc")
                item = {"crossing": name, "figure": key, "value": figures[key], "limit": limit,
                        "stretch": bool(limit.get("stretch")), "folder": entry["runs"][bench]}
                if key in entry["ideal"]:
                    item["ideal"] = entry["ideal"][key]
                found.append(item)
    return found


def _value(key, value):
    return format(value, FORMATS[key])


def _mark(data, key, value):
    """A figure with ** where it misses its row and * where it meets the row but misses the design target."""
    text = _value(key, value)
    row, target = _limit(data, key), _target(data, key)
    if row is not None and not judge(value, row):
        return f"**{text}**"
    if target is not None and not judge(value, target):
        return f"{text}*"
    return text


def _passive_agreement(data):
    """The largest difference of any dc figure between the two passive corners of one transistor corner."""
    pairs = {}
    for name, entry in data["crossings"].items():
        if entry["res"] != "typ":
            pairs.setdefault(entry["from"], []).append(entry)
    largest = 0.0
    for entries in pairs.values():
        for first, second in zip(entries, entries[1:]):
            for key in DC_KEYS:
                one, other = first["figures"][key], second["figures"][key]
                if key == "gain_error_pct":
                    differences = [abs(one[run][end] - other[run][end]) for run in one for end in ENDS]
                else:
                    differences = [abs(one - other)]
                largest = max(largest, *differences)
    return largest, [name for name, entries in pairs.items() if len(entries) > 1]


def _driver_size(path):
    found = re.search(r"(?m)^xout\s.*?\bw=([\d.]+)u?\s+l=([\d.]+)u?(?:\s+m=(\d+))?", Path(path).read_text())
    if found is None:
        raise CrossingError(f"{path} holds no output device xout with w and l")
    width = float(found.group(1)) * int(found.group(3) or 1)
    return width, float(found.group(2))


def _kit_section(data, lines):
    kit = data["kit"]
    title = TITLES[kit]
    entries = data["crossings"]
    low, high = data["window"]
    lines += [f"## {title}", ""]
    lines += [f"The output window is {low:g} to {high:g} V. The figures come from `{data['command']}` on the GDS "
              f"with SHA-256 `{data['gds']['sha256']}`, extracted by `signoff extract` into "
              f"`build/{kit}/crossings/` (bw_weight.spice with SHA-256 "
              f"`{data['extracted']['bw_weight']['sha256']}`). Each "
              f"crossing's runs are in `build/{kit}/crossings/runs/CROSSING/BENCH/`, with BENCH one of dc "
              f"(PMOS line drivers), ideal, ac, tran and mux.", ""]

    lines += ["| crossing | process | supply (V) | temperature (C) | res, cap | wiring capacitance factor |",
              "|---|---|---|---|---|---|"]
    for name, entry in entries.items():
        passive = "typical" if entry["res"] == "typ" else f"{entry['res']}, {entry['cap']}"
        lines.append(f"| {name} | {entry['process']} | {entry['vdd']:g} | {entry['temp']:g} | {passive} | "
                     f"{entry['wiring']:g} |")
    lines.append("")

    for heading, said, runs, label in (
            ("each weight", f"Line 0, PMOS line drivers, in % at the window's low ({low:g} V) and high ({high:g} V) "
                            f"end.", WEIGHT_RUNS, lambda run: RUN_NAMES[run]),
            ("each select code", "Weight 1, the selected line pair driven by PMOS line drivers, in % at both window "
                                 "ends.", SELECT_RUNS, lambda run: f"code {CODES[run]}")):
        lines += [f"### Gain error at {heading}, {title}", "", said, ""]
        header = " | ".join(f"{label(run)} {end}" for run in runs for end in ENDS)
        lines += [f"| crossing | {header} |", "|---|" + "---|" * (2 * len(runs))]
        for name, entry in entries.items():
            cells = " | ".join(_mark(data, "gain_error_pct", entry["figures"]["gain_error_pct"][run][end])
                               for run in runs for end in ENDS)
            lines.append(f"| {name} | {cells} |")
        lines.append("")

    others = [key for key in FIGURES if key != "gain_error_pct"]
    lines += [f"### Other figures, {title}", "",
              "The dc figures are the worst over both window ends with PMOS line drivers (the headroom the least "
              "over every run); bandwidth and settling are taken with ideal sources and the outputs at the middle "
              "of the window.", ""]
    lines += ["| crossing | " + " | ".join(f"{NAMES[key]} ({FIGURES[key][2]})" for key in others) + " |",
              "|---|" + "---|" * len(others)]
    for name, entry in entries.items():
        cells = " | ".join(_mark(data, key, entry["figures"][key]) for key in others)
        lines.append(f"| {name} | {cells} |")
    lines.append("")

    least = worst({name: entry["figures"]["line_headroom_v"] for name, entry in entries.items()}, floor=True)[1]
    most = worst({name: entry["figures"]["line_headroom_v"] for name, entry in entries.items()})[1]
    errors = {name: worst_gain(entries[name]["figures"]["driver_error_pct"])[0] for name in (least, most)}
    lines += [f"### Ideal source against PMOS line driver, {title}", "",
              "The worst gain error of each crossing with each source, the driver's own line-current error at the "
              "point that the PMOS bench found worst, and the least line headroom. The driver's error is the "
              "mirror's, whose output stands at the line's headroom while its diode stands at its own V_SG. It is "
              f"{errors[least]:.2f} % at {least} "
              f"({entries[least]['figures']['line_headroom_v']:.3f} V) against {errors[most]:.2f} % at {most} "
              f"({entries[most]['figures']['line_headroom_v']:.3f} V)."]
    difference, name, run, end = driver_agreement(data)
    lines[-1] += (f" The two runs are separate simulations, and at every point the PMOS run's gain error lies within "
                  f"{difference:.2f} points of the ideal run's plus or minus the driver's own error (the furthest at "
                  f"{name}, {RUN_NAMES[run]}, {end} end); test_crossings holds this within {DRIVER_AGREEMENT:g} "
                  f"points.")
    lines.append("")
    lines += ["| crossing | worst gain error, ideal (%) | worst gain error, PMOS (%) | at | driver's own error (%) | "
              "headroom, ideal (V) | headroom, PMOS (V) |", "|---|---|---|---|---|---|---|"]
    for name, entry in entries.items():
        ideal, _, _ = worst_gain(entry["ideal"]["gain_error_pct"])
        value, run, end = worst_gain(entry["figures"]["gain_error_pct"])
        driver = entry["figures"]["driver_error_pct"][run][end]
        lines.append(f"| {name} | {_mark(data, 'gain_error_pct', ideal)} | {_mark(data, 'gain_error_pct', value)} | "
                     f"{RUN_NAMES[run]}, {end} end | {driver:.2f} | "
                     f"{_mark(data, 'line_headroom_v', entry['ideal']['line_headroom_v'])} | "
                     f"{_mark(data, 'line_headroom_v', entry['figures']['line_headroom_v'])} |")
    lines.append("")


# the PMOS run's gain error against the ideal run's plus or minus the driver's own, in percentage points
DRIVER_AGREEMENT = 0.5


def driver_agreement(data):
    """(difference, crossing, run, end) of the point where the PMOS run's gain error lies furthest from the ideal
    run's plus or minus the driver's own line-current error; the two runs are separate simulations."""
    found = {}
    for name, entry in data["crossings"].items():
        pmos, ideal = entry["figures"]["gain_error_pct"], entry["ideal"]["gain_error_pct"]
        driver = entry["figures"]["driver_error_pct"]
        for run in pmos:
            for end in ENDS:
                try:
                    one, other, own = pmos[run][end], ideal[run][end], driver[run][end]
                except (KeyError, TypeError):
                    raise CrossingError(f"crossing {name} has no gain and driver error of run {run} at the {end} "
                                        f"end") from None
                if not all(files.finite(value) for value in (one, other, own)):
                    raise CrossingError(f"crossing {name} has a gain or driver error of run {run} that is no number")
                found[(name, run, end)] = min(abs(one - abs(other + own)), abs(one - abs(other - own)))
    value, key = worst(found)
    return (value, *key)


def _close(key, value, limit):
    """A figure with enough digits that it does not read as equal to its limit."""
    text = _value(key, value)
    bound = limit.get("max", limit.get("min"))
    return f"{value:.4f}" if abs(float(text) - bound) < 1e-12 else text


def _miss_line(data, miss):
    title = TITLES[data["kit"]]
    key, limit = miss["figure"], miss["limit"]
    unit = FIGURES[key][2]
    text = f"- {title} {miss['crossing']}: {NAMES[key]} {_close(key, miss['value'], limit)} {unit}"
    if "run" in miss:
        text += f" at {RUN_NAMES[miss['run']]}, {miss['end']} end"
    text += f", against {_bound(limit)} {unit}, run `{miss['folder']}`."
    if "driver" in miss:
        text += (f" With ideal line sources the same point reads {_value(key, miss['ideal'])} {unit}, and the "
                 f"driver's own line current is off by {miss['driver']:.2f} % with as little as "
                 f"{miss['headroom']:.3f} V across it")
        if judge(miss["ideal"], limit):
            text += ", so the miss comes from the line driver, which the ideal source leaves out."
        else:
            text += ", so the cell misses with an ideal source too."
    return text


def document(datas):
    """doc/crossings.md from the crossings.json data of every kit."""
    lines = ["<!-- generated by python -m bodweigh.crossings doc from build/KIT/crossings.json; edit the generator, "
             "not this file -->", "", "# Crossings of bw_weight", ""]
    lines += ["The locked corners pair slow devices with heat and fast devices with cold. The weight benches are run "
              "here on the extracted bw_weight of both kits at the corners that this pairing leaves out: ss at -40 C "
              "and ff at 85 C, both at the kit's lowest supply, and every transistor corner of the locked set with "
              "its passive corner (res and cap) turned the other way. A transistor corner whose passive corner is "
              "typical is turned both ways. The specification names only the locked corners, so these runs stand "
              "outside CI's gate. `make crossings` runs `bodweigh crossings KIT --jobs 2` on both kits and then "
              "writes this document. A miss at a crossing is a finding about the design.", ""]

    lines += ["## Benches", ""]
    lines += ["| bench | deck | figures |", "|---|---|---|",
              "| dc | `benches/crossing_dc.sp` with the kit's `benches/crossing_driver_KIT.sp` | gain error at each "
              "weight on line 0 and at weight 1 on each select code, nonlinearity at weight 1, supply current at "
              "weight 2, line headroom, each at both window ends, and the line current of the selected pair |",
              "| ideal | `benches/weight_dc.sp`, its output sweeps narrowed to the window's ends | the same dc "
              "figures with ideal line sources |",
              "| ac | `benches/weight_ac.sp` | bandwidth at weight 1 |",
              "| tran | `benches/weight_tran.sp` | settling to 1 % after the code change 10 to 11 and back |",
              "| mux | `benches/mux.sp` on the extracted bw_mux4 and bw_wcell | off leakage and on-resistance |", ""]
    sizes = []
    for data in datas:
        width, length = _driver_size(ROOT / data["driver"])
        sizes.append(f"{width:g}/{length:g} um on {TITLES[data['kit']]}")
    lines += ["In the dc bench every line is driven by a 1:1 mirror of kit PMOS devices from VDD, whose reference "
              "diode takes the bias plus or minus half the signal from an ideal source, so the gain is taken against "
              "the reference and a loss of the driver's compliance shows as gain error. The mirror devices are "
              f"{' and '.join(sizes)}, sized for a V_DSAT of 0.1 V at 3.75 uA at ss and -40 C from the fitted "
              "square law, so that 0.2 V across them leaves them in saturation, and 4 um long for output "
              "resistance. The driver's own error is the line current difference of the selected pair against the "
              "reference difference, read through 0 V sources in the lines. The unselected lines are held through "
              "1 Ohm at vdd/2 as in the signoff benches. Every run has its own folder and one ngspice thread.", "",
              "The ac and tran benches keep the ideal line sources and the 100 fF line loads of the signoff benches. "
              "A mirror driver adds a pole of its own at its gate node: by a hand estimate, not a run, some 2 pF of "
              "gate capacitance of the two 48/4 um devices against the diode's 70 uS or so at 2.5 uA puts it near "
              "5 MHz, below the cell's own bandwidth, so a bench with the driver would measure the driver.", ""]

    lines += ["## Passive corners", ""]
    lines += ["The models are loaded as signoff loads them. On SKY130 the kit's section of the process has its "
              "res_nom and cap_nom parameter files and its res_typical__cap_typical files replaced by those of the "
              "passive corner, and on SG13G2 the res and cap sections of cornerRES.lib and cornerCAP.lib are loaded "
              "beside the MOS section. bw_weight contains no kit resistor or capacitor."]
    for data in datas:
        largest, corners_ = _passive_agreement(data)
        said = "agree to every digit that ngspice wrote" if largest == 0 else f"differ by at most {largest:.2g}"
        lines[-1] += (f" On {TITLES[data['kit']]} the dc figures of {', '.join(corners_)} at both passive corners "
                      f"{said}.")
    lines[-1] += (" The passive corner therefore reaches this cell only through its wiring. The extraction holds wiring capacitance only, so the wiring is crossed against the devices by "
                  "scaling every extracted capacitor by the kit's own spread for metal capacitance.")
    lines.append("")
    lines += ["| kit | passive corner | factor | source in the kit |", "|---|---|---|---|"]
    for data in datas:
        seen = {}
        for entry in data["crossings"].values():
            if entry["res"] != "typ":
                seen[entry["cap"]] = (entry["wiring"], entry["wiring_source"])
        for cap, (factor, source) in sorted(seen.items(), key=lambda item: item[1][0]):
            lines.append(f"| {TITLES[data['kit']]} | cap {cap} | {factor:g} | `{source}` |")
    lines += ["", "SKY130 gives no corner of interconnect as such. Its nearest figure is the corner factor of its "
              "met1 and met2 finger capacitor without a shield (sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield), "
              "two of the layers of the cell's wiring. SG13G2 scales its parasitic capacitor "
              "element cparasitic by cap_cpara. The temperature crossings keep the typical passive corner and the "
              "extracted wiring as it is.", ""]

    lines += ["## Limits and targets", ""]
    lines += ["A figure in bold misses its row. A figure marked * meets its row but misses the design target.", ""]
    lines += ["| figure | row | limit | design target |", "|---|---|---|---|"]
    data = datas[0]
    for key in FIGURES:
        row, target = _limit(data, key), _target(data, key)
        unit = FIGURES[key][2]
        row_text = "none" if row is None else f"{row['name']}{' (stretch)' if row['stretch'] else ''}"
        limit_text = "none" if row is None else f"{_bound(row)} {unit}"
        target_text = "none" if target is None else f"{_bound(target)} {unit}"
        lines.append(f"| {NAMES[key]} | {row_text} | {limit_text} | {target_text} |")
    lines += ["", "The rows and limits are the same on both kits. The line headroom row is the project's own.", ""]

    for data in datas:
        _kit_section(data, lines)

    lines += ["## Misses", ""]
    found = [(data, miss) for data in datas for miss in misses(data)]
    binding = [(data, miss) for data, miss in found if not miss["stretch"]]
    stretch = [(data, miss) for data, miss in found if miss["stretch"]]
    if binding:
        lines += ["These crossings miss a binding row:", ""]
        lines += [_miss_line(data, miss) for data, miss in binding] + [""]
    else:
        lines += ["No crossing misses a binding row.", ""]
    if stretch:
        lines += ["These crossings miss a stretch row:", ""]
        lines += [_miss_line(data, miss) for data, miss in stretch] + [""]
    targets_ = [(data, miss) for data in datas for miss in misses(data, against="target")]
    if targets_:
        lines += ["These crossings meet every row but miss a design target:", ""]
        lines += [_miss_line(data, miss) for data, miss in targets_
                  if judge(miss["value"], _limit(data, miss["figure"]))] + [""]

    hands = [(TITLES[data["kit"]], data["hand"]) for data in datas]
    verdicts = [f"{'within' if hand['within'] else 'outside'} {hand['tolerance'] * 100:g} % on {title}"
                for title, hand in hands]
    lines += ["## Hand calculation", ""]
    lines += [f"The line headroom at {HAND_CROSSING} and +0.5 I_T1 is worked by hand from the fitted curves of each "
              "kit's fit.json (`bodweigh fit`). The 8 tail diodes carry I_T1 (5 uA) and set SI, the 8 F^-1 diodes "
              "carry 3.75 uA on SI with their body effect and set INP, and the selected gate drops 3.75 uA times "
              "the on-resistance that the crossing's mux bench measured. The hand figure lies "
              f"{' and '.join(verdicts)} of the bench's, so a hand figure off by a factor of 2 either way would "
              "stand out.", ""]
    lines += ["| step | " + " | ".join(title for title, _ in hands) + " |", "|---|" + "---|" * len(hands)]
    for label, key, scale, unit, digits in (("V_GS of the tail diodes (SI)", "tail_v", 1, "V", 3),
                                            ("V_GS of the F^-1 diodes above SI", "pair_v", 1, "V", 3),
                                            ("drop of the selected gate", "mux_drop_v", 1e3, "mV", 1),
                                            ("line headroom by hand", "headroom_v", 1, "V", 3),
                                            ("line headroom from the PMOS dc bench", "bench_v", 1, "V", 3),
                                            ("hand over bench", "ratio", 1, "", 3)):
        cells = " | ".join(f"{hand[key] * scale:.{digits}f}{' ' + unit if unit else ''}" for _, hand in hands)
        lines.append(f"| {label} | {cells} |")
    lines += ["", "The bench figures are those of the runs " + " and ".join(f"`{hand['run']}`" for _, hand in hands)
              + ".", ""]
    return "\n".join(lines)


def pending_rows(datas):
    """The rows that signoff/pending takes, one a kit, crossing and figure that misses a row."""
    rows_ = []
    for data in datas:
        for miss in misses(data):
            key, limit = miss["figure"], miss["limit"]
            name = key.rsplit("_", 1)[0]
            kind = "stretch row missed" if miss["stretch"] else "row missed"
            where = f" at {RUN_NAMES[miss['run']]}, {miss['end']} end" if "run" in miss else ""
            rows_.append(f"bodweigh:crossings:{data['kit']}_{miss['crossing']}_{name}   {kind}{where}, "
                         f"{_close(key, miss['value'], limit)} {FIGURES[key][2]} against {_bound(limit)} {FIGURES[key][2]}")
    return rows_


def _folder(text):
    if not text:
        raise argparse.ArgumentTypeError("--out names no folder")
    return Path(text)


def main(argv=None):
    parser = files.Parser(prog="python -m bodweigh.crossings",
                          description="write doc/crossings.md and a copy of each kit's study beside it from "
                                      "build/KIT/crossings.json, or print the pending rows from the committed copies")
    parser.add_argument("action", choices=["doc", "pending"])
    parser.add_argument("--out", type=_folder, default=Path("doc"),
                        help="folder of crossings.md and crossings/KIT.json, default doc")
    parser.add_argument("--build", action="store_true",
                        help="pending: read build/KIT/crossings.json instead of the committed doc/crossings/KIT.json")
    try:
        arguments = parser.parse_args(argv)
        if arguments.build and arguments.action != "pending":
            parser.error("--build is an option of pending only")
    except SystemExit as stop:
        return stop.code
    out = arguments.out

    try:
        if arguments.action == "pending":
            if arguments.build:
                datas = [load(kit) for kit in KITS]
            else:
                datas = [load(kit, path=COMMITTED / f"{kit}.json", remedy="run make crossings") for kit in KITS]
            print("\n".join(pending_rows(datas)))
            return 0

        problem = files.folder_problem(out, ["crossings.md", *(f"crossings/{kit}.json" for kit in KITS)], "--out")
        if problem:
            print(f"python -m bodweigh.crossings: {problem}", file=sys.stderr)
            return 2
        datas = [load(kit) for kit in KITS]
        report = document(datas) + "\n"
        copies = {}
        for kit, data in zip(KITS, datas):
            note = f"by python -m bodweigh.crossings doc from build/{kit}/crossings.json; do not edit"
            copies[kit] = json.dumps({"generated": note, **data}, indent=2) + "\n"
        for kit, copy in copies.items():
            files.write_text(out / "crossings" / f"{kit}.json", copy)
        path = files.write_text(out / "crossings.md", report)
    except (CrossingError, kits.KitError) as error:
        print(f"python -m bodweigh.crossings: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"python -m bodweigh.crossings: --out {out}: {files.os_problem(error)}", file=sys.stderr)
        return 2
    print(f"{path}: the crossings of both kits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
