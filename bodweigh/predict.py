import math
from pathlib import Path

from . import elin, files, fit, sizing, weight

# the dc bench of the mirror: input swept 2.5 to 7.5 uA in 0.25 uA steps, output at vdd/2
MIRROR_SWEEP = [2.5e-6 + 0.25e-6 * step for step in range(21)]


# a drain term moves a gain by less than this factor from the mirror formula or the amplifier's square law
REACH = 1.5


class PredictError(Exception):
    pass


def device_fit(fits, corner, device, length):
    """A device's whole fit at a corner (the square law and its curve) and the corner's entry."""
    try:
        entry = fits["corners"][corner]
    except KeyError:
        raise PredictError(f"no fit at corner {corner!r} (fitted: {', '.join(fits.get('corners', {}))})") from None
    try:
        return entry["devices"][device][f"{length:g}"], entry
    except KeyError:
        raise PredictError(f"no {device} fit at l={length:g} for corner {corner}") from None


def mirror_betas(sizes, fits, corner, part="curve"):
    """The mirror unit's fit at a corner (part "curve" for predictions, "hand" for the square law), the corner's entry,
    and the betas of the input and output groups."""
    unit, groups = sizes["unit"], sizes["groups"]
    device, entry = device_fit(fits, corner, "nmos", unit["l"])
    device = _part(device, part)
    scale = unit["w"] / fits["width"]
    return device, entry, device["beta"] * scale * groups["A"]["units"], device["beta"] * scale * groups["B"]["units"]


def invamp_betas(sizes, fits, corner, part="curve"):
    """The driver's and load's fits at a corner, their betas and the corner's supply."""
    driver, entry = device_fit(fits, corner, "nmos", sizes["length"])
    load, _ = device_fit(fits, corner, "pmos", sizes["length"])
    driver, load = _part(driver, part), _part(load, part)
    beta_1 = driver["beta"] * sizes["driver"]["w"] / fits["width"] * sizes["driver"]["units"]
    beta_2 = load["beta"] * sizes["load"]["w"] / fits["width"] * sizes["load"]["units"]
    return driver, load, beta_1, beta_2, entry["vdd"]


def _part(device, part):
    return device["curve"] if part == "curve" else device


def mirror_gain(kit, corner, folder):
    try:
        fits = fit.read(folder, kit)
        sizes = sizing.read(folder, "mirror", kit)
    except (sizing.SizingError, fit.FitError) as error:
        raise PredictError(str(error)) from None
    device, entry, beta_1, beta_2 = mirror_betas(sizes, fits, corner)
    output_voltage = entry["vdd"] / 2
    try:
        outputs = [elin.mirror_output(device, beta_1, beta_2, current, output_voltage) for current in MIRROR_SWEEP]
        value = elin.slope(MIRROR_SWEEP, outputs)
    except (ValueError, OverflowError, ZeroDivisionError) as error:
        raise PredictError(f"mirror at {corner}: {error}") from None
    nominal = elin.mirror_gain(beta_1, beta_2)
    return _reachable("mirror", corner, value, nominal / REACH, nominal * REACH)


INPUT_STEP = 0.005
# the driver keeps this much drain voltage beyond the edge of saturation
SATURATION_MARGIN = 0.1


def _invamp_inputs(kit, corner, folder):
    try:
        fits = fit.read(folder, kit)
        sizes = sizing.read(folder, "invamp", kit)
    except (sizing.SizingError, fit.FitError) as error:
        raise PredictError(str(error)) from None
    return sizes, fits, corner


def invamp_points(sizes, fits, corner):
    """The predicted (V_in, V_out) points over the saturated range: the driver from the lower edge of its fitted window
    up to its upper edge or to SATURATION_MARGIN before it leaves saturation, whichever comes first."""
    driver, load, beta_1, beta_2, supply = invamp_betas(sizes, fits, corner)
    low, high = driver["window_vgs"]
    points = []
    for step in range(int(round((high - low) / INPUT_STEP)) + 1):
        voltage = round(low + step * INPUT_STEP, 6)
        try:
            output = elin.amplifier_output(driver, load, beta_1, beta_2, voltage, supply)
        except (ValueError, OverflowError, ZeroDivisionError) as error:
            raise PredictError(f"amplifier at {corner}: {error}") from None
        if voltage <= driver["vth"] or output < voltage - driver["vth"] + SATURATION_MARGIN:
            if points:
                break
            continue
        points.append((voltage, output))
    if len(points) < 5:
        raise PredictError(f"amplifier at {corner}: no saturated input range")
    return points


def invamp_slope(sizes, fits, corner):
    points = invamp_points(sizes, fits, corner)
    try:
        value = elin.slope([point[0] for point in points], [point[1] for point in points])
    except (ValueError, OverflowError, ZeroDivisionError) as error:
        raise PredictError(f"amplifier at {corner}: {error}") from None
    _, _, beta_1, beta_2, _ = invamp_betas(sizes, fits, corner)
    square_law = math.sqrt(beta_1 / beta_2)
    return _reachable("amplifier", corner, value, -square_law * REACH, -square_law / REACH)


def invamp_transfer(kit, corner, folder):
    return invamp_points(*_invamp_inputs(kit, corner, folder))


def invamp_range(kit, corner, folder):
    points = invamp_transfer(kit, corner, folder)
    return points[0][0], points[-1][0]


def invamp_gain(kit, corner, folder):
    return invamp_slope(*_invamp_inputs(kit, corner, folder))


def _reachable(block, corner, value, low, high):
    """value where it is finite and inside low to high, which the block's betas and drain terms allow."""
    if not math.isfinite(value) or not low <= value <= high:
        raise PredictError(f"{block} at {corner}: the predicted gain {value:.6g} lies outside {low:.4g} to {high:.4g}, "
                           "which the block can reach")
    return value


def output_window(kit, folder):
    """The cell's output window, simulated by bodweigh window on the netlists that sizing.json gives now."""
    from . import window

    try:
        return tuple(window.read(folder, kit, current=True)["window"])
    except window.WindowError as error:
        raise PredictError(str(error)) from None


def weight_gain(kit, corner, folder, code, output=None):
    """The cell's gain at weight code (a name of weight.WEIGHTS) with both outputs held at output, by default the
    middle of the output window."""
    if code not in weight.WEIGHTS:
        raise PredictError(f"weight {code!r} is not one of {', '.join(weight.WEIGHTS)}")
    try:
        fits = fit.read(folder, kit)
        sizes = sizing.read(folder, "wcell", kit)
    except (sizing.SizingError, fit.FitError) as error:
        raise PredictError(str(error)) from None
    if output is None:
        output = sum(output_window(kit, folder)) / 2
    try:
        value = weight.Cell(fits, corner, sizes["pair"], sizes["tail"]).gain(code, output)
    except (weight.ModelError, ValueError, ArithmeticError) as error:
        raise PredictError(f"weighting cell at {corner}: {error}") from None
    nominal = float(code)
    return _reachable("weighting cell", corner, value, nominal / REACH, nominal * REACH)
