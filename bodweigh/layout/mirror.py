from ..circuit import DUMMY
from .canvas import LayoutError
from .channel import Region
from .strip import DOWN, UP, Row
from .wcell import _Pool, _draw, _finger, _um

# the diode's and the gates' net faces the channel above the row, the output the one below
SIDES = {"IIN": UP, "IOUT": DOWN, "VSS": DOWN}


def draw(kit, block):
    """bw_mirror: one row of the pattern's units with a dummy at each end, in a substrate ring."""
    pattern = block.placement["pattern"]
    for group in block.groups():
        if pattern.count(group) != len(block.group(group)):
            raise LayoutError(f"{block.cell}: pattern {pattern} places {pattern.count(group)} units of group {group}, "
                              f"not its {len(block.group(group))}")
    pool = _Pool(block)
    dummies = [pool.take(DUMMY) for _ in block.group(DUMMY)]
    if len(dummies) != 2:
        raise LayoutError(f"{block.cell}: the row draws a dummy at each end, not {len(dummies)}")
    fingers = [_finger(kit, block, device, UP) for device in
               (dummies[0], *(pool.take(group) for group in pattern), dummies[1])]
    pool.check()
    unit = block.sizes["unit"]
    row = Row("nmos", _um(kit, unit["w"]), _um(kit, unit["l"]), fingers, dict(SIDES))
    return _draw(kit, block, [Region("nmos", "VSS", [row])])
