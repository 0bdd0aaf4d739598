from . import elin, fit, sizing

# the dc bench of the mirror: input swept 2.5 to 7.5 uA in 0.25 uA steps, output at vdd/2
MIRROR_SWEEP = [2.5e-6 + 0.25e-6 * step for step in range(21)]


class PredictError(Exception):
    pass


def device_fit(fits, corner, device, length):
    try:
        entry = fits["corners"][corner]
    except KeyError:
        raise PredictError(f"no fit at corner {corner!r} (fitted: {', '.join(fits.get('corners', {}))})") from None
    try:
        return entry["devices"][device][f"{length:g}"], entry
    except KeyError:
        raise PredictError(f"no {device} fit at l={length:g} for corner {corner}") from None


def mirror_gain(kit, corner, folder):
    try:
        sizes = sizing.read(folder, "mirror")
        fits = fit.read(folder)
    except (sizing.SizingError, fit.FitError) as error:
        raise PredictError(str(error)) from None
    unit, groups = sizes["unit"], sizes["groups"]
    device, entry = device_fit(fits, corner, "nmos", unit["l"])
    scale = unit["w"] / fits["width"]
    beta_1 = device["beta"] * scale * groups["A"]["units"]
    beta_2 = device["beta"] * scale * groups["B"]["units"]
    output_voltage = entry["vdd"] / 2
    try:
        outputs = [elin.mirror_output(device, beta_1, beta_2, current, output_voltage) for current in MIRROR_SWEEP]
        return elin.slope(MIRROR_SWEEP, outputs)
    except ValueError as error:
        raise PredictError(f"mirror at {corner}: {error}") from None


def gain(kit, block, corner, folder):
    """The tool's gain of a block at a corner, from the fits and the sizing in folder."""
    kit.corner(corner)
    if block == "mirror":
        return mirror_gain(kit, corner, folder)
    raise PredictError(f"no prediction for block {block!r}")
