import math


def beta(width, length, units=1, transconductance=1.0):
    """beta = K' W/L of a group of equal units in parallel."""
    return transconductance * units * width / length


def mirror_gain(beta_1, beta_2):
    """Current gain I_out/I_in of the beta-ratio mirror, input diode beta_1 and output device beta_2."""
    return beta_2 / beta_1


def drain_factor(fit, gate_voltage, drain_voltage):
    """1 + lambda V_DS, with lambda taken at the overdrive clipped to the fitted window."""
    low, high = (value - fit["vth"] for value in fit["window_vgs"])
    overdrive = min(max(gate_voltage - fit["vth"], low), high)
    return 1 + (fit["lambda_a"] + (fit["lambda_b"] + fit["lambda_c"] * overdrive) * overdrive) * drain_voltage


def channel_current(fit, group_beta, gate_voltage):
    """beta/2 (V_GS - V_Th)^2 / (1 + theta (V_GS - V_Th)) in strong inversion, joined to an exponential of slope n U_T in weak inversion."""
    scale = 2 * fit["n"] * fit["ut"]
    argument = (gate_voltage - fit["vth"]) / scale
    softplus = argument + math.log1p(math.exp(-argument)) if argument > 0 else math.log1p(math.exp(argument))
    return 2 * group_beta * (fit["n"] * fit["ut"]) ** 2 * softplus ** 2 / (1 + fit["theta"] * scale * softplus)


def drain_current(fit, group_beta, gate_voltage, drain_voltage):
    return channel_current(fit, group_beta, gate_voltage) * drain_factor(fit, gate_voltage, drain_voltage)


def diode_voltage(fit, group_beta, current, iterations=80):
    """V_GS of a diode-connected group carrying current, by bisection from weak inversion to one volt of overdrive."""
    low, high = fit["vth"] - 0.5, fit["vth"] + 1.0
    if drain_current(fit, group_beta, high, high) < current:
        raise ValueError(f"{current:g} A needs more than 1 V of overdrive")
    for _ in range(iterations):
        middle = (low + high) / 2
        if drain_current(fit, group_beta, middle, middle) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def mirror_output(fit, beta_1, beta_2, input_current, output_voltage):
    """Output current of the mirror, with each device's drain term at its own drain voltage."""
    gate_voltage = diode_voltage(fit, beta_1, input_current)
    ratio = drain_factor(fit, gate_voltage, output_voltage) / drain_factor(fit, gate_voltage, gate_voltage)
    return input_current * mirror_gain(beta_1, beta_2) * ratio


def slope(inputs, outputs):
    """Least-squares slope of outputs against inputs."""
    count = len(inputs)
    if count < 2 or count != len(outputs):
        raise ValueError("a slope needs two or more matching points")
    mean_in, mean_out = sum(inputs) / count, sum(outputs) / count
    spread = sum((value - mean_in) ** 2 for value in inputs)
    if spread == 0 or not math.isfinite(spread):
        raise ValueError("the inputs do not vary")
    return sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread


def amplifier_output(driver, load, beta_1, beta_2, input_voltage, supply, iterations=80):
    """V_out of the inverting amplifier (reference paper, Fig. 3a): NMOS driver beta_1 against a diode-connected PMOS
    load beta_2 from the supply, each with its drain term at its own drain voltage."""
    low, high = 0.0, supply
    for _ in range(iterations):
        middle = (low + high) / 2
        pulled = drain_current(driver, beta_1, input_voltage, middle)
        pushed = drain_current(load, beta_2, supply - middle, supply - middle)
        if pulled > pushed:
            high = middle
        else:
            low = middle
    return (low + high) / 2
