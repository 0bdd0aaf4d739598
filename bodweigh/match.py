import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import elin, files, predict, spice

DEVICES = ("nmos", "pmos")
# W and L in um, without W = L = 4 um, which the check simulates on its own
GEOMETRIES = ((1.0, 0.5), (2.0, 2.0), (8.0, 1.0), (2.0, 16.0), (8.0, 16.0))
PAIRS = 100
SEED = 7
CORNER = "tt"
GATE_STEP = 0.02
# sqrt(I_D) bends least around its steepest point, where a shift of V_Th moves the square-law threshold one for one
GATE_SPAN = 3
# the upper gate voltage keeps this much of V_DS beyond the edge of saturation
SATURATION_MARGIN = 0.1
MIN_GEOMETRIES = 4

# physical range of every slope (low, high, unit)
RANGES = {
    "a_vt": (0.5, 30.0, "mV um"),
    # sky130 models no beta mismatch, so its A_beta is only what the square law leaves, near 0.1 % um
    "a_beta": (0.01, 10.0, "% um"),
    "residual_vt": (0.0, 1.0, ""),
    "residual_beta": (0.0, 1.0, ""),
}


class MatchError(Exception):
    pass


def deck(kit, device):
    corner = kit.corner(CORNER)
    vdd = corner["vdd"]
    # the seed goes into the deck, since rndseed in .spiceinit leaves agauss unrepeatable in ngspice 45
    lines = [f"* bodweigh match {kit.name} {device}", f".option seed={SEED}",
             spice.lib_line(kit, corner["process"], mismatch=True, error=MatchError),
             f".temp {corner['temp']}",
             "vg g 0 0", f"vd d 0 {vdd:g}"]

    # the pmos sees the mirrored gate and drain, with source and bulk at ground
    if device == "pmos":
        lines += ["eg gp 0 g 0 -1", "ed dp 0 d 0 -1"]
        gate, drain = "gp", "dp"
    else:
        gate, drain = "g", "d"

    probes = []
    for index, (width, length) in enumerate(GEOMETRIES):
        size = f"w={width:g}{kit.size_unit} l={length:g}{kit.size_unit}"
        for member in range(2 * PAIRS):
            name = f"{index}_{member}"
            lines += [f"v{name} {drain} n{name} 0", f"x{name} n{name} {gate} 0 0 {kit.model(device)} {size}"]
            probes.append(f"i(v{name})")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"dc vg 0 {vdd:g} {GATE_STEP:g}", f"wrdata sweep.txt {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(folder):
    """The gate voltages and array[geometry, instance, gate] of current magnitudes."""
    count = len(GEOMETRIES) * 2 * PAIRS
    rows = spice.read_table(Path(folder) / "sweep.txt", 1 + count, MatchError)
    currents = np.abs(rows[:, 1:]).T.reshape(len(GEOMETRIES), 2 * PAIRS, len(rows))
    return rows[:, 0], currents


def gate_pair(gates, currents, drain_voltage):
    """Indices of the two gate voltages either side of the steepest sqrt(I_D) of the median device."""
    roots = np.sqrt(np.median(currents, axis=0))
    steepest = int(np.argmax(np.gradient(roots, gates)))
    lower, upper = steepest - GATE_SPAN, steepest + GATE_SPAN
    if lower < 0 or upper >= len(gates):
        raise MatchError(f"the steepest sqrt(I_D) at {gates[steepest]:g} V lies too near the end of the sweep")

    root_slope = (roots[upper] - roots[lower]) / (gates[upper] - gates[lower])
    threshold = gates[lower] - roots[lower] / root_slope
    if gates[upper] - threshold > drain_voltage - SATURATION_MARGIN:
        raise MatchError(f"an overdrive of {gates[upper] - threshold:.3f} V leaves the drain at {drain_voltage:g} V "
                         "out of saturation")
    return lower, upper


