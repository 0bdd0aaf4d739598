from dataclasses import dataclass

from . import predict, reference, weight as weight_model
from .circuit import DUMMY, Block
from .layout import invamp as invamp_layout
from .layout import mirror as mirror_layout
from .layout import wcell as wcell_layout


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


SLICES = (2, 2, 4, 8)
INPUT_UNITS = 8


def _logic(block, name, kind, output, inputs):
    """A static CMOS gate of own devices: inv, nand or nor, its output and inputs named."""
    low, high = "VSS", "VDD"
    if kind == "inv":
        block.add(f"{name}N", "nmos", "logic_n", output, inputs[0], low, low)
        block.add(f"{name}P", "pmos", "logic_p", output, inputs[0], high, high)
        return
    series_kind, parallel_kind = ("nmos", "pmos") if kind == "nand" else ("pmos", "nmos")
    series_rail, parallel_rail = (low, high) if kind == "nand" else (high, low)
    series_size, parallel_size = ("logic_n", "logic_p") if kind == "nand" else ("logic_p", "logic_n")
    middle = f"{name}_M"
    block.add(f"{name}{series_kind[0].upper()}1", series_kind, series_size, output, inputs[0], middle, series_rail)
    block.add(f"{name}{series_kind[0].upper()}2", series_kind, series_size, middle, inputs[1], series_rail, series_rail)
    for index, net in enumerate(inputs, 1):
        block.add(f"{name}{parallel_kind[0].upper()}{index}", parallel_kind, parallel_size, output, net, parallel_rail,
                  parallel_rail)


def _logic_sizes(logic):
    return {"logic_n": {"w": logic["nmos_w"], "l": logic["l"]}, "logic_p": {"w": logic["pmos_w"], "l": logic["l"]}}


def _unit(block, name, size, drain, gate, source, group, composite):
    """One F or F^-1 unit: a plain device, or a self-cascode with a middle node of its own."""
    if composite:
        middle = f"{name}_M"
        block.add(f"{name}B", "nmos", f"{size}_bottom", middle, gate, source, "VSS", f"{group}_BOTTOM")
        block.add(f"{name}T", "nmos", f"{size}_top", drain, gate, middle, "VSS", f"{group}_TOP")
    else:
        block.add(name, "nmos", size, drain, gate, source, "VSS", group)


