from ..circuit import DUMMY
from .board import Board
from .canvas import LayoutError
from .channel import Region, Sizes, draw_stack
from .strip import DOWN, UP, Finger, Row, finger_spans, row_reach

# kits whose rules the drawing of bw_wcell has been run against
DRAWN = ("sky130",)
PORTS = ("INP", "INN", "W0", "W1", "OUTP", "OUTN", "VDD", "VSS")
# width of the dummy rows' fingers, the narrowest that holds a contact, in um
DUMMY_W = 0.42
# space between the substrate ring and the N-well ring, in um
GAP = 1.0

# the lower half of the array, left to right, the first tail row's pins facing up and the second's down
TAIL_ROWS = ((("MT2_3", "MT2_3", "MT1", "MT1", "MT2_2", "MT2_2"), UP),
             (("MT1", "MT1", "MT2_0", "MT2_1", "MT2_3", "MT2_3"), DOWN))
PAIR_ROW = ("MC3", "MD3", "MD3", "MC3", "MC3", "MD3", "MD3", "MC3", "MA", "MB", "MB", "MA", "MA", "MB", "MB", "MA",
            "MC2", "MD2", "MD2", "MC2", "MC1", "MD1", "MC0", "MD0")
TAIL_NETS = ("VSS", "SI", "SO0", "SO1", "SO2", "SO3")
PAIR_SIDES = {"VSS": UP, "INP": UP, "INN": DOWN, "SI": UP, **{f"SO{index}": UP for index in range(4)},
              **{f"D{side}{index}": DOWN for side in "PN" for index in range(4)}}
LOGIC_N = ("INV3N", "DEC3N2", "DEC3N1", "INV1N", "DEC1N1", "DEC1N2", "INV2AN", "INV2BN")
LOGIC_P = ("INV3P", "DEC3P1", "DEC3P2", "INV1P", "DEC1P2", "DEC1P1", "INV2AP", "INV2BP")
LOGIC_NETS = ("W0", "W1", "EN1", "EN2", "EN3", "ENB1", "ENB2", "ENB3", "DEC1_M", "DEC3_M")


def _um(kit, value):
    return round(round(value / kit.grid) * kit.grid / kit.dbu)


class _Pool:
    """Hands out the devices of each group in order, and refuses a group that runs short or has some left."""

    def __init__(self, block):
        self.block = block
        self.left = {}
        for device in block.devices:
            self.left.setdefault(device.group or device.name, []).append(device)

    def take(self, group):
        if not self.left.get(group):
            raise LayoutError(f"{self.block.cell}: the floorplan places more units of {group} than the block has")
        return self.left[group].pop(0)

    def check(self):
        rest = {group: len(devices) for group, devices in self.left.items() if devices}
        if rest:
            raise LayoutError(f"{self.block.cell}: the floorplan leaves units unplaced: {rest}")


def _finger(device, gate_side):
    nets = device.nets
    return Finger(device.name, device.group, {"D": nets["D"], "G": nets["G"], "S": nets["S"]}, gate_side)


def _flip(side):
    return UP if side == DOWN else DOWN


def _array_row(kit, pool, pattern, size, sides, turned, gate_sides):
    """A row of matched units with a dummy at each end; turned, it is the image of the row about the array's centre."""
    def face(side):
        return _flip(side) if turned else side

    fingers = [_finger(device, face(gate_sides(device)))
               for device in (pool.take(group) for group in (reversed(pattern) if turned else pattern))]
    # each dummy is tied to VSS on every terminal, so that LVS drops it
    dummy = [Finger("", DUMMY, {"D": "VSS", "G": "VSS", "S": "VSS"}, face(sides["VSS"]))]
    return Row("nmos", _um(kit, size["w"]), _um(kit, size["l"]), dummy + fingers + dummy,
               {net: face(side) for net, side in sides.items()})


def _dummy_row(kit, size, count, turned):
    """A row of dummies of the tail's length, every pin facing the ring."""
    side = UP if turned else DOWN
    fingers = [Finger("", DUMMY, {"D": "VSS", "G": "VSS", "S": "VSS"}, side) for _ in range(count)]
    return Row("nmos", _um(kit, DUMMY_W), _um(kit, size["l"]), fingers, {"VSS": side})


def _switch_row(kit, block, pool):
    sizes = [block.sizes[f"switch{index}"] for index in range(4)]
    unit = min(size["w"] for size in sizes)
    fingers, end = [], "VDD"
    for side in "PN":
        for index, size in enumerate(sizes):
            count = size["w"] / unit
            if abs(count - round(count)) > 1e-9:
                raise LayoutError(f"switch {index} of w = {size['w']} um is no whole number of {unit} um fingers")
            on, off = pool.take(f"SO{side}{index}"), pool.take(f"SV{side}{index}")
            # each pair of fingers shares its drain, and each slice starts on the net the last one ended on
            first, second = (off, on) if end == "VDD" else (on, off)
            for finger in range(round(count)):
                pair = (first, second) if finger % 2 == 0 else (second, first)
                fingers += [_finger(device, UP) for device in pair]
            end = fingers[-1].nets["S"]
    nets = {"VDD": UP, "OUTP": DOWN, "OUTN": DOWN, **{f"D{side}{index}": DOWN for side in "PN" for index in range(4)}}
    return Row("pmos", _um(kit, unit), _um(kit, sizes[0]["l"]), fingers, nets)


def _logic_row(kit, block, pool, names, kind, sides):
    size = block.sizes["logic_n" if kind == "nmos" else "logic_p"]
    w = _um(kit, size["w"])
    fingers = [_finger(pool.take(name), sides["gate"]) for name in names]
    for finger in fingers:
        finger.w = w
    nets = {net: sides["column"] for net in LOGIC_NETS + ("VSS", "VDD")}
    return Row(kind, w, _um(kit, size["l"]), fingers, nets)