def square_law(gates, currents, lower, upper):
    """V_Th and beta of every instance from sqrt(I_D) at the two gate voltages."""
    roots = np.sqrt(currents[:, [lower, upper]])
    slope = (roots[:, 1] - roots[:, 0]) / (gates[upper] - gates[lower])
    if np.any(slope <= 0):
        raise MatchError("sqrt(I_D) does not rise with V_GS in every instance")
    return gates[lower] - roots[:, 0] / slope, 2 * slope ** 2


def pair_sigmas(thresholds, betas):
    """sigma(delta V_Th) in mV and sigma(delta beta / beta) in % over the pairs of neighbouring instances."""
    shift = thresholds[0::2] - thresholds[1::2]
    spread = (betas[0::2] - betas[1::2]) / ((betas[0::2] + betas[1::2]) / 2)
    return float(np.std(shift, ddof=1) * 1e3), float(np.std(spread, ddof=1) * 100)


def slope_fit(sizes, sigmas):
    """Slope A of sigma = A / sqrt(W L) through the origin and the rms relative residual, which A makes least."""
    scaled = np.array([sigma * math.sqrt(width * length) for (width, length), sigma in zip(sizes, sigmas)])
    if len(scaled) < 2 or not np.all(np.isfinite(scaled)) or np.any(scaled <= 0):
        raise MatchError("a slope needs two or more positive sigmas")
    slope = float(np.sum(scaled ** 2) / np.sum(scaled))
    residual = float(np.sqrt(np.mean((scaled / slope - 1) ** 2)))
    return slope, residual


def measure_device(kit, device, folder):
    spice.run(kit, folder, "match.sp", deck(kit, device), MatchError)
    gates, currents = read_sweep(folder)
    drain_voltage = kit.corner(CORNER)["vdd"]

    # square law of every instance, sigmas of every geometry
    geometries = []
    for index, (width, length) in enumerate(GEOMETRIES):
        try:
            lower, upper = gate_pair(gates, currents[index], drain_voltage)
        except MatchError as error:
            raise MatchError(f"{kit.name} {device} w={width:g} l={length:g}: {error}") from None
        thresholds, betas = square_law(gates, currents[index], lower, upper)
        sigma_vt, sigma_beta = pair_sigmas(thresholds, betas)
        gate_voltages = [round(float(gates[lower]), 6), round(float(gates[upper]), 6)]
        geometries.append({"w": width, "l": length, "pairs": PAIRS, "sigma_vt_mv": sigma_vt,
                           "sigma_beta_pct": sigma_beta, "vgs": gate_voltages})

    # slopes against 1/sqrt(W L)
    sizes = [(entry["w"], entry["l"]) for entry in geometries]
    a_vt, residual_vt = slope_fit(sizes, [entry["sigma_vt_mv"] for entry in geometries])
    a_beta, residual_beta = slope_fit(sizes, [entry["sigma_beta_pct"] for entry in geometries])
    return {"a_vt": a_vt, "a_beta": a_beta, "residual_vt": residual_vt, "residual_beta": residual_beta,
            "vds": drain_voltage, "geometries": geometries}


def measure_kit(kit, folder, jobs=2):
    """Run one Monte Carlo deck per device under folder/DEVICE and return the data of match.json."""
    folder = Path(folder)
    spice.model_library(kit, MatchError)
    spice.start()
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {device: pool.submit(measure_device, kit, device, folder / device) for device in DEVICES}
        results = {device: future.result() for device, future in futures.items()}
    finally:
        # runs in flight end before the step's folder is dropped, so none writes into it afterwards
        pool.shutdown(wait=True, cancel_futures=True)
    data = {"kit": kit.name, "corner": CORNER, "seed": SEED, "pairs": PAIRS, "devices": results}
    problem = data_problem(data, kit.name)
    if problem:
        raise MatchError(f"the measured mismatch of {kit.name} left its physical range: {problem}")
    return data


def write(data, folder):
    return files.write_text(Path(folder) / "match.json", json.dumps(data, indent=1) + "\n")


def _outside(name, value):
    low, high, unit = RANGES[name]
    if not files.finite(value):
        return f"is {value!r}, not a finite number"
    if not low <= value <= high:
        return f"is {value:g}, outside {low:g} to {high:g} {unit}".rstrip()
    return ""


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 2


