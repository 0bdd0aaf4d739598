from .array import draw_row
from .canvas import Canvas, Rect
from .ring import draw_ring
from .router import Track, route, row_pins, track_width

CONNECTIONS = {"A": {"G": ("IIN", "up"), "D": ("IIN", "up"), "S": ("VSS", "down")},
               "B": {"G": ("IIN", "up"), "D": ("IOUT", "down"), "S": ("VSS", "down")}}


def draw(kit, sizing):
    canvas = Canvas(kit, sizing["cell"])
    unit = sizing["unit"]
    units, _ = draw_row(canvas, sizing["pattern"], unit["w"], unit["l"])

    # gates and input drains up, output drains and sources down
    signal, supply = row_pins(units, "VSS", "down", CONNECTIONS)

    # tracks just above and below the row
    row = canvas.bbox()
    gap, width = kit.rule("met1_space") * 2, track_width(kit)
    top = kit.snap_up(row.y1 + gap)
    bottom = kit.snap_down(row.y0 - gap)
    tracks = [Track("IIN", "met2", top, round(top + width, 6)), Track("IOUT", "met2", round(bottom - width, 6), bottom)]
    route(canvas, signal, tracks)

    # substrate ring, which is the VSS strap
    margin = kit.snap_up(max(kit.rule("diff_space"), kit.rule("met1_space")) + kit.rule("implant_diff_enclosure"))
    inner = canvas.bbox().grown(margin)
    outer, ring = draw_ring(canvas, inner, "VSS")
    route(canvas, supply, ring)

    # ports
    for track in tracks:
        canvas.label("met2", track.net, kit.snap_down(track.x0 + width / 2), kit.snap_down(track.center), track_rect(track))
    bottom_side = ring[0]
    canvas.label("met1", "VSS", kit.snap_down((bottom_side.x0 + bottom_side.x1) / 2), kit.snap_down(bottom_side.center), track_rect(bottom_side))
    return canvas


def track_rect(track):
    return Rect(track.x0, track.y0, track.x1, track.y1)
