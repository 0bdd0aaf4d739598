from ..circuit import DUMMY
from .board import LayoutError
from .channel import Region
from .floorplan import Pool, device_finger, draw_regions, grid_units
from .strip import DOWN, UP, Row

# the diode's and the gates' net faces the channel above the row, the output the one below
SIDES = {"IIN": UP, "IOUT": DOWN, "VSS": DOWN}


def draw(kit, block):
    """bw_mirror: one row of the pattern's units with a dummy at each end, in a substrate ring."""
    pattern = block.placement["pattern"]
    for group in block.groups():
        if pattern.count(group) != len(block.group(group)):
            raise LayoutError(f"{block.cell}: pattern {pattern} places {pattern.count(group)} units of group {group}, "
                              f"not its {len(block.group(group))}")
    pool = Pool(block)
    dummies = [pool.take(DUMMY) for _ in block.group(DUMMY)]
    if len(dummies) != 2:
        raise LayoutError(f"{block.cell}: the row draws a dummy at each end, not {len(dummies)}")
    fingers = [device_finger(kit, block, device, UP) for device in
               (dummies[0], *(pool.take(group) for group in pattern), dummies[1])]
    pool.check()
    unit = block.sizes["unit"]
    row = Row("nmos", grid_units(kit, unit["w"]), grid_units(kit, unit["l"]), fingers, dict(SIDES))
    return draw_regions(kit, block, [Region("nmos", "VSS", [row])])
