from .array import draw_row
from .canvas import Canvas, LayoutError, Rect
from .ring import draw_ring
from .router import Track, route, row_pins, track_width

# the input track lies above the row, the output track and the substrate ring below
SIDES = {"IIN": "up", "IOUT": "down", "VSS": "down"}
SUPPLY = "VSS"


def draw(kit, block):
    canvas = Canvas(kit, block.cell)
    unit = block.sizes["unit"]
    pattern = block.placement["pattern"]
    for group in block.groups():
        if pattern.count(group) != len(block.group(group)):
            raise LayoutError(f"{block.cell}: pattern {pattern} places {pattern.count(group)} units of group {group}, "
                              f"not its {len(block.group(group))}")
    if len(block.tied(SUPPLY)) != 2:
        raise LayoutError(f"{block.cell}: the row draws a dummy at each end, not {len(block.tied(SUPPLY))}")
    units, _ = draw_row(canvas, pattern, unit["w"], unit["l"])
    terminals = {group: block.connections(group, SIDES, SUPPLY) for group in block.groups()}
    signal, supply = row_pins(units, SUPPLY, "down", terminals)

    # tracks just above and below the row
    row = canvas.bbox()
    gap, width = kit.rule("met1_space") * 2, track_width(kit)
    top = kit.snap_up(row.y1 + gap)
    bottom = kit.snap_down(row.y0 - gap)
    above, below = ([net for net in block.nets if SIDES[net] == side and net != SUPPLY] for side in ("up", "down"))
    if len(above) != 1 or len(below) != 1:
        raise LayoutError(f"{block.cell}: the row has one track above and one below, not {above} and {below}")
    tracks = [Track(above[0], "met2", top, round(top + width, 6)),
              Track(below[0], "met2", round(bottom - width, 6), bottom)]
    route(canvas, signal, tracks)

    # substrate ring, which is the VSS strap
    margin = kit.snap_up(max(kit.rule("diff_space"), kit.rule("met1_space")) + kit.rule("implant_diff_enclosure"))
    inner = canvas.bbox().grown(margin)
    outer, ring = draw_ring(canvas, inner, SUPPLY)
    route(canvas, supply, ring)

    # ports
    for track in tracks:
        canvas.label("met2", track.net, kit.snap_down(track.x0 + width / 2), kit.snap_down(track.center), track_rect(track))
    bottom_side = ring[0]
    middle = kit.snap_down((bottom_side.x0 + bottom_side.x1) / 2)
    canvas.label("met1", SUPPLY, middle, kit.snap_down(bottom_side.center), track_rect(bottom_side))
    return canvas


def track_rect(track):
    return Rect(track.x0, track.y0, track.x1, track.y1)