def geometry_problem(entry):
    if not isinstance(entry, dict):
        return f"is {entry!r}, not a table"
    for key in ("w", "l", "sigma_vt_mv", "sigma_beta_pct"):
        if key not in entry:
            return f"has no {key}"
        if not files.finite(entry[key]) or entry[key] <= 0:
            return f"{key} is {entry[key]!r}, not a finite number above 0"
    if not _count(entry.get("pairs")):
        return f"pairs is {entry.get('pairs')!r}, not a whole number of 2 or more"
    return ""


def data_problem(data, kit_name):
    """The first thing in a match.json's data that is missing or outside its range, or an empty string."""
    if not isinstance(data, dict):
        return f"holds a {type(data).__name__}, not an object"
    for key in ("kit", "corner", "seed", "pairs", "devices"):
        if key not in data:
            return f"has no {key}"
    if data["kit"] != kit_name:
        return f"was measured for kit {data['kit']!r}, not {kit_name!r}"
    if data["corner"] != CORNER:
        return f"was measured at corner {data['corner']!r}, not {CORNER}"
    if not _count(data["pairs"]):
        return f"pairs is {data['pairs']!r}, not a whole number of 2 or more"
    if not isinstance(data["devices"], dict):
        return "has no table of devices"
    for device in DEVICES:
        entry = data["devices"].get(device)
        if not isinstance(entry, dict):
            return f"has no {device}"
        for name in RANGES:
            if name not in entry:
                return f"{device} has no {name}"
            problem = _outside(name, entry[name])
            if problem:
                return f"{device} {name} {problem}"
        geometries = entry.get("geometries")
        if not isinstance(geometries, list) or len(geometries) < MIN_GEOMETRIES:
            return f"{device} holds fewer than {MIN_GEOMETRIES} geometries"
        for position, geometry in enumerate(geometries):
            problem = geometry_problem(geometry)
            if problem:
                return f"{device} geometry {position + 1} {problem}"
    return ""


def read(folder, kit):
    """folder/match.json, checked against the kit: both devices, every slope inside its range."""
    path = Path(folder) / "match.json"
    data = files.read_json(path, MatchError, f"run bodweigh match {kit.name}")
    problem = data_problem(data, kit.name)
    if problem:
        raise MatchError(f"{path} {problem}")
    return data


def current_sigma(match, device, w, l, units, gm_over_id):
    """sigma(delta I / I) between two groups of units equal devices of W by L um, each at gm/I_D in 1/V."""
    entry = match["devices"][device]
    threshold_part = gm_over_id * entry["a_vt"] * 1e-3
    beta_part = entry["a_beta"] / 100
    return math.hypot(threshold_part, beta_part) / math.sqrt(units * w * l)


def ratio_sigma(match, device, w, l, units_a, units_b, gm_over_id):
    """Relative sigma of the current ratio of a group of units_a devices against one of units_b of the same unit."""
    single = current_sigma(match, device, w, l, 1, gm_over_id) / math.sqrt(2)
    return single * math.sqrt(1 / units_a + 1 / units_b)


def gm_over_id(curve, beta, current, step=1e-4):
    """gm/I_D in 1/V of a device carrying current, at the V_GS it takes when diode-connected."""
    try:
        gate = elin.diode_voltage(curve, beta, current)
        upper = elin.drain_current(curve, beta, gate + step, gate)
        lower = elin.drain_current(curve, beta, gate - step, gate)
    except (ValueError, OverflowError) as error:
        raise MatchError(f"no gm/I_D at {current:g} A: {error}") from None
    return (math.log(upper) - math.log(lower)) / (2 * step)


def mirror_gain_sigma(fits, match, sizes, corner, input_current):
    """Relative sigma of the mirror's gain from the input group A and output group B at their own bias."""
    curve, _, beta_input, _ = predict.mirror_betas(sizes, fits, corner)
    unit, groups = sizes["unit"], sizes["groups"]
    ratio = gm_over_id(curve, beta_input, input_current)
    return ratio_sigma(match, "nmos", unit["w"], unit["l"], groups["A"]["units"], groups["B"]["units"], ratio)
