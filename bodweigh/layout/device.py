from dataclasses import dataclass

from .canvas import LayoutError, Rect


@dataclass
class Unit:
    """One drawn finger, with its terminals on metal 1, in the canvas's coordinates."""
    diff: Rect
    poly: Rect
    terminals: dict
    flipped: bool


def contact_row(kit, start, stop, size, space):
    """Contact positions that fit between start and stop, centred, on the grid."""
    count = int((stop - start + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = kit.snap_down(start + (stop - start - span) / 2)
    return [first + index * (size + space) for index in range(count)]


def source_drain_extension(kit):
    return kit.snap_up(kit.rule("diff_contact_enclosure") + kit.rule("contact_size") + kit.rule("contact_gate_space"))


def strip_width(kit):
    if kit.local:
        around_cut = kit.rule("local_cut_size") + 2 * kit.rule("met1_local_cut_enclosure")
    else:
        around_cut = kit.rule("contact_size") + 2 * kit.rule("met1_contact_enclosure")
    around_via = kit.rule("via1_size") + 2 * kit.rule("met1_via1_enclosure")
    return kit.snap_up(max(around_cut, around_via, kit.rule("met1_width")))


def unit_width(kit, l):
    return 2 * source_drain_extension(kit) + l


class _Mirror:
    """Maps the finger's own x (source on the left) to the canvas, flipped or not."""

    def __init__(self, x0, y0, width, flipped, height=None):
        self.x0, self.y0, self.width, self.flipped, self.height = x0, y0, width, flipped, height

    def rect(self, x0, y0, x1, y1):
        if self.flipped:
            x0, x1 = self.width - x1, self.width - x0
        if self.height is not None:
            y0, y1 = self.height - y1, self.height - y0
        return Rect(round(self.x0 + x0, 6), round(self.y0 + y0, 6), round(self.x0 + x1, 6), round(self.y0 + y1, 6))


def draw_unit(canvas, x0, y0, w, l, flipped=False, upside_down=False, device="nmos"):
    """An NMOS or PMOS finger of w by l with its diffusion's lower left corner at x0, y0 (implant drawn by the array).

    The gate contact is above the diffusion, or below it when upside_down."""
    kit = canvas.kit
    size, space = kit.rule("contact_size"), kit.rule("contact_space")
    enclosure = kit.rule("diff_contact_enclosure")
    extension = source_drain_extension(kit)
    width = 2 * extension + l
    place = _Mirror(x0, y0, width, flipped, w if upside_down else None)
    if w < kit.rule("diff_width") or l < kit.rule("poly_width"):
        raise LayoutError(f"unit w={w} l={l} is below the kit's minimum")

    diff = canvas.box("diff", place.rect(0, 0, width, w))

    # source and drain columns
    rows = contact_row(kit, enclosure, w - enclosure, size, space)
    if not rows:
        raise LayoutError(f"unit w={w} holds no contact")
    columns = {"left": (enclosure, enclosure + size), "right": (width - enclosure - size, width - enclosure)}
    strip = strip_width(kit)
    terminals, local_strips = {}, {}
    local_top = 0.0
    for side, (cx0, cx1) in columns.items():
        for y in rows:
            canvas.box("contact", place.rect(cx0, y, cx1, y + size))
        if kit.local:
            end = kit.rule("local_contact_enclosure_end")
            local = (cx0, rows[0] - end, cx1, rows[-1] + size + end)
            canvas.box(kit.local, place.rect(*local))
            local_top = local[3]
            cut, cut_space = kit.rule("local_cut_size"), kit.rule("local_cut_space")
            cuts = contact_row(kit, local[1], local[3], cut, cut_space)
            for y in cuts:
                canvas.box(kit.stack["local_cut"], place.rect(cx0, y, cx1, y + cut))
            metal_end = kit.rule("met1_local_cut_enclosure_end")
            low, high = cuts[0] - metal_end, cuts[-1] + cut + metal_end
        else:
            metal_end = kit.rule("met1_contact_enclosure_end")
            low, high = rows[0] - metal_end, rows[-1] + size + metal_end
        middle = (cx0 + cx1) / 2
        local_strips[side] = (kit.snap_down(middle - strip / 2), kit.snap_up(middle + strip / 2))
        terminals[side] = canvas.box("met1", place.rect(local_strips[side][0], kit.snap_down(low), local_strips[side][1], kit.snap_up(high)))

    # gate with its contacts above the diffusion
    gate_x0, gate_x1 = extension, extension + l
    poly_enclosure = kit.rule("poly_contact_enclosure")
    bottom = w + kit.rule("poly_contact_diff_space" if device == "nmos" else "poly_contact_pdiff_space")
    if kit.local:
        bottom = max(bottom, local_top + kit.rule("local_space"))
    bottom = kit.snap_up(bottom)
    # gate metal stays clear of the source and drain strips
    room = (local_strips["left"][1] + kit.rule("met1_space"), local_strips["right"][0] - kit.rule("met1_space"))
    start, stop = gate_x0 + poly_enclosure, gate_x1 - poly_enclosure
    if not kit.local:
        start = max(start, room[0] + kit.rule("met1_contact_enclosure_end"))
        stop = min(stop, room[1] - kit.rule("met1_contact_enclosure_end"))
    gate_contacts = contact_row(kit, start, stop, size, space)
    if not gate_contacts:
        raise LayoutError(f"unit l={l} is too short for a gate contact")
    for x in gate_contacts:
        canvas.box("contact", place.rect(x, bottom, x + size, bottom + size))
    poly_top = kit.snap_up(bottom + size + kit.rule("poly_contact_enclosure_end"))
    poly = canvas.box("poly", place.rect(gate_x0, -kit.rule("poly_endcap"), gate_x1, poly_top))
    contacts = (gate_contacts[0], bottom, gate_contacts[-1] + size, bottom + size)
    if "npc" in kit.layers:
        grow = kit.rule("npc_contact_enclosure")
        npc = [contacts[0] - grow, contacts[1] - grow, contacts[2] + grow, contacts[3] + grow]
        shortfall = kit.rule("npc_width") - (npc[2] - npc[0])
        if shortfall > 0:
            npc[0], npc[2] = npc[0] - kit.snap_up(shortfall / 2), npc[2] + kit.snap_up(shortfall / 2)
        canvas.box("npc", place.rect(*npc))

    if kit.local:
        end = kit.rule("local_contact_enclosure_end")
        local = (contacts[0] - end, contacts[1], contacts[2] + end, contacts[3])
        canvas.box(kit.local, place.rect(*local))
        cut, cut_space = kit.rule("local_cut_size"), kit.rule("local_cut_space")
        metal_end = kit.rule("met1_local_cut_enclosure_end")
        start, stop = max(local[0], room[0] + metal_end), min(local[2], room[1] - metal_end)
        cuts = contact_row(kit, start, stop, cut, cut_space)
        if not cuts:
            raise LayoutError(f"unit l={l} leaves no room for the gate's metal")
        for x in cuts:
            canvas.box(kit.stack["local_cut"], place.rect(x, bottom, x + cut, bottom + cut))
        pad_x0, pad_x1 = cuts[0] - metal_end, cuts[-1] + cut + metal_end
    else:
        metal_end = kit.rule("met1_contact_enclosure_end")
        pad_x0, pad_x1 = contacts[0] - metal_end, contacts[2] + metal_end
    grow = (strip - size) / 2
    gate = canvas.box("met1", place.rect(kit.snap_down(pad_x0), kit.snap_down(bottom - grow),
                                         kit.snap_up(pad_x1), kit.snap_up(bottom + size + grow)))
    if gate.width < strip:
        raise LayoutError(f"unit l={l}: the gate pad is narrower than a leg")

    return Unit(diff, poly, {"S": terminals["left"], "D": terminals["right"], "G": gate}, flipped)
