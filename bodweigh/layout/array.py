from .canvas import LayoutError, Rect
from .device import draw_unit, strip_width, unit_width

DUMMY = "D"


def row_order(pattern):
    """The pattern with a dummy at each end of the row."""
    return DUMMY + pattern + DUMMY


def centroids(pattern):
    """Mean position of every group in a 1-D pattern, dummies left out."""
    places = {}
    for index, group in enumerate(pattern):
        if group != DUMMY:
            places.setdefault(group, []).append(index)
    return {group: sum(indices) / len(indices) for group, indices in places.items()}


def orientations(order):
    """Every other finger is mirrored, so each group holds both orientations where its count is even."""
    return [index % 2 == 1 for index in range(len(order))]


def unit_gap(kit):
    """Diffusion spacing between fingers, wide enough that their metal 1 strips keep apart too."""
    overhang = max(0.0, (strip_width(kit) - kit.rule("contact_size")) / 2 - kit.rule("diff_contact_enclosure"))
    return kit.snap_up(max(kit.rule("diff_space"), kit.rule("met1_space") + 2 * overhang))


def draw_row(canvas, pattern, w, l, device="nmos", x0=0.0, y0=0.0, upside_down=False):
    """One row of fingers in the given order, with the implant drawn over the whole row."""
    kit = canvas.kit
    order = row_order(pattern)
    pitch = unit_width(kit, l) + unit_gap(kit)
    units = []
    for index, (group, flipped) in enumerate(zip(order, orientations(order))):
        unit = draw_unit(canvas, round(x0 + index * pitch, 6), y0, w, l, flipped, upside_down, device)
        units.append((group, unit))
    if not units:
        raise LayoutError("empty row")
    implant_layer = kit.devices[device]["implant"]
    if not implant_layer:
        return units, pitch
    enclosure = kit.rule("implant_diff_enclosure") if device == "nmos" else max(kit.rule("implant_diff_enclosure"), kit.rule("implant_gate_enclosure"))
    first, last = units[0][1].diff, units[-1][1].diff
    implant = Rect(first.x0, first.y0, last.x1, last.y1).grown(enclosure)
    if implant.height < kit.rule("implant_width"):
        implant = implant.grown(0, kit.snap_up((kit.rule("implant_width") - implant.height) / 2))
    canvas.box(implant_layer, implant)
    return units, pitch
