from dataclasses import dataclass

from . import predict, reference
from .circuit import DUMMY, Block
from .layout import invamp as invamp_layout
from .layout import mirror as mirror_layout


def mirror(sizes):
    """bw_mirror: diode MI (group A) feeding MO (group B), one instance a unit, every dummy tied to VSS."""
    block = Block(sizes["cell"], ("IIN", "IOUT", "VSS"), ("IIN", "IOUT", "VSS"), {"unit": sizes["unit"]},
                  partners={"A": "B", "B": "A"}, placement={"pattern": sizes["pattern"]})
    for group, drain in (("A", "IIN"), ("B", "IOUT")):
        entry = sizes["groups"][group]
        for index in range(1, entry["units"] + 1):
            block.add(f"{entry['device']}{index}", "nmos", "unit", drain, "IIN", "VSS", "VSS", group)
    for index in (1, 2):
        block.add(f"DUMMY{index}", "nmos", "unit", "VSS", "VSS", "VSS", "VSS", DUMMY)
    return block.check()


def invamp(sizes):
    """bw_invamp: NMOS driver M1 (group N) and diode-connected PMOS load M2 (group P), dummies on their own rails."""
    length = sizes["length"]
    driver, load = sizes["driver"], sizes["load"]
    block = Block(sizes["cell"], ("VIN", "VOUT", "VDD", "VSS"), ("VIN", "VOUT", "VDD", "VSS"),
                  {"driver": {"w": driver["w"], "l": length}, "load": {"w": load["w"], "l": length}},
                  placement={"driver": "N" * driver["units"], "load": "P" * load["units"]})
    for index in range(1, driver["units"] + 1):
        block.add(f"M1_{index}", "nmos", "driver", "VOUT", "VIN", "VSS", "VSS", "N")
    for index in range(1, load["units"] + 1):
        block.add(f"M2_{index}", "pmos", "load", "VOUT", "VOUT", "VDD", "VDD", "P")
    for index in (1, 2):
        block.add(f"DUMMYN{index}", "nmos", "driver", "VSS", "VSS", "VSS", "VSS", DUMMY)
    for index in (1, 2):
        block.add(f"DUMMYP{index}", "pmos", "load", "VDD", "VDD", "VDD", "VDD", DUMMY)
    return block.check()


def mirror_check(kit, folder, fits, sizes, corner):
    device, _, beta_1, beta_2 = predict.mirror_betas(sizes, fits, corner, "hand")
    result = reference.current_mode(reference.single_transistor(beta_1, device["vth"]),
                                    reference.single_transistor(beta_2, device["vth"]))
    verdict = "linear" if result["linear"] else "nonlinear"
    return result["linear"], (f"{result['V_1']:.4f}    {result['V_2']:.4f}    "
                              f"{result['I_1'] * 1e6:8.3f}  {result['I_2'] * 1e6:8.3f}  "
                              f"{result['gain']:.3f}   {verdict}")


def invamp_check(kit, folder, fits, sizes, corner):
    """The voltage-mode amplifier is linear wherever both devices are saturated, so its range is reported."""
    driver, load, beta_1, beta_2, _ = predict.invamp_betas(sizes, fits, corner, "hand")
    first = reference.single_transistor(beta_1, driver["vth"])
    second = reference.single_transistor(beta_2, load["vth"])
    try:
        low, high = predict.invamp_range(kit, corner, folder)
        linear, verdict = True, f"linear for VIN of {low:.3f} to {high:.3f} V"
    except predict.PredictError as error:
        linear, verdict = False, f"no saturated range ({error})"
    return linear, (f"{first['V']:.4f}    {second['V']:.4f}    {first['I'] * 1e6:8.3f}  {second['I'] * 1e6:8.3f}  "
                    f"-       {verdict}")


@dataclass(frozen=True)
class Entry:
    describe: object
    draw: object
    gain: object
    unit: str
    check: object
    # how the dc bench gives the measured gain: printed by the deck, or a transfer curve for the post script
    bench: str


BLOCKS = {
    "mirror": Entry(mirror, mirror_layout.draw, predict.mirror_gain, "A/A", mirror_check, "printed"),
    "invamp": Entry(invamp, invamp_layout.draw, predict.invamp_gain, "V/V", invamp_check, "transfer"),
}


def entry(name):
    try:
        return BLOCKS[name]
    except KeyError:
        raise predict.PredictError(f"no block {name!r} (known: {', '.join(BLOCKS)})") from None


def gain(kit, name, corner, folder):
    """The tool's gain of a block at a corner, from the fits and the sizing in folder."""
    kit.corner(corner)
    return entry(name).gain(kit, corner, folder)
