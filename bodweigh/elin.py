def beta(width, length, units=1, transconductance=1.0):
    """beta = K' W/L of a group of equal units in parallel."""
    return transconductance * units * width / length


def mirror_gain(beta_1, beta_2):
    """Current gain I_out/I_in of the beta-ratio mirror, input diode beta_1 and output device beta_2."""
    return beta_2 / beta_1
