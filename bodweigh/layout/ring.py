from .canvas import Rect
from .device import contact_row
from .router import Track


def tap_width(kit):
    return kit.snap_up(kit.rule("contact_size") + 2 * kit.rule("tap_contact_enclosure"))


def draw_ring(canvas, inner, net, implant="pimplant"):
    """A contacted tap ring just outside inner, strapped on metal 1. Returns its outer edge and its sides as tracks of net."""
    kit = canvas.kit
    width = tap_width(kit)
    size = kit.rule("contact_size")
    offset = kit.snap_down((width - size) / 2)
    outer = inner.grown(width)
    strap = kit.snap_up(max(kit.rule("met1_width"), size + 2 * kit.rule("met1_via1_enclosure")))
    if kit.local:
        strap = kit.snap_up(max(strap, kit.rule("local_cut_size") + 2 * kit.rule("met1_local_cut_enclosure_end")))
    grow = kit.snap_up((strap - size) / 2)

    tracks = []
    for name in ("bottom", "top", "left", "right"):
        horizontal = name in ("bottom", "top")
        if horizontal:
            y0 = outer.y0 if name == "bottom" else inner.y1
            tap = Rect(outer.x0, y0, outer.x1, y0 + width)
            band = Rect(outer.x0 + offset, y0 + offset, outer.x1 - offset, y0 + offset + size)
            span = (inner.x0 + offset, inner.x1 - offset)
        else:
            x0 = outer.x0 if name == "left" else inner.x1
            tap = Rect(x0, inner.y0, x0 + width, inner.y1)
            band = Rect(x0 + offset, outer.y0 + offset, x0 + offset + size, outer.y1 - offset)
            span = (inner.y0 + offset, inner.y1 - offset)
        canvas.box("tap", tap)
        if implant:
            canvas.box(implant, tap.grown(kit.rule("implant_diff_enclosure")))

        _cuts(canvas, "contact", band, span, horizontal, size, kit.rule("contact_space"))
        if kit.local:
            canvas.box(kit.local, band)
            _cuts(canvas, kit.stack["local_cut"], band, span, horizontal, kit.rule("local_cut_size"), kit.rule("local_cut_space"))
        metal = band.grown(0, grow) if horizontal else band.grown(grow, 0)
        canvas.box("met1", metal)
        tracks.append(Track(net, "met1", metal.y0, metal.y1, metal.x0, metal.x1))
    return outer, tracks


def _cuts(canvas, layer, band, span, horizontal, size, space):
    kit = canvas.kit
    for position in contact_row(kit, span[0], span[1], size, space):
        if horizontal:
            canvas.box(layer, Rect(position, band.y0, round(position + size, 6), band.y0 + size))
        else:
            canvas.box(layer, Rect(band.x0, position, band.x0 + size, round(position + size, 6)))
