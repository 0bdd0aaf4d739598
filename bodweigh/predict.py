from . import elin, sizing

CORNERS = ("tt", "ss_hot_low", "ff_cold_high", "sf", "fs")


class PredictError(Exception):
    pass


def gain(kit, block, corner, folder):
    """The tool's gain of a block. Until the fits land, beta comes from the drawn W/L alone, so every corner reads the same."""
    if corner not in CORNERS:
        raise PredictError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    if block != "mirror":
        raise PredictError(f"no prediction for block {block!r}")
    try:
        sizes = sizing.read(folder, block)
    except sizing.SizingError as error:
        raise PredictError(str(error)) from None
    unit, groups = sizes["unit"], sizes["groups"]
    beta_in = elin.beta(unit["w"], unit["l"], groups["A"]["units"])
    beta_out = elin.beta(unit["w"], unit["l"], groups["B"]["units"])
    return elin.mirror_gain(beta_in, beta_out)