AREAS = ("matched units", "dummies", "steering switches", "decoder", "routing channels", "rings and tap strips",
         "space beside narrower rows")


def _role(block, finger):
    if finger.group == DUMMY:
        return "dummies"
    size = next(device.size for device in block.devices if device.name == finger.device)
    if size.startswith("switch"):
        return "steering switches"
    return "decoder" if size.startswith("logic") else "matched units"


def areas(board, block, regions):
    """Where the drawn area of the cell goes, in um2 by AREAS, adding up to its bounding box: each row's band and
    each channel take the width inside the ring, shared among fingers by the width each takes in its row."""
    kit = board.kit
    sizes = Sizes(kit)
    box = board.extent()
    found = dict.fromkeys(AREAS, 0)
    found["space beside narrower rows"] = box.width * box.height
    for region in regions:
        inner, outer = region.inner, region.outer
        found["space beside narrower rows"] -= box.width * outer.height
        found["space beside narrower rows"] += (box.width - outer.width) * outer.height
        found["rings and tap strips"] += outer.width * outer.height - inner.width * inner.height
        for c, height in enumerate(region.channels):
            taps = sizes.tap * inner.width if c in region.taps else 0
            found["routing channels"] += height * inner.width - taps
            found["rings and tap strips"] += taps
        for row in region.rows:
            below, above = row_reach(board, row)
            band = below + row.w + above
            used = 0
            for finger, span in finger_spans(kit, row):
                found[_role(block, finger)] += span * band
                used += span
            found["space beside narrower rows"] += (inner.width - used) * band
    gaps = box.height - sum(region.outer.height for region in regions)
    found["rings and tap strips"] += gaps * box.width
    found["space beside narrower rows"] -= gaps * box.width
    return {name: value * kit.dbu ** 2 for name, value in found.items()}


def gate_area(block):
    """Sum of w l over the block's devices, in um2; the drawing's dummies are not among them."""
    return sum(block.sizes[device.size]["w"] * block.sizes[device.size]["l"] for device in block.devices)


def centroids(rows):
    """The mean gate centre of every matched group, from the drawn rows."""
    found = {}
    for row in rows:
        for finger, x, y in row.places:
            if finger.group and finger.group != DUMMY:
                found.setdefault(finger.group, []).append((x, y))
    return {group: (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))
            for group, places in found.items()}


def off_centre(rows, step):
    """Why the matched groups of the rows do not share one centroid within step in x and y, or '' where they do."""
    found = centroids(rows)
    if not found:
        return "the rows hold no matched group"
    xs = [x for x, _ in found.values()]
    ys = [y for _, y in found.values()]
    if max(xs) - min(xs) <= step and max(ys) - min(ys) <= step:
        return ""
    spread = ", ".join(f"{group} at ({x}, {y})" for group, (x, y) in sorted(found.items()))
    return f"the matched groups do not share one centroid: {spread}"


def draw(kit, block):
    """bw_wcell from its description: the matched array and the decoder's NMOS in a substrate ring, and the steering
    switches and the decoder's PMOS in an N-well ring above it."""
    if kit.name not in DRAWN:
        return None
    if "pair" not in block.sizes:
        raise LayoutError(f"{block.cell}: self-cascode pair units are not drawn yet")
    pool = _Pool(block)
    pair, tail = block.sizes["pair"], block.sizes["tail"]

    def pair_gate(device):
        return UP if device.nets["G"] == "INP" else DOWN

    def tail_row(pattern, side, turned):
        return _array_row(kit, pool, pattern, tail, {net: side for net in TAIL_NETS}, turned, lambda device: side)

    lower = [tail_row(pattern, side, False) for pattern, side in TAIL_ROWS]
    middle = [_array_row(kit, pool, PAIR_ROW, pair, PAIR_SIDES, False, pair_gate),
              _array_row(kit, pool, PAIR_ROW, pair, PAIR_SIDES, True, pair_gate)]
    upper = [tail_row(pattern, side, True) for pattern, side in reversed(TAIL_ROWS)]
    count = max(len(row.fingers) for row in lower)
    array = [_dummy_row(kit, tail, count, False), *lower, *middle, *upper, _dummy_row(kit, tail, count, True)]
    logic_n = _logic_row(kit, block, pool, LOGIC_N, "nmos", {"gate": UP, "column": UP})
    logic_n.sides["VSS"] = DOWN
    logic_p = _logic_row(kit, block, pool, LOGIC_P, "pmos", {"gate": DOWN, "column": DOWN})
    switches = _switch_row(kit, block, pool)
    pool.check()
    # the decoder's PMOS stand at the end of the switches' row, their VDD pins on the ring like the switches'
    if logic_p.l != switches.l:
        raise LayoutError(f"{block.cell}: the decoder's PMOS and the switches differ in length")
    switches.fingers += logic_p.fingers
    switches.sides.update({net: side for net, side in logic_p.sides.items() if net not in switches.sides})

    board = Board(kit, block.cell)
    centre = len(array) // 2
    # tap strips keep every N diffusion near a tap, and the rows' VSS pins land on them
    taps = (centre - 2, centre, centre + 2, len(array))
    regions = [Region("nmos", "VSS", [*array, logic_n], mirror=(0, len(array) - 1), taps=taps),
               Region("pmos", "VDD", [switches])]
    draw_stack(board, regions, PORTS, _um(kit, GAP))
    board.areas = areas(board, block, regions)

    board.array = array
    wrong = off_centre(array, round(kit.grid / kit.dbu))
    if wrong:
        raise LayoutError(f"{block.cell}: {wrong}")
    return board
