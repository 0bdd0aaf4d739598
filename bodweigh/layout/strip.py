from dataclasses import dataclass, field

from .board import LayoutError, Rect, nm

UP, DOWN = "up", "down"


def contact_row(kit, start, stop, size, space):
    """Contact positions that fit between start and stop, centred, on the grid."""
    count = int((stop - start + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = kit.snap_down(start + (stop - start - span) / 2)
    return [first + index * (size + space) for index in range(count)]


@dataclass
class Finger:
    """One gate of a strip: the device it belongs to (with its group), its nets, the side of its gate contact, and
    its width and length where they are not the row's."""
    device: str
    group: str
    nets: dict
    gate_side: str = UP
    w: int = 0
    l: int = 0
    # the net of the finger's left column where the drawing sets it, such as a composite unit's middle
    left: str = ""


@dataclass
class Pin:
    """A terminal on metal 1 that a leg joins to its net's track on the given side."""
    net: str
    rect: Rect
    side: str
    kind: str = "column"


@dataclass
class Row:
    """A row of fingers, which take the row's w and l unless they have their own; sides gives the side each net's
    pins face, and x, y the lower left corner of its diffusion once drawn."""
    kind: str
    w: int
    l: int
    fingers: list
    sides: dict
    column: int = 0
    # nets whose source and drain pins go to the channel, never to the tracks over the row
    channelled: tuple = ()
    # a turned row aligns its fingers' tops, as the point image of a row that aligns their bottoms
    turned: bool = False
    # nets whose columns in the row are joined by a metal 1 strap and reach no track
    strapped: tuple = ()
    x: int = 0
    y: int = 0
    pins: list = field(default_factory=list)


def _units(kit, value):
    return round(value / kit.dbu)


def _up(kit, value):
    grid = round(kit.grid / kit.dbu)
    return -(-value // grid) * grid


def column_width(kit, l):
    """Width of a source or drain column: the contact with its gate spacing, widened where a short gate's pad and a
    column's metal 1 would come too close."""
    size = nm(kit, "contact_size")
    columns = size + 2 * nm(kit, "contact_gate_space")
    strip = _strip(kit)
    metal = 2 * (strip // 2 + nm(kit, "met1_space") + strip // 2) - l
    local = 2 * (size // 2 + nm(kit, "local_space") + size // 2) - l if kit.local else 0
    width = max(columns, metal, local)
    return -(-width // (2 * round(kit.grid / kit.dbu))) * 2 * round(kit.grid / kit.dbu)


def _strip(kit):
    if kit.local:
        around_cut = nm(kit, "local_cut_size") + 2 * nm(kit, "met1_local_cut_enclosure")
    else:
        around_cut = nm(kit, "contact_size") + 2 * nm(kit, "met1_contact_enclosure")
    around_via = nm(kit, "via1_size") + 2 * nm(kit, "met1_via1_enclosure")
    width = max(around_cut, around_via, nm(kit, "met1_width"))
    return _up(kit, width + width % 2)


def _cuts(kit, start, stop, size, space):
    scale = kit.dbu
    return [_units(kit, value) for value in contact_row(kit, start * scale, stop * scale, size * scale, space * scale)]


def draw_column(cell, kit, w, width):
    """A contacted source or drain column of height w, its metal 1 strip the terminal 'c'."""
    size = nm(kit, "contact_size")
    cell.box("diff", Rect(0, 0, width, w))
    x0 = (width - size) // 2
    enclosure = nm(kit, "diff_contact_enclosure")
    rows = _cuts(kit, enclosure, w - enclosure, size, nm(kit, "contact_space"))
    if not rows:
        raise LayoutError(f"a column {w * kit.dbu:.3f} um high holds no contact")
    for y in rows:
        cell.box("contact", Rect(x0, y, x0 + size, y + size))
    if kit.local:
        end = nm(kit, "local_contact_enclosure_end")
        local = Rect(x0, rows[0] - end, x0 + size, rows[-1] + size + end)
        cell.box(kit.local, local, "c")
        cut, cut_space = nm(kit, "local_cut_size"), nm(kit, "local_cut_space")
        cuts = _cuts(kit, local.y0, local.y1, cut, cut_space)
        for y in cuts:
            cell.box(kit.stack["local_cut"], Rect(x0, y, x0 + cut, y + cut))
        metal_end = nm(kit, "met1_local_cut_enclosure_end")
        low, high = cuts[0] - metal_end, cuts[-1] + cut + metal_end
    else:
        metal_end = nm(kit, "met1_contact_enclosure_end")
        low, high = rows[0] - metal_end, rows[-1] + size + metal_end
    strip = _strip(kit)
    middle = width // 2
    short = _up(kit, round(kit.rule("met1_area") / kit.dbu ** 2) // strip + 1) - (high - low)
    if short > 0:
        low, high = low - _up(kit, short // 2), high + _up(kit, short // 2)
    cell.box("met1", Rect(middle - strip // 2, low, middle + strip // 2, high), "c")


def draw_finger(cell, kit, w, l, kind):
    """A gate of length l over diffusion w high, its contact above the diffusion; poly, pad and metal are 'g'."""
    size = nm(kit, "contact_size")
    cell.box("diff", Rect(0, 0, l, w))
    space = nm(kit, "poly_contact_diff_space" if kind == "nmos" else "poly_contact_pdiff_space")
    bottom = _up(kit, w + space)
    x0 = _up(kit, (l - size) // 2)
    contact = Rect(x0, bottom, x0 + size, bottom + size)
    cell.box("contact", contact)
    enclosure, end = nm(kit, "poly_contact_enclosure"), nm(kit, "poly_contact_enclosure_end")
    top = contact.y1 + end
    head = Rect(min(0, contact.x0 - enclosure), contact.y0 - end, max(l, contact.x1 + enclosure), top)
    cell.box("poly", Rect(0, -nm(kit, "poly_endcap"), l, head.y0), "g")
    cell.box("poly", head, "g")
    if "npc" in kit.layers:
        grow = nm(kit, "npc_contact_enclosure")
        cell.box("npc", Rect(contact.x0 - grow, contact.y0 - grow, contact.x1 + grow, contact.y1 + grow))
    if kit.local:
        # local interconnect and metal 1 reach past the cut along the gate, so the pad stays narrow across it
        area_end = _up(kit, _units(kit, (kit.rule("local_area") / kit.rule("contact_size")
                                         - kit.rule("contact_size")) / 2))
        local_end = max(nm(kit, "local_contact_enclosure_end"), area_end + round(kit.grid / kit.dbu))
        cell.box(kit.local, Rect(contact.x0, contact.y0 - local_end, contact.x1, contact.y1 + local_end), "g")
        cell.box(kit.stack["local_cut"], contact)
        metal_end = nm(kit, "met1_local_cut_enclosure_end")
    else:
        metal_end = nm(kit, "met1_contact_enclosure_end")
    strip = _strip(kit)
    middle = (contact.x0 + contact.x1) // 2
    pad = Rect(middle - strip // 2, contact.y0 - metal_end, middle + strip // 2, contact.y1 + metal_end)
    cell.box("met1", pad, "g")


def _orient(previous, finger, following):
    """(left net, right net) of a finger; the left shares the previous right where it can."""
    source, drain = finger.nets["S"], finger.nets["D"]
    if finger.left:
        return finger.left, (drain if finger.left == source else source)
    if previous is not None and previous in (source, drain):
        return (source, drain) if previous == source else (drain, source)
    if following is not None:
        ahead = {following.nets["S"], following.nets["D"]}
        if source in ahead and drain not in ahead:
            return drain, source
    return source, drain


def resolve(fingers):
    """The net left and right of every finger, and whether it shares its left column: [(finger, left, right, shares)].
    Fingers of unequal width share no diffusion."""
    if not fingers:
        raise LayoutError("a row holds no finger")
    result = []
    previous = None
    for index, finger in enumerate(fingers):
        following = fingers[index + 1] if index + 1 < len(fingers) else None
        if following is not None and following.w != finger.w:
            following = None
        if index and fingers[index - 1].w != finger.w:
            previous = None
        left, right = _orient(previous, finger, following)
        result.append((finger, left, right, previous == left))
        previous = right
    return result


def widths(row):
    """Every finger width of a row; a finger of width or length 0 takes the row's."""
    for finger in row.fingers:
        if not finger.w:
            finger.w = row.w
        if not finger.l:
            finger.l = row.l
    return sorted({finger.w for finger in row.fingers})


def _column_width(kit, row):
    """The row's column width, wide enough beside its shortest gate."""
    widths(row)
    return row.column or column_width(kit, min(finger.l for finger in row.fingers))


def finger_spans(kit, row):
    """The width each finger takes in the row: its gate and the column after it, with the first column and the
    diffusion break before it where it starts a strip."""
    width = _column_width(kit, row)
    spans = []
    for index, (finger, _, _, shared) in enumerate(resolve(row.fingers)):
        span = finger.l + width
        if not shared:
            span += width + (nm(kit, "diff_space") if index else 0)
        spans.append((finger, span))
    return spans


def row_width(kit, row):
    """Width of a row's diffusion from its first column to its last."""
    widths(row)
    return sum(span for _, span in finger_spans(kit, row))


def row_cells(board, row, w, l=None):
    """The column cell of height w and the finger cell of width w and length l (the row's unless given)."""
    kit = board.kit
    row.column = _column_width(kit, row)
    l = l or row.l
    column = board.cell(f"column_{row.kind}_{w}_{row.column}", lambda cell: draw_column(cell, kit, w, row.column))
    finger = board.cell(f"finger_{row.kind}_{w}_{l}", lambda cell: draw_finger(cell, kit, w, l, row.kind))
    return column, finger


def row_reach(board, row):
    """How far a row's shapes reach below its diffusion and above its widest finger, (below, above)."""
    below = above = 0
    top = max(widths(row))
    for w, l in sorted({(finger.w, finger.l) for finger in row.fingers}):
        column, finger_cell = row_cells(board, row, w, l)
        cell, strip = finger_cell.extent(), column.extent()
        head_below, head_above = -cell.y0, cell.y1 - w
        sides = {finger.gate_side for finger in row.fingers if (finger.w, finger.l) == (w, l)}
        lift = top - w if row.turned else 0
        below = max(below, (head_above if DOWN in sides else 0) - lift, (head_below if UP in sides else 0) - lift,
                    -strip.y0 - lift)
        above = max(above, lift + w - top + (head_above if UP in sides else 0),
                    lift + w - top + (head_below if DOWN in sides else 0), lift + strip.y1 - top)
    return below, above


def draw_row(board, row, x0, y0):
    """Draws a row with its diffusion's lower left corner at x0, y0, sharing diffusion where nets allow."""
    kit = board.kit
    row.w = max(widths(row))
    row.x = x0
    x = x0
    segments = []
    start = None
    straps = {}
    for finger, left, right, shared in resolve(row.fingers):
        w, l = finger.w, finger.l
        column, finger_cell = row_cells(board, row, w, l)
        width = row.column
        pad = [rect for layer, rect, _ in finger_cell.shapes if layer == "met1"][0]
        y = y0 + (row.w - w if row.turned else 0)
        if not shared:
            if start is not None:
                segments.append((start, x))
                x += nm(kit, "diff_space")
            start = x
            straps.setdefault(left, []).append(_column(board, column, x, y, left, row))
            x += width
        gate = finger.nets["G"]
        down = finger.gate_side == DOWN
        board.place(finger_cell, x, y + (w if down else 0), {"g": gate}, flip=down)
        where = Rect(pad.x0 + x, y + w - pad.y1, pad.x1 + x, y + w - pad.y0) if down else pad.moved(x, y)
        row.pins.append(Pin(gate, where, finger.gate_side, "gate"))
        x += l
        straps.setdefault(right, []).append(_column(board, column, x, y, right, row))
        x += width
    segments.append((start, x))

    # straps between neighbouring columns of one net, over the height both strips share
    for net in row.strapped:
        strips = sorted(straps.get(net, []), key=lambda rect: rect.x0)
        if len(strips) < 2:
            raise LayoutError(f"the {row.kind} row has {len(strips)} column of strapped net {net}, not two or more")
        for first, second in zip(strips, strips[1:]):
            low, high = max(first.y0, second.y0), min(first.y1, second.y1)
            if high - low < nm(kit, "met1_width"):
                raise LayoutError(f"the columns of {net} share too little height for a strap")
            board.box("met1", Rect(first.x1, low, second.x0, high), net)
    implant = kit.devices[row.kind]["implant"]
    grow = nm(kit, "implant_diff_enclosure")
    if row.kind == "pmos":
        grow = max(grow, nm(kit, "implant_gate_enclosure"))
    if implant:
        board.box(implant, Rect(segments[0][0] - grow, y0 - grow, segments[-1][1] + grow, y0 + row.w + grow))
    return segments


def _column(board, column, x, y, net, row):
    shapes = board.place(column, x, y, {"c": net})
    strip = [rect for layer, rect, _ in shapes if layer == "met1"][0]
    if net not in row.sides:
        raise LayoutError(f"the {row.kind} row of w = {row.w * board.kit.dbu:.3f} um gives no side for net {net}")
    if row.sides[net]:
        row.pins.append(Pin(net, strip, row.sides[net]))
    return strip
