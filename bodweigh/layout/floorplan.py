from ..circuit import DUMMY, CircuitError
from .board import Board, LayoutError, nm
from .channel import Sizes, draw_stack
from .strip import Finger, finger_spans, row_reach

AREAS = ("matched units", "dummies", "steering switches", "mux gates", "decoders", "routing channels",
         "rings and tap strips", "space beside narrower rows")


def grid_units(kit, value):
    """A size in um snapped to the kit's grid, in database units."""
    return round(round(value / kit.grid) * kit.grid / kit.dbu)


class Pool:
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


def device_finger(kit, block, device, gate_side):
    """A finger drawn at its own device's width and length, which the kit's least width and length bound."""
    nets, size = device.nets, block.sizes[device.size]
    for value, rule, what in ((size["w"], "diff_width", "wide"), (size["l"], "poly_width", "long")):
        if value < kit.rule(rule) - 1e-9:
            raise LayoutError(f"{block.cell}: {device.name} is {value:g} um {what}, under {kit.rule_name(rule)} "
                              f"({kit.rule(rule):g} um)")
    return Finger(device.name, device.group, {"D": nets["D"], "G": nets["G"], "S": nets["S"]}, gate_side,
                  grid_units(kit, size["w"]), grid_units(kit, size["l"]))


def _ring_gap(kit):
    """Space between the substrate ring's tap and the N-well ring's tap: the well's enclosure of its own tap and
    its space to a P+ tap, or both implants' enclosures where they are wider."""
    step = 2 * round(kit.grid / kit.dbu)
    space = max(nm(kit, "nwell_tap_enclosure") + nm(kit, "nwell_ptap_space"), 2 * nm(kit, "implant_diff_enclosure"))
    return -(-space // step) * step


def draw_regions(kit, block, regions):
    """The board of a block whose rows the floorplan has placed in regions, with its area breakdown."""
    # every device's bulk is the net of the ring around its row
    bulks = {device.name: device for device in block.devices}
    for region in regions:
        for row in region.rows:
            for finger in row.fingers:
                device = bulks.get(finger.device)
                if device is not None and device.nets["B"] != region.net:
                    raise CircuitError(f"{block.cell}: group {device.group or device.name} has its bulk on "
                                       f"{device.nets['B']}, but the drawing ties it to {region.net}")
    board = Board(kit, block.cell)
    draw_stack(board, regions, block.ports, _ring_gap(kit))
    board.areas = areas(board, block, regions)
    board.regions = regions
    return board


def _role(block, finger):
    if finger.group == DUMMY:
        return "dummies"
    size = next(device.size for device in block.devices if device.name == finger.device)
    if size.startswith("switch"):
        return "steering switches"
    if size.startswith("gate"):
        return "mux gates"
    return "decoders" if size.startswith("logic") else "matched units"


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
