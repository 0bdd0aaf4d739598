import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import files, spice

DEVICES = ("nmos", "pmos")
BODY_BIASES = (0.0, 0.2, 0.4)
GATE_STEP = 0.01
DRAIN_STEP = 0.05
# current density windows (I_D L / W): the curve's, from weak inversion to the strongest that the blocks use, and the
# square law's, around the units' bias
WINDOW = (0.01e-6, 20e-6)
HAND_WINDOW = (0.3e-6, 2.6e-6)
BOLTZMANN_OVER_CHARGE = 8.617333e-5
# start and bounds of the surface potential 2 phi_F in the body-effect fit
SURFACE_POTENTIAL = (0.8, 0.4, 1.4)

# physical range of every fitted figure (low, high, unit); a high of None is the corner's supply
RANGES = {
    "beta_per_square": (10e-6, 1000e-6, "A/V^2"),
    "vth": (0.01, None, "V"),
    "n": (1.0, 3.0, ""),
    "theta": (0.0, 2.0, "1/V"),
    "lambda": (-0.1, 3.0, "1/V"),
    "gamma": (0.0, 3.0, "V^0.5"),
    "phi": (SURFACE_POTENTIAL[1], SURFACE_POTENTIAL[2], "V"),
    "residual": (0.0, 0.05, ""),
    "hand_error": (0.0, 0.15, ""),
}


class FitError(Exception):
    pass


def stop_runs():
    spice.stop_runs()


def model_library(kit):
    return spice.model_library(kit, FitError)


