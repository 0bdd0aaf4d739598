import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

DEVICES = ("nmos", "pmos")
BODY_BIASES = (0.0, 0.2, 0.4)
GATE_STEP = 0.01
DRAIN_STEP = 0.05
# current density window (I_D L / W) in which the blocks' devices run
WINDOW = (0.2e-6, 4e-6)
# start and bounds of the surface potential 2 phi_F in the body-effect fit
SURFACE_POTENTIAL = (0.8, 0.4, 1.4)
TIMEOUT_SECONDS = 600


class FitError(Exception):
    pass


def model_library(kit):
    library = Path(os.path.expandvars(kit.models["library"]))
    if "$" in str(library) or not library.is_file():
        raise FitError(f"kit {kit.name}: model file {library} is missing")
    return library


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
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck",
                                                  *(os.path.expandvars(line) for line in kit.models.get("init", []))]) + "\n")
    (folder / "fit.sp").write_text(deck(kit, corner))
    try:
        done = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise FitError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise FitError(f"ngspice timed out on {folder / 'fit.sp'}") from None
    (folder / "fit.out").write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).split("\n")
               if line.lower().startswith(("error", "fatal")) or "could not find" in line.lower()]
    if done.returncode != 0 or trouble:
        raise FitError(f"ngspice failed on {folder / 'fit.sp'}: {'; '.join(trouble[:3]) or f'exit {done.returncode}'}")

    return read_sweeps(kit, folder)


def read_sweeps(kit, folder):
    folder = Path(folder)
    count = len(kit.fit["lengths"])
    result, gates, drains = {}, None, None
    for index in range(len(BODY_BIASES)):
        path = folder / f"sweep{index}.txt"
        if not path.is_file():
            raise FitError(f"ngspice wrote no {path}")
        try:
            rows = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise FitError(f"{path} can't be read: {error}") from None
        # the gate sweep restarts at every drain step
        if rows.shape[1] != 2 + 2 * count:
            raise FitError(f"{path} holds {rows.shape[1]} columns, not {2 + 2 * count}")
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


def fit_device(currents, gates, drains, vdd, width, length):
    """Square-law fit with a drain term: I_D = beta/2 (V_GS - V_Th)^2 (1 + lambda (V_DS)), lambda linear in overdrive.

    currents is array[bias, drain, gate] of one device."""
    if not np.all(np.isfinite(currents)):
        raise FitError("the sweep holds values that are not finite")
    reference = int(np.argmin(np.abs(drains - vdd / 2)))
    density = currents[0, reference] * length / width
    inside = np.flatnonzero((density >= WINDOW[0]) & (density <= WINDOW[1]))
    if len(inside) < 5 or np.any(np.diff(currents[0, reference, inside]) <= 0):
        raise FitError(f"no rising sweep in the window of {WINDOW[0]:g} to {WINDOW[1]:g} A per square")

    # drain term from saturated drain voltages, at every gate voltage of the window
    slopes = []
    for gate in inside:
        lower = max(0.25, min(gates[gate] - 0.2, 0.5 * vdd))
        chosen = (drains >= lower - 1e-9) & (drains <= max(0.75 * vdd, lower + 3 * DRAIN_STEP) + 1e-9)
        if chosen.sum() < 3:
            raise FitError("too few saturated drain points for the drain term")
        slope, intercept = np.polyfit(drains[chosen], currents[0, chosen, gate], 1)
        slopes.append(slope / intercept)
    slopes = np.array(slopes)

    # beta and V_Th from the current with the drain term taken out
    lambda_fit = np.polyfit(gates[inside], slopes, 1)
    bare = currents[0, reference, inside] / (1 + np.polyval(lambda_fit, gates[inside]) * drains[reference])
    root_slope, root_intercept = np.polyfit(gates[inside], np.sqrt(bare), 1)
    if root_slope <= 0:
        raise FitError("sqrt(I_D) does not rise with V_GS")
    beta = 2 * root_slope ** 2
    threshold = -root_intercept / root_slope
    lambda_a = float(np.polyval(lambda_fit, threshold))
    lambda_b = float(lambda_fit[0])

    model = beta / 2 * (gates[inside] - threshold) ** 2 * (1 + (lambda_a + lambda_b * (gates[inside] - threshold)) * drains[reference])
    residual = float(np.sqrt(np.mean((model / currents[0, reference, inside] - 1) ** 2)))

    # body effect from the threshold at each bias
    thresholds = []
    for bias in range(currents.shape[0]):
        root = np.sqrt(currents[bias, reference, inside] / (1 + np.polyval(lambda_fit, gates[inside]) * drains[reference]))
        slope, intercept = np.polyfit(gates[inside], root, 1)
        thresholds.append(-intercept / slope)
    if currents.shape[0] < 3:
        raise FitError("the body effect needs three source-bulk voltages")
    biases = np.array(BODY_BIASES[:currents.shape[0]])

    def body(bias, gamma, potential):
        return thresholds[0] + gamma * (np.sqrt(potential + bias) - np.sqrt(potential))

    start, low, high = SURFACE_POTENTIAL
    try:
        (gamma, potential), _ = curve_fit(body, biases, np.array(thresholds), p0=(0.2, start), bounds=([0, low], [3, high]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"body effect: {error}") from None

    values = {"beta": float(beta), "vth": float(threshold), "lambda_a": lambda_a, "lambda_b": lambda_b,
              "gamma": float(gamma), "phi": float(potential), "residual": residual,
              "window_vgs": [float(gates[inside[0]]), float(gates[inside[-1]])]}
    if not all(math.isfinite(value) for value in values.values() if isinstance(value, float)):
        raise FitError("the fit gave values that are not finite")
    return values


def fit_corner(kit, corner, folder):
    gates, drains, currents = simulate(kit, corner, folder)
    fits = {}
    for device in DEVICES:
        for position, length in enumerate(kit.fit["lengths"]):
            try:
                values = fit_device(currents[device][:, position], gates, drains, corner["vdd"], kit.fit["width"], length)
            except FitError as error:
                raise FitError(f"{kit.name} {corner['name']} {device} l={length:g}: {error}") from None
            fits.setdefault(device, {})[f"{length:g}"] = values
    return fits


def fit_kit(kit, folder, jobs=2):
    """Fit every device, length and corner of a kit and write folder/fit.json, or nothing if any part fails."""
    folder = Path(folder)
    target = folder / "fit.json"
    target.unlink(missing_ok=True)
    model_library(kit)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner["name"]: pool.submit(fit_corner, kit, corner, folder / "fit" / corner["name"]) for corner in kit.corners}
        results = {name: future.result() for name, future in futures.items()}
    data = {"kit": kit.name, "width": kit.fit["width"], "lengths": kit.fit["lengths"], "window_a_per_square": list(WINDOW),
            "corners": {corner["name"]: {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                                         "devices": results[corner["name"]]} for corner in kit.corners}}
    partial = folder / "fit.json.part"
    partial.write_text(json.dumps(data, indent=1) + "\n")
    partial.replace(target)
    return data


def read(folder):
    path = Path(folder) / "fit.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path} is missing: run bodweigh fit first") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path} can't be read: {error}") from None
