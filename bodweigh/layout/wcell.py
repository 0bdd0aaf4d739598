from ..circuit import DUMMY
from ..weight import SLICES
from .board import LayoutError
from .channel import Region
from .floorplan import Pool, device_finger, draw_regions, grid_units
from .strip import DOWN, UP, Finger, Row

# width of the dummy rows' fingers, the narrowest that holds a contact, in um
DUMMY_W = 0.42

# the lower half of the array, left to right, the first tail row's pins facing up and the second's down
TAIL_ROWS = ((("MT2_3", "MT2_3", "MT1", "MT1", "MT2_2", "MT2_2"), UP),
             (("MT1", "MT1", "MT2_0", "MT2_1", "MT2_3", "MT2_3"), DOWN))
PAIR_ROW = ("MC3", "MD3", "MD3", "MC3", "MC3", "MD3", "MD3", "MC3", "MA", "MB", "MB", "MA", "MA", "MB", "MB", "MA",
            "MC2", "MD2", "MD2", "MC2", "MC1", "MD1", "MC0", "MD0")
TAIL_NETS = ("VSS", "SI", "SO0", "SO1", "SO2", "SO3")
# in the turned pair row MA and MB trade places: a run A B B A A B B A gives the net of A three drain columns and
# that of B two, so each row alone loads INP more than INN, and the two rows together give each five; the runs
# read the same either way round, so every group keeps its centroid
TURNED_PAIRS = {"MA": "MB", "MB": "MA"}
PAIR_SIDES = {"VSS": UP, "INP": UP, "INN": UP, "SI": UP, **{f"SO{index}": UP for index in range(4)},
              **{f"D{side}{index}": DOWN for side in "PN" for index in range(4)}}
LOGIC_N = ("INV3N", "DEC3N2", "DEC3N1", "INV1N", "DEC1N1", "DEC1N2", "INV2AN", "INV2BN")
LOGIC_P = ("INV3P", "DEC3P1", "DEC3P2", "INV1P", "DEC1P2", "DEC1P1", "INV2AP", "INV2BP")
LOGIC_NETS = ("W0", "W1", "EN1", "EN2", "EN3", "ENB1", "ENB2", "ENB3", "DEC1_M", "DEC3_M")

# the mux's gates in strips that share INP or INN, strips of the two sides alternating
MUX_GATES_N = ("TG0PN", "TG1PN", "TG0NN", "TG1NN", "TG2PN", "TG3PN", "TG2NN", "TG3NN")
MUX_GATES_P = tuple(name[:-1] + "P" for name in MUX_GATES_N)
MUX_LOGIC_N = ("INVS0N", "INVS1N", "INVSEL0N", "INVSEL1N", "NAND0N1", "NAND0N2", "NAND1N2", "NAND1N1",
               "INVSEL2N", "INVSEL3N", "NAND2N1", "NAND2N2", "NAND3N2", "NAND3N1")
MUX_LOGIC_P = ("INVS0P", "INVS1P", "INVSEL0P", "NAND0P1", "NAND0P2", "NAND1P2", "NAND1P1", "INVSEL1P",
               "INVSEL2P", "NAND2P1", "NAND2P2", "NAND3P2", "NAND3P1", "INVSEL3P")
MUX_NETS = (*(f"IN{index}{side}" for index in range(4) for side in "PN"), "INP", "INN", "S0", "S1", "S0B", "S1B",
            *(f"SEL{index}" for index in range(4)), *(f"SELB{index}" for index in range(4)),
            *(f"NAND{index}_M" for index in range(4)), "VSS", "VDD")


def _flip(side):
    return UP if side == DOWN else DOWN


def _composite(kit, block, pool, group, position, side):
    """The bottom and top fingers of one self-cascode unit, their middle columns facing each other: top first at
    an even position of the row and bottom first at an odd one, so that neighbouring units share their drain or
    source columns. Each finger's left net is set; the middle net comes last."""
    bottom, top = pool.take(f"{group}_BOTTOM"), pool.take(f"{group}_TOP")
    middle = bottom.nets["D"]
    fingers = [device_finger(kit, block, bottom, side), device_finger(kit, block, top, side)]
    fingers[0].left, fingers[1].left = bottom.nets["S"], middle
    if position % 2 == 0:
        fingers = fingers[::-1]
        fingers[0].left, fingers[1].left = top.nets["D"], middle
    return fingers, middle


