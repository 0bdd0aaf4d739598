import math

TOLERANCE = 0.01


def single_transistor(beta, threshold):
    """Reference terms of a saturated MOS used as F or F^-1: V = V_Th and I = beta V_Th^2 / 2."""
    return {"V": threshold, "I": beta * threshold ** 2 / 2}


def differential_pair(beta, tail):
    """Reference terms of a differential pair: V = sqrt(I_T / beta) and I = I_T."""
    return {"V": math.sqrt(tail / beta), "I": tail}


def current_mode(first, second, tolerance=TOLERANCE):
    """A current-mode F^-1-F cell is linear where V_1 = V_2; its gain is then (I_2/I_1)(V_1/V_2)^2."""
    mismatch = abs(second["V"] - first["V"]) / abs(first["V"])
    return {"V_1": first["V"], "V_2": second["V"], "I_1": first["I"], "I_2": second["I"],
            "gain": second["I"] / first["I"] * (first["V"] / second["V"]) ** 2,
            "mismatch": mismatch, "linear": mismatch <= tolerance}


def weighting_cell(unit_beta, unit_tail, input_units, slices):
    """Verdict of the differential cell at each weight. slices maps a weight to its (pair units per side, tail units)."""
    first = differential_pair(unit_beta * input_units, unit_tail * input_units)
    return {weight: current_mode(first, differential_pair(unit_beta * pair, unit_tail * tail))
            for weight, (pair, tail) in slices.items()}
