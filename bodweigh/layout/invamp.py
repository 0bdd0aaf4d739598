from ..circuit import DUMMY
from .board import LayoutError
from .channel import Region
from .floorplan import Pool, device_finger, draw_regions, grid_units
from .strip import DOWN, UP, Row

# the driver's gates and drains face the load, whose gates and drains face the driver; each ring is its rail
DRIVER_SIDES = {"VIN": UP, "VOUT": UP, "VSS": DOWN}
LOAD_SIDES = {"VOUT": DOWN, "VDD": UP}


def _row(kit, block, pool, part, dummies, sides, gate_side):
    """One row of a part's units between two dummies of its kind."""
    pattern = block.placement[part]
    (group,) = set(pattern)
    kind = dummies[0].kind
    if len(dummies) != 2 or any(device.kind != kind for device in dummies):
        raise LayoutError(f"{block.cell}: the {part} row draws two {kind} dummies, not {len(dummies)}")
    devices = [dummies[0], *(pool.take(group) for _ in pattern), dummies[1]]
    size = block.sizes[part]
    fingers = [device_finger(kit, block, device, gate_side) for device in devices]
    return Row(kind, grid_units(kit, size["w"]), grid_units(kit, size["l"]), fingers, dict(sides))


def draw(kit, block):
    """bw_invamp: the NMOS driver row in a substrate ring, and the PMOS load row in an N-well ring above it."""
    pool = Pool(block)
    dummies = [pool.take(DUMMY) for _ in block.group(DUMMY)]
    driver = _row(kit, block, pool, "driver", [device for device in dummies if device.kind == "nmos"],
                  DRIVER_SIDES, UP)
    load = _row(kit, block, pool, "load", [device for device in dummies if device.kind == "pmos"], LOAD_SIDES, DOWN)
    pool.check()
    return draw_regions(kit, block, [Region("nmos", "VSS", [driver]), Region("pmos", "VDD", [load])])