def _array_row(kit, block, pool, pattern, size, sides, turned, gate_sides):
    """A row of matched units with a dummy at each end; turned, it is the image of the row about the array's centre.
    The dummies take the row's size, the units their own. A group with bottom and top devices is drawn as
    composite units."""
    def face(side):
        return _flip(side) if turned else side

    fingers, middles = [], []
    for position, group in enumerate(pattern):
        if f"{group}_BOTTOM" in pool.left:
            unit, middle = _composite(kit, block, pool, group, position, face(UP))
            middles.append(middle)
            fingers += unit
        else:
            device = pool.take(group)
            fingers.append(device_finger(kit, block, device, face(gate_sides(device))))
    if turned:
        # the point image: the order reversed and each finger's columns swapped
        fingers = fingers[::-1]
        for finger in fingers:
            if finger.left:
                finger.left = finger.nets["D"] if finger.left == finger.nets["S"] else finger.nets["S"]
    # each dummy is tied to VSS on every terminal, so that LVS drops it
    dummy = [Finger("", DUMMY, {"D": "VSS", "G": "VSS", "S": "VSS"}, face(sides["VSS"]))]
    row = Row("nmos", grid_units(kit, size["w"]), grid_units(kit, size["l"]), dummy + fingers + dummy,
              {**{net: face(side) for net, side in sides.items()}, **dict.fromkeys(middles)}, turned=turned)
    row.strapped = tuple(middles)
    return row


def _dummy_row(kit, size, count, turned):
    """A row of dummies of the tail's length, every pin facing the ring."""
    side = UP if turned else DOWN
    fingers = [Finger("", DUMMY, {"D": "VSS", "G": "VSS", "S": "VSS"}, side) for _ in range(count)]
    return Row("nmos", grid_units(kit, DUMMY_W), grid_units(kit, size["l"]), fingers, {"VSS": side})