def deck(kit, corner):
    library = model_library(kit)
    width, lengths = kit.fit["width"], kit.fit["lengths"]
    vdd = corner["vdd"]
    lines = [f"* bodweigh fit {kit.name} {corner['name']}",
             f".lib {library} {kit.models['section'].format(process=corner['process'])}",
             f".temp {corner['temp']}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0",
             "eg gp 0 g 0 -1", "ed dp 0 d 0 -1", "eb bp 0 b 0 -1"]
    probes = []
    for index, length in enumerate(lengths):
        size = f"w={width:g}{kit.size_unit} l={length:g}{kit.size_unit}"
        lines += [f"vn{index} d n{index} 0", f"xn{index} n{index} g 0 b {kit.model('nmos')} {size}",
                  f"vp{index} dp p{index} 0", f"xp{index} p{index} gp 0 bp {kit.model('pmos')} {size}"]
        probes += [f"i(vn{index})", f"i(vp{index})"]
    probes.insert(0, "v(d)")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    for index, bias in enumerate(BODY_BIASES):
        # nmos bulk sits at -vsb and pmos bulk at +vsb through eb
        lines += [f"alter vb dc = {-bias:g}",
                  f"dc vg 0 {vdd:g} {GATE_STEP:g} vd {DRAIN_STEP:g} {vdd:g} {DRAIN_STEP:g}",
                  f"wrdata sweep{index}.txt {' '.join(probes)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(kit, corner, folder):
    """Run one corner's deck. Returns the gate and drain grids and {device: array[bias, length, drain, gate]} of current magnitudes."""
    spice.run(kit, folder, "fit.sp", deck(kit, corner), FitError)
    return read_sweeps(kit, folder)


def read_sweeps(kit, folder):
    folder = Path(folder)
    count = len(kit.fit["lengths"])
    result, gates, drains = {}, None, None
    for index in range(len(BODY_BIASES)):
        path = folder / f"sweep{index}.txt"
        rows = spice.read_table(path, 2 + 2 * count, FitError)
        # the gate sweep restarts at every drain step
        steps = int(np.argmax(np.diff(rows[:, 0]) < 0)) + 1
        if steps < 2 or len(rows) % steps:
            raise FitError(f"{path} does not hold a whole two-way sweep")
        blocks = len(rows) // steps
        if gates is None:
            gates, drains = rows[:steps, 0], rows[::steps, 1]
        elif len(gates) != steps or len(drains) != blocks:
            raise FitError(f"{path} holds another sweep than sweep0.txt")
        for position in range(count):
            for offset, device in enumerate(DEVICES):
                values = np.abs(rows[:, 2 + 2 * position + offset]).reshape(blocks, steps)
                result.setdefault(device, np.zeros((len(BODY_BIASES), count, blocks, steps)))[index, position] = values
    return gates, drains, result


def ekv(gate, beta, threshold, slope_factor, thermal, degradation=0.0):
    """Drain current without the drain term, the array twin of elin.channel_current."""
    scale = 2 * slope_factor * thermal
    softplus = np.logaddexp(0, (gate - threshold) / scale)
    return 2 * beta * (slope_factor * thermal) ** 2 * softplus ** 2 / (1 + degradation * scale * softplus)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def fit_device(currents, gates, drains, vdd, width, length, temp=27.0):
    """Fit one device (currents is array[bias, drain, gate]). beta and vth are the plain square law over HAND_WINDOW with
    the least largest error, for hand calculation. curve is the elin.drain_current model over WINDOW, which the predictions use: an EKV-style
    interpolation that tends to beta/2 (V_GS - V_Th)^2 / (1 + theta (V_GS - V_Th)) in strong inversion, times a drain
    term 1 + lambda V_DS with lambda quadratic in overdrive."""
    from scipy.optimize import curve_fit, least_squares, minimize

    if not np.all(np.isfinite(currents)):
        raise FitError("the sweep holds values that are not finite")
    if currents.shape[0] < 3:
        raise FitError("the body effect needs three source-bulk voltages")
    thermal = thermal_voltage(temp)
    squares = width / length
    reference = int(np.argmin(np.abs(drains - vdd / 2)))
    density = currents[0, reference] / squares
    inside = np.flatnonzero((density >= WINDOW[0]) & (density <= WINDOW[1]))
    if len(inside) < 5 or np.any(np.diff(currents[0, reference, inside]) <= 0):
        raise FitError(f"no rising sweep in the window of {WINDOW[0]:g} to {WINDOW[1]:g} A per square")

    # plain square law around the units' bias, least squares in relative current
    # the gate step is coarse against weak inversion, so the window's edges are interpolated in log current
    if density[inside[0]] > HAND_WINDOW[0] or density[inside[-1]] < HAND_WINDOW[1]:
        raise FitError(f"the sweep does not span the square-law window of {HAND_WINDOW[0]:g} to {HAND_WINDOW[1]:g} A per square")
    hand_currents = np.geomspace(*HAND_WINDOW, 25) * squares
    hand_gates = np.interp(np.log(hand_currents), np.log(currents[0, reference, inside]), gates[inside])
    root_slope, root_intercept = np.polyfit(hand_gates, np.sqrt(hand_currents), 1)
    if root_slope <= 0:
        raise FitError("sqrt(I_D) does not rise with V_GS")

    def square_law_error(values):
        return values[0] / 2 * np.maximum(hand_gates - values[1], 0) ** 2 / hand_currents - 1

    # least squares first, then the largest error made as small as it goes, which suits a hand calculation
    square = least_squares(square_law_error, (2 * root_slope ** 2, -root_intercept / root_slope))
    scale = square.x.copy()
    worst = minimize(lambda values: np.max(np.abs(square_law_error(values * scale))), np.ones(2), method="Nelder-Mead",
                     options={"xatol": 1e-6, "fatol": 1e-7, "maxiter": 2000})
    hand_beta, hand_vth = (float(value) for value in worst.x * scale)
    hand_error = float(np.max(np.abs(square_law_error(worst.x * scale))))

    # drain term from saturated drain voltages, at every gate voltage of the window
    slopes = []
    for gate in inside:
        lower = max(0.25, min(gates[gate] - 0.2, 0.5 * vdd))
        chosen = (drains >= lower - 1e-9) & (drains <= max(0.75 * vdd, lower + 3 * DRAIN_STEP) + 1e-9)
        if chosen.sum() < 3:
            raise FitError("too few saturated drain points for the drain term")
        slope, intercept = np.polyfit(drains[chosen], currents[0, chosen, gate], 1)
        slopes.append(slope / intercept)
    lambda_fit = np.polyfit(gates[inside] - gates[inside[0]], np.array(slopes), 2)
    drain_term = 1 + np.polyval(lambda_fit, gates[inside] - gates[inside[0]]) * drains[reference]

    # curve in the log domain inside the stated ranges, started from the square law
    low_beta, high_beta = (bound * squares for bound in RANGES["beta_per_square"][:2])
    bounds = ([np.log(low_beta), RANGES["vth"][0], RANGES["n"][0], RANGES["theta"][0]],
              [np.log(high_beta), vdd, RANGES["n"][1], RANGES["theta"][1]])
    start = (float(np.clip(np.log(hand_beta), bounds[0][0] + 1e-3, bounds[1][0] - 1e-3)), float(np.clip(hand_vth, 0.01, vdd - 0.01)),
             1.3, 0.1)

    def log_current(gate, log_beta, threshold, slope_factor, degradation):
        return np.log(ekv(gate, np.exp(log_beta), threshold, slope_factor, thermal, degradation))

    try:
        (log_beta, threshold, slope_factor, degradation), _ = curve_fit(
            log_current, gates[inside], np.log(currents[0, reference, inside] / drain_term), p0=start, bounds=bounds)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"no fit of the inversion curve: {error}") from None
    beta = float(np.exp(log_beta))
    model = ekv(gates[inside], beta, threshold, slope_factor, thermal, degradation) * drain_term
    residual = float(np.sqrt(np.mean((model / currents[0, reference, inside] - 1) ** 2)))

    # body effect from the threshold at each bias, beta and slope factor held
    thresholds = [float(threshold)]
    for bias in range(1, currents.shape[0]):
        try:
            (shifted,), _ = curve_fit(lambda gate, value: log_current(gate, log_beta, value, slope_factor, degradation), gates[inside],
                                      np.log(np.maximum(currents[bias, reference, inside], 1e-30) / drain_term), p0=(threshold,))
        except (RuntimeError, ValueError) as error:
            raise FitError(f"no threshold at the body bias: {error}") from None
        thresholds.append(float(shifted))
    biases = np.array(BODY_BIASES[:currents.shape[0]])

    def body(bias, gamma, potential):
        return thresholds[0] + gamma * (np.sqrt(potential + bias) - np.sqrt(potential))

    start, low, high = SURFACE_POTENTIAL
    try:
        (gamma, potential), _ = curve_fit(body, biases, np.array(thresholds), p0=(0.2, start),
                                          bounds=([RANGES["gamma"][0], low], [RANGES["gamma"][1], high]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"body effect: {error}") from None
    # lambda = lambda_a + lambda_b x + lambda_c x^2 in the overdrive x = V_GS - V_Th
    shifted_fit = np.polyfit(gates[inside] - threshold, np.polyval(lambda_fit, gates[inside] - gates[inside[0]]), 2)
    lambda_c, lambda_b, lambda_a = (float(value) for value in shifted_fit)

    curve = {"beta": beta, "vth": float(threshold), "n": float(slope_factor), "theta": float(degradation), "ut": thermal,
             "lambda_a": lambda_a, "lambda_b": lambda_b, "lambda_c": lambda_c, "gamma": float(gamma), "phi": float(potential),
             "residual": residual, "window_vgs": [float(gates[inside[0]]), float(gates[inside[-1]])]}
    values = {"beta": hand_beta, "vth": hand_vth, "hand_error": hand_error,
              "hand_window_vgs": [float(hand_gates[0]), float(hand_gates[-1])], "curve": curve}
    problem = device_problem(values, vdd, squares)
    if problem:
        raise FitError(f"the fit left its physical range: {problem}")
    return values


def lambda_span(curve):
    """Least and greatest drain coefficient lambda over the curve's window, in 1/V."""
    low, high = (value - curve["vth"] for value in curve["window_vgs"])
    overdrives = np.linspace(low, high, 41)
    values = curve["lambda_a"] + (curve["lambda_b"] + curve["lambda_c"] * overdrives) * overdrives
    return float(values.min()), float(values.max())


def _outside(name, value, vdd):
    low, high, unit = RANGES[name]
    high = vdd if high is None else high
    if not low <= value <= high:
        return f"is {value:g}, outside {low:g} to {high:g} {unit}".rstrip()
    return ""


def device_problem(values, vdd, squares):
    """The first entry of one device's fit that is missing or outside its physical range, or an empty string."""
    if not isinstance(values, dict) or not isinstance(values.get("curve"), dict):
        return "the entry holds no curve"
    curve = values["curve"]
    checks = [("beta", values, "beta_per_square"), ("vth", values, "vth"), ("hand_error", values, "hand_error"),
              ("curve.beta", curve, "beta_per_square"), ("curve.vth", curve, "vth"), ("curve.n", curve, "n"),
              ("curve.theta", curve, "theta"), ("curve.gamma", curve, "gamma"), ("curve.phi", curve, "phi"),
              ("curve.residual", curve, "residual"), ("curve.lambda_a", curve, None), ("curve.lambda_b", curve, None),
              ("curve.lambda_c", curve, None), ("curve.ut", curve, None)]
    for key, entry, name in checks:
        field = key.split(".")[-1]
        if field not in entry:
            return f"{key} is missing"
        if not files.finite(entry[field]):
            return f"{key} is {entry[field]!r}, not a finite number"
        if name == "beta_per_square":
            problem = _outside(name, entry[field] / squares, vdd)
            if problem:
                return f"{key} per square (beta L/W) {problem}"
        elif name:
            problem = _outside(name, entry[field], vdd)
            if problem:
                return f"{key} {problem}"
    for key, entry in (("hand_window_vgs", values), ("curve.window_vgs", curve)):
        window = entry.get(key.split(".")[-1])
        if not (isinstance(window, list) and len(window) == 2 and all(files.finite(value) for value in window)
                and 0 <= window[0] < window[1] <= vdd):
            return f"{key} is {window!r}, not a rising pair of gate voltages inside 0 to {vdd:g} V"
    for value in lambda_span(curve):
        problem = _outside("lambda", value, vdd)
        if problem:
            return f"the drain coefficient lambda {problem} inside the curve's window"
    return ""


def fit_corner(kit, corner, folder):
    return fit_sweeps(kit, corner, simulate(kit, corner, folder))


def fit_saved(kit, corner, folder):
    """Fit the sweeps that an earlier run of this corner's deck left in folder."""
    path = Path(folder) / "fit.sp"
    try:
        ran = path.read_text()
    except OSError:
        raise FitError(f"{path} is missing: the sweeps of {kit.name} {corner['name']} were never run") from None
    if ran != deck(kit, corner):
        raise FitError(f"{path} is not the deck of {kit.name} {corner['name']}, so its sweeps are not this corner's")
    return fit_sweeps(kit, corner, read_sweeps(kit, folder))


def fit_sweeps(kit, corner, sweeps):
    gates, drains, currents = sweeps
    fits = {}
    for device in DEVICES:
        for position, length in enumerate(kit.fit["lengths"]):
            try:
                values = fit_device(currents[device][:, position], gates, drains, corner["vdd"], kit.fit["width"], length, corner["temp"])
            except FitError as error:
                raise FitError(f"{kit.name} {corner['name']} {device} l={length:g}: {error}") from None
            fits.setdefault(device, {})[f"{length:g}"] = values
    return fits


def measure_kit(kit, folder, jobs=2, saved=False, runs=None):
    """fit.json's data: every device, length and corner of a kit, each corner run in RUNS/CORNER, folder/fit unless
    runs is given. With saved, the sweeps that an earlier run left there are fitted again and ngspice is not run."""
    runs = Path(runs) if runs is not None else Path(folder) / "fit"
    model_library(kit)
    spice.start()
    fitter = fit_saved if saved else fit_corner
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {corner["name"]: pool.submit(fitter, kit, corner, runs / corner["name"]) for corner in kit.corners}
        results = {name: future.result() for name, future in futures.items()}
    finally:
        # runs in flight end before the step's folder is dropped, so none writes into it afterwards
        pool.shutdown(wait=True, cancel_futures=True)
    return {"kit": kit.name, "width": kit.fit["width"], "lengths": kit.fit["lengths"], "window_a_per_square": list(WINDOW),
            "hand_window_a_per_square": list(HAND_WINDOW),
            "corners": {corner["name"]: {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                                         "devices": results[corner["name"]]} for corner in kit.corners}}


def write(data, folder):
    return files.write_text(Path(folder) / "fit.json", json.dumps(data, indent=1) + "\n")


def fit_kit(kit, folder, jobs=2):
    """Fit a kit and replace folder/fit.json only once every part has passed."""
    data = measure_kit(kit, folder, jobs)
    write(data, folder)
    return data


def data_problem(data, kit):
    """The first thing in a fit.json's data that does not fit the kit, or an empty string."""
    if not isinstance(data, dict):
        return f"holds a {type(data).__name__}, not an object"
    for key in ("kit", "width", "lengths", "corners"):
        if key not in data:
            return f"has no {key}"
    if data["kit"] != kit.name:
        return f"was fitted for kit {data['kit']!r}, not {kit.name!r}"
    if data["width"] != kit.fit["width"] or data["lengths"] != kit.fit["lengths"]:
        return f"holds W = {data['width']!r} and L = {data['lengths']!r}, not the kit's {kit.fit['width']!r} and {kit.fit['lengths']!r}"
    if not isinstance(data["corners"], dict):
        return "has no table of corners"
    for corner in kit.corners:
        name = corner["name"]
        entry = data["corners"].get(name)
        if not isinstance(entry, dict):
            return f"has no corner {name}"
        for key in ("process", "vdd", "temp"):
            if entry.get(key) != corner[key]:
                return f"corner {name} has {key} {entry.get(key)!r}, not the kit's {corner[key]!r}"
        devices = entry.get("devices")
        for device in DEVICES:
            if not isinstance(devices, dict) or not isinstance(devices.get(device), dict):
                return f"corner {name} has no {device}"
            for length in kit.fit["lengths"]:
                values = devices[device].get(f"{length:g}")
                if values is None:
                    return f"corner {name} has no {device} at l={length:g}"
                problem = device_problem(values, corner["vdd"], kit.fit["width"] / length)
                if not problem and abs(values["curve"]["ut"] - thermal_voltage(corner["temp"])) > 1e-6:
                    problem = f"curve.ut is {values['curve']['ut']:g}, not kT/q at {corner['temp']} C"
                if problem:
                    return f"corner {name} {device} l={length:g}: {problem}"
    return ""


def read(folder, kit):
    """folder/fit.json, checked against the kit: every corner, device and length, every figure inside its range."""
    path = Path(folder) / "fit.json"
    data = files.read_json(path, FitError, f"run bodweigh fit {kit.name}")
    problem = data_problem(data, kit)
    if problem:
        raise FitError(f"{path} {problem}")
    return data