def wcell(sizes):
    """bw_wcell: the F^-1 pair MA/MB on SI over the diode tail MT1, four output slices each with its own source node
    and tail on SI, PMOS steering switches that send each slice's drains to the outputs or to VDD, and the decoder."""
    pair, tail, switch = sizes["pair"], sizes["tail"], sizes["switch"]
    composite = "bottom" in pair
    units = {"tail": tail, **_logic_sizes(sizes["logic"])}
    if composite:
        units.update(pair_bottom=pair["bottom"], pair_top=pair["top"])
    else:
        units["pair"] = pair
    # every switch is drawn as fingers of the narrowest slice's width, and is described finger by finger
    units["switch"] = {"w": round(switch["w"] * min(SLICES), 6), "l": switch["l"]}
    nets = ["INP", "INN", "W0", "W1", "OUTP", "OUTN", "VDD", "VSS", "SI", "EN1", "EN2", "EN3", "ENB1", "ENB2",
            "ENB3", "DEC1_M", "DEC3_M"]
    if composite:
        nets += [f"{side}{index}_M" for index in range(1, INPUT_UNITS + 1) for side in ("MA", "MB")]
        nets += [f"{side}{slice_index}_{index}_M" for slice_index, count in enumerate(SLICES)
                 for index in range(1, count + 1) for side in ("MC", "MD")]
    nets += [f"{node}{index}" for index in range(len(SLICES)) for node in ("SO", "DP", "DN")]
    block = Block("bw_wcell", ("INP", "INN", "W0", "W1", "OUTP", "OUTN", "VDD", "VSS"), tuple(nets), units)

    # input pair and tail
    for index in range(1, INPUT_UNITS + 1):
        _unit(block, f"MA{index}", "pair", "INP", "INP", "SI", "MA", composite)
        _unit(block, f"MB{index}", "pair", "INN", "INN", "SI", "MB", composite)
    for index in range(1, INPUT_UNITS + 1):
        block.add(f"MT1_{index}", "nmos", "tail", "SI", "SI", "VSS", "VSS", "MT1")

    # output slices
    for slice_index, count in enumerate(SLICES):
        source = f"SO{slice_index}"
        for index in range(1, count + 1):
            _unit(block, f"MC{slice_index}_{index}", "pair", f"DP{slice_index}", "INP",
                  source, f"MC{slice_index}", composite)
            _unit(block, f"MD{slice_index}_{index}", "pair", f"DN{slice_index}", "INN",
                  source, f"MD{slice_index}", composite)
        for index in range(1, count + 1):
            block.add(f"MT2_{slice_index}_{index}", "nmos", "tail", source, "SI", "VSS", "VSS", f"MT2_{slice_index}")

    # steering switches; slice 0 is always on the output
    for slice_index in range(len(SLICES)):
        on, off = ("VSS", "VDD") if slice_index == 0 else (f"ENB{slice_index}", f"EN{slice_index}")
        for side, output in (("P", "OUTP"), ("N", "OUTN")):
            drain = f"D{side}{slice_index}"
            for finger in range(1, SLICES[slice_index] // min(SLICES) + 1):
                block.add(f"SO{side}{slice_index}_{finger}", "pmos", "switch", drain, on, output, "VDD")
                block.add(f"SV{side}{slice_index}_{finger}", "pmos", "switch", drain, off, "VDD", "VDD")

    # decoder: slice 1 for W1 or W0, slice 2 for W1, slice 3 for W1 and W0
    _logic(block, "DEC1", "nor", "ENB1", ("W1", "W0"))
    _logic(block, "INV1", "inv", "EN1", ("ENB1",))
    _logic(block, "INV2A", "inv", "ENB2", ("W1",))
    _logic(block, "INV2B", "inv", "EN2", ("ENB2",))
    _logic(block, "DEC3", "nand", "ENB3", ("W1", "W0"))
    _logic(block, "INV3", "inv", "EN3", ("ENB3",))
    pairs = [("MA", "MB"), *((f"MC{index}", f"MD{index}") for index in range(len(SLICES)))]
    for first, second in pairs:
        for suffix in ("_BOTTOM", "_TOP") if composite else ("",):
            block.partners.update({first + suffix: second + suffix, second + suffix: first + suffix})
    return block.check()


def cascode2(sizes):
    """bw_cascode2: one MA and one MB unit of the cell's pair on SI, the test cell of the composite unit's drawing
    and LVS; None where the pair units are plain."""
    pair = sizes["pair"]
    if "bottom" not in pair:
        return None
    units = {"pair_bottom": pair["bottom"], "pair_top": pair["top"], "dummy": pair["top"]}
    block = Block("bw_cascode2", ("INP", "INN", "SI", "VSS"), ("INP", "INN", "SI", "VSS", "MA1_M", "MB1_M"), units)
    _unit(block, "MA1", "pair", "INP", "INP", "SI", "MA", True)
    _unit(block, "MB1", "pair", "INN", "INN", "SI", "MB", True)
    for index in (1, 2):
        block.add(f"DUMMY{index}", "nmos", "dummy", "VSS", "VSS", "VSS", "VSS", DUMMY)
    block.partners.update({"MA_BOTTOM": "MB_BOTTOM", "MB_BOTTOM": "MA_BOTTOM", "MA_TOP": "MB_TOP", "MB_TOP": "MA_TOP"})
    return block.check()


def mux4(sizes):
    """bw_mux4: a transmission gate from each line of a pair to INP or INN, and a 2-to-4 decoder of the select."""
    gate, logic = sizes["gate"], sizes["logic"]
    units = {"gate_n": {"w": gate["w_n"], "l": gate["l"]}, "gate_p": {"w": gate["w_p"], "l": gate["l"]},
             **_logic_sizes(logic)}
    lines = [f"IN{index}{side}" for index in range(4) for side in ("P", "N")]
    selects = [f"SEL{index}" for index in range(4)] + [f"SELB{index}" for index in range(4)]
    nets = [*lines, "S0", "S1", "INP", "INN", "VDD", "VSS", "S0B", "S1B", *selects,
            *(f"NAND{index}_M" for index in range(4))]
    block = Block("bw_mux4", (*lines, "S0", "S1", "INP", "INN", "VDD", "VSS"), tuple(nets), units)
    for index in range(4):
        for side, node in (("P", "INP"), ("N", "INN")):
            line = f"IN{index}{side}"
            block.add(f"TG{index}{side}N", "nmos", "gate_n", line, f"SEL{index}", node, "VSS")
            block.add(f"TG{index}{side}P", "pmos", "gate_p", line, f"SELB{index}", node, "VDD")

    # select decoder
    _logic(block, "INVS0", "inv", "S0B", ("S0",))
    _logic(block, "INVS1", "inv", "S1B", ("S1",))
    for index in range(4):
        high = "S1" if index & 2 else "S1B"
        low = "S0" if index & 1 else "S0B"
        _logic(block, f"NAND{index}", "nand", f"SELB{index}", (high, low))
        _logic(block, f"INVSEL{index}", "inv", f"SEL{index}", (f"SELB{index}",))
    return block.check()


def weight(blocks):
    """bw_weight: bw_mux4 and bw_wcell, joined at INP and INN and drawn as one layout."""
    mux, cell = mux4(blocks["mux4"]), wcell(blocks["wcell"])
    lines = [f"IN{index}{side}" for index in range(4) for side in ("P", "N")]
    ports = (*lines, "S0", "S1", "W0", "W1", "OUTP", "OUTN", "VDD", "VSS")
    block = Block("bw_weight", ports, (*ports, "INP", "INN"), {})
    block.place("MUX", mux, {net: net for net in mux.ports})
    block.place("CELL", cell, {net: net for net in cell.ports})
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


def wcell_check(kit, folder, fits, sizes, corner):
    """The steered cell is linear where V_1 = V_2 at every weight (the square law of the pair unit, per side)."""
    pair = sizes["pair"].get("bottom", sizes["pair"])
    device, _ = predict.device_fit(fits, corner, "nmos", pair["l"])
    beta = device["beta"] * pair["w"] / fits["width"]
    unit_tail = weight_model.TAIL_CURRENT / INPUT_UNITS
    slices = {name: (count, count) for name, count in weight_model.WEIGHTS.items()}
    results = reference.weighting_cell(beta, unit_tail, INPUT_UNITS, slices)
    linear = all(result["linear"] for result in results.values())
    worst = max(results.values(), key=lambda result: result["mismatch"])
    verdict = "linear at every weight" if linear else "nonlinear"
    return linear, (f"{worst['V_1']:.4f}    {worst['V_2']:.4f}    {worst['I_1'] * 1e6:8.3f}  "
                    f"{worst['I_2'] * 1e6:8.3f}  -       {verdict}")


@dataclass(frozen=True)
class Entry:
    # describe takes sizing.json's blocks, so a block can hold the blocks it instantiates
    describe: object
    # draw returns None on a kit the block is not drawn on yet
    draw: object
    gain: object
    unit: str
    check: object
    # how the dc bench gives the measured gain: printed by the deck, or a transfer curve for the post script
    bench: str


BLOCKS = {
    "mirror": Entry(lambda blocks: mirror(blocks["mirror"]), mirror_layout.draw, predict.mirror_gain, "A/A",
                    mirror_check, "printed"),
    "invamp": Entry(lambda blocks: invamp(blocks["invamp"]), invamp_layout.draw, predict.invamp_gain, "V/V",
                    invamp_check, "transfer"),
    "wcell": Entry(lambda blocks: wcell(blocks["wcell"]), wcell_layout.draw, None, "", wcell_check, ""),
    "cascode2": Entry(lambda blocks: cascode2(blocks["wcell"]), wcell_layout.draw_cascode2, None, "", None, ""),
    "mux4": Entry(lambda blocks: mux4(blocks["mux4"]), wcell_layout.draw_mux, None, "", None, ""),
    "weight": Entry(weight, wcell_layout.draw_weight, predict.weight_gain, "A/A", None, "weight"),
}


def entry(name):
    try:
        return BLOCKS[name]
    except KeyError:
        raise predict.PredictError(f"no block {name!r} (known: {', '.join(BLOCKS)})") from None


def gain(kit, name, corner, folder, code=None):
    """The tool's gain of a block at a corner, from the fits and the sizing in folder; code is a weight's name."""
    kit.corner(corner)
    found = entry(name)
    if found.gain is None:
        raise predict.PredictError(f"the tool predicts no gain of {name}")
    if found.bench == "weight":
        return found.gain(kit, corner, folder, code or "1")
    return found.gain(kit, corner, folder)