def _switch_row(kit, block, pool):
    size = block.sizes["switch"]
    fingers, end = [], "VDD"
    for side in "PN":
        for index, count in enumerate(SLICES):
            names = range(1, count // min(SLICES) + 1)
            ons = [pool.take(f"SO{side}{index}_{finger}") for finger in names]
            offs = [pool.take(f"SV{side}{index}_{finger}") for finger in names]
            # each pair of fingers shares its drain, and each slice starts on the net the last one ended on; the
            # gates face down with the drains, so the enable nets share the tracks of the decoder's PMOS
            for finger, (on, off) in enumerate(zip(ons, offs)):
                pair = (off, on) if end == "VDD" else (on, off)
                if finger % 2:
                    pair = pair[::-1]
                fingers += [device_finger(kit, block, device, DOWN) for device in pair]
            end = fingers[-1].nets["S"]
    nets = {"VDD": UP, "OUTP": DOWN, "OUTN": DOWN, **{f"D{side}{index}": DOWN for side in "PN" for index in range(4)}}
    return Row("pmos", grid_units(kit, size["w"]), grid_units(kit, size["l"]), fingers, nets)


def _logic_row(kit, block, pool, names, kind, sides, nets):
    """A row of the named devices, gates and columns on the sides given, each finger at its own device's size."""
    fingers = [device_finger(kit, block, pool.take(name), sides["gate"]) for name in names]
    return Row(kind, max(finger.w for finger in fingers), min(finger.l for finger in fingers), fingers,
               {net: sides["column"] for net in nets})


def _joined(first, second):
    """One row of first's fingers followed by second's."""
    if first.kind != second.kind:
        raise LayoutError(f"a {first.kind} row and a {second.kind} row cannot be joined")
    fingers = first.fingers + second.fingers
    sides = dict(second.sides, **first.sides)
    return Row(first.kind, max(first.w, second.w), min(first.l, second.l), fingers, sides)


def _cell_rows(kit, block, pool):
    """The matched array, the decoder's NMOS row, and the steering switches with the decoder's PMOS in one row."""
    # a row of composite units takes its top devices' size, the widest
    pair, tail = block.sizes.get("pair", block.sizes.get("pair_top")), block.sizes["tail"]

    def tail_row(pattern, side, turned):
        return _array_row(kit, block, pool, pattern, tail, {net: side for net in TAIL_NETS}, turned,
                          lambda device: side)

    lower = [tail_row(pattern, side, False) for pattern, side in TAIL_ROWS]
    # INP and INN face the centre channel alike, so that their wiring matches
    middle = [_array_row(kit, block, pool, pattern, pair, PAIR_SIDES, turned, lambda device: UP)
              for pattern, turned in ((PAIR_ROW, False), (tuple(TURNED_PAIRS.get(g, g) for g in PAIR_ROW), True))]
    for row in middle:
        row.channelled = ("INP", "INN")
    upper = [tail_row(pattern, side, True) for pattern, side in reversed(TAIL_ROWS)]
    count = max(len(row.fingers) for row in lower)
    array = [_dummy_row(kit, tail, count, False), *lower, *middle, *upper, _dummy_row(kit, tail, count, True)]
    logic_n = _logic_row(kit, block, pool, LOGIC_N, "nmos", {"gate": UP, "column": UP}, LOGIC_NETS + ("VSS",))
    logic_n.sides["VSS"] = DOWN
    logic_p = _logic_row(kit, block, pool, LOGIC_P, "pmos", {"gate": DOWN, "column": DOWN}, LOGIC_NETS + ("VDD",))
    switches = _switch_row(kit, block, pool)
    # the decoder's PMOS stand at the end of the switches' row, their VDD pins on the ring like the switches'
    if logic_p.l != switches.l:
        raise LayoutError(f"{block.cell}: the decoder's PMOS and the switches differ in length")
    return array, logic_n, _joined(switches, logic_p)


def _mux_rows(kit, block, pool):
    """The mux's NMOS and PMOS rows: its transmission gates, then its decoder, every pin but the supply's facing up."""
    rows = []
    for kind, gates, logic, supply in (("nmos", MUX_GATES_N, MUX_LOGIC_N, "VSS"),
                                       ("pmos", MUX_GATES_P, MUX_LOGIC_P, "VDD")):
        gate_row = _logic_row(kit, block, pool, gates, kind, {"gate": UP, "column": UP}, MUX_NETS)
        logic_row = _logic_row(kit, block, pool, logic, kind, {"gate": UP, "column": UP}, MUX_NETS)
        row = _joined(gate_row, logic_row)
        row.sides[supply] = DOWN
        rows.append(row)
    return rows


def _cell_regions(array, logic_n, switches):
    centre = len(array) // 2
    # tap strips keep every N diffusion near a tap, and the rows' VSS pins land on them
    taps = (centre - 2, centre, centre + 2, len(array))
    return [Region("nmos", "VSS", [*array, logic_n], mirror=(0, len(array) - 1), taps=taps),
            Region("pmos", "VDD", switches)]


def draw(kit, block):
    """bw_wcell from its description: the matched array and the decoder's NMOS in a substrate ring, and the steering
    switches and the decoder's PMOS in an N-well ring above it."""
    pool = Pool(block)
    array, logic_n, switches = _cell_rows(kit, block, pool)
    pool.check()
    return draw_regions(kit, block, _cell_regions(array, logic_n, [switches]))


def draw_cascode2(kit, block):
    """bw_cascode2: one row of an MA and an MB composite unit between two dummies, in a substrate ring."""
    pool = Pool(block)
    row = _array_row(kit, block, pool, ("MA", "MB"), block.sizes["pair_top"],
                     {"VSS": DOWN, "INP": UP, "INN": UP, "SI": UP}, False, lambda device: UP)
    for dummy in (row.fingers[0], row.fingers[-1]):
        pool.take(DUMMY)
    pool.check()
    return draw_regions(kit, block, [Region("nmos", "VSS", [row])])


def draw_mux(kit, block):
    """bw_mux4 alone: its NMOS row in a substrate ring and its PMOS row in an N-well ring above it."""
    pool = Pool(block)
    rows = _mux_rows(kit, block, pool)
    pool.check()
    return draw_regions(kit, block, [Region("nmos", "VSS", [rows[0]]), Region("pmos", "VDD", [rows[1]])])


def draw_weight(kit, block):
    """bw_weight whole: the mux's NMOS beside the cell's decoder in the substrate ring, and its PMOS row under the
    steering switches in the N-well ring."""
    flat = block.flattened()
    pool = Pool(flat)
    array, logic_n, switches = _cell_rows(kit, flat, pool)
    mux_n, mux_p = _mux_rows(kit, flat, pool)
    pool.check()
    return draw_regions(kit, flat, _cell_regions(array, _joined(logic_n, mux_n), [mux_p, switches]))


def gate_area(block):
    """Sum of w l over the block's devices, in um2; the drawing's dummies are not among them."""
    return sum(block.sizes[device.size]["w"] * block.sizes[device.size]["l"] for device in block.devices)

