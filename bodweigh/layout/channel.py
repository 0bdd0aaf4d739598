from dataclasses import dataclass, field

from .board import Board, LayoutError, Rect, nm
from .strip import DOWN, UP, contact_row, draw_row, row_cells, row_reach, row_width, widths


@dataclass
class Region:
    """Rows stacked bottom to top inside one tap ring. Rows first..last of mirror are a point-symmetric array, whose
    channels are drawn as high as their mirror images; a channel in taps holds a tap strip between its halves."""
    kind: str
    net: str
    rows: list
    mirror: tuple = ()
    taps: tuple = ()
    inner: Rect = None
    outer: Rect = None
    channels: list = field(default_factory=list)
    channel_y: list = field(default_factory=list)


OVER = "over"


@dataclass
class Half:
    """The tracks of one channel that serve one row, its legs coming up from below or down from above; or, where
    side is OVER, the metal 2 tracks that run over a row (channel is then the row's index) and meet its source and
    drain strips by a via1 each."""
    region: int
    channel: int
    side: str
    nets: dict = field(default_factory=dict)
    tracks: list = field(default_factory=list)
    y: dict = field(default_factory=dict)


class Sizes:
    """The router's widths and spaces in database units."""

    def __init__(self, kit):
        via1, via2 = nm(kit, "via1_size"), nm(kit, "via2_size")
        self.via1, self.via2 = via1, via2
        self.track = _even(kit, max(via1 + 2 * nm(kit, "met2_via1_enclosure"),
                                    via2 + 2 * nm(kit, "met2_via2_enclosure"), nm(kit, "met2_width")))
        self.met2_space = nm(kit, "met2_space")
        self.pitch = self.track + self.met2_space
        self.track_length = _even(kit, -(-round(kit.rule("met2_area") / kit.dbu ** 2) // self.track))
        self.met1_space = nm(kit, "met1_space")
        # how far a leg runs past its track, so that it holds its via1
        self.overshoot = max(0, via1 // 2 + nm(kit, "met1_via1_enclosure_end") - self.track // 2)
        self.reach = max(via1 // 2 + nm(kit, "met2_via1_enclosure_end"), via2 // 2 + nm(kit, "met2_via2_enclosure_end"))
        self.spine = _even(kit, max(nm(kit, "met3_width"), via2 + 2 * nm(kit, "met3_via2_enclosure")))
        self.spine_pitch = self.spine + nm(kit, "met3_space")
        self.margin = self.met1_space + self.overshoot
        # rows keep clear of the ring's tap by the diffusion space, with both implants around them
        self.ring_margin = max(self.margin, 2 * nm(kit, "implant_diff_enclosure"))
        self.side = max(nm(kit, "diff_space"), 2 * max(nm(kit, "implant_diff_enclosure"),
                                                       nm(kit, "implant_gate_enclosure")))
        self.tap = _even(kit, nm(kit, "contact_size") + 2 * nm(kit, "tap_contact_enclosure"))


def _even(kit, value):
    step = 2 * round(kit.grid / kit.dbu)
    return -(-value // step) * step


def _snap(kit, value):
    step = round(kit.grid / kit.dbu)
    return value - value % step


def _edge(sizes, region, c):
    """Space between a channel's outer tracks and the row or ring beside them."""
    return sizes.ring_margin if c in (0, len(region.rows)) else sizes.margin


def _scratch_pins(kit, row, x0):
    """A row's pins where it stands at x0, drawn on a board of its own before the rows' heights are known."""
    scratch = Board(kit, "scratch")
    row.pins = []
    draw_row(scratch, row, x0, 0)
    pins, row.pins = row.pins, []
    return pins


def _sort_pins(halves, straps, regions, r, k, pins, demoted, tall):
    """Puts each pin among the straps where it is its region's supply and the channel it faces holds a tap strip or
    is the ring's own side; over its row where it is a source or drain strip that the row has tracks for; else in the
    half of the channel it faces."""
    region = regions[r]
    for pin in pins:
        c, side = (k + 1, UP) if pin.side == UP else (k, DOWN)
        if pin.net == region.net and (c in region.taps or c == 0 and side == DOWN or
                                      c == len(region.rows) and side == UP):
            straps.setdefault((r, c), []).append(pin)
        elif (pin.kind == "column" and (r, k) in tall and pin.rect.height >= tall[r, k]
              and pin.net not in demoted.get((r, k), ()) and pin.net not in region.rows[k].channelled):
            halves[r, k, OVER].nets.setdefault(pin.net, []).append(pin)
        else:
            halves[r, c, side].nets.setdefault(pin.net, []).append(pin)


def _over_rows(board, sizes, regions):
    """{(r, k): (lowest track y above the row's diffusion bottom, how many tracks fit, strip height)} of every row
    whose widest source and drain strips hold at least one track; only strips of that height meet the tracks."""
    kit = board.kit
    found = {}
    for r, region in enumerate(regions):
        for k, row in enumerate(region.rows):
            column, _ = row_cells(board, row, max(widths(row)))
            strip = next(rect for layer, rect, _ in column.shapes if layer == "met1")
            inset = max(0, nm(kit, "met1_via1_enclosure_end") - (sizes.track - sizes.via1) // 2)
            low, high = _even(kit, strip.y0 + inset), strip.y1 - inset
            count = (high - low + sizes.met2_space) // sizes.pitch
            if count > 0:
                found[r, k] = (low, count, strip.height)
    return found


def left_edge(intervals, space):
    """Packs (net, lo, hi) intervals into tracks, lowest start first; each track keeps space between its nets."""
    tracks = []
    for net, lo, hi in sorted(intervals, key=lambda item: (item[1], item[2], item[0])):
        for track in tracks:
            if track[-1][2] + space <= lo:
                track.append((net, lo, hi))
                break
        else:
            tracks.append([(net, lo, hi)])
    return tracks


def _spines(kit, sizes, regions, halves, supplies, ports):
    """A metal 3 spine for every net found in more than one half, and for every supply; {net: x} and the nets with
    a single pin and no other use, which are left unrouted."""
    found = {}
    for key, half in halves.items():
        for net, pins in half.nets.items():
            found.setdefault(net, []).append((key, len(pins)))
    spined = sorted(net for net, where in found.items() if len(where) > 1 or net in supplies)
    lone = {net for net, where in found.items() if net not in spined and where[0][1] == 1 and net not in ports}
    for port in ports:
        if port not in found and port not in supplies:
            raise LayoutError(f"port {port} has no pin in the drawing")

    # spine columns over the narrowest region, in the order of their nets' mean x
    half_width = min(max(row_width(kit, row) for row in region.rows) for region in regions) // 2
    slots = list(range(-half_width + sizes.spine, half_width - sizes.spine + 1, sizes.spine_pitch))
    if len(slots) < len(spined):
        raise LayoutError(f"{len(spined)} nets need a metal 3 spine, but the narrowest region has room for "
                          f"{len(slots)}")
    means = {}
    for net in spined:
        xs = [(pin.rect.x0 + pin.rect.x1) / 2 for half in halves.values() for pin in half.nets.get(net, [])]
        means[net] = sum(xs) / len(xs) if xs else 0
    order = sorted(spined, key=lambda net: (means[net], net))
    spread = (len(slots) - 1) / max(1, len(order) - 1)
    return {net: _snap(kit, slots[round(index * spread)]) for index, net in enumerate(order)}, lone


def _pack(kit, sizes, halves, spine_x, lone):
    """The tracks of every half, each net's reaching from its first pin or spine to its last."""
    for half in halves.values():
        intervals = []
        for net, pins in half.nets.items():
            if net in lone:
                continue
            xs = [(pin.rect.x0 + pin.rect.x1) // 2 for pin in pins]
            if net in spine_x:
                xs.append(spine_x[net])
            lo, hi = _snap(kit, min(xs) - sizes.reach), -_snap(kit, -(max(xs) + sizes.reach))
            # a short track is lengthened about its middle to the metal 2 area
            short = sizes.track_length - (hi - lo)
            if short > 0:
                lo, hi = lo - _even(kit, short) // 2, hi + _even(kit, short) // 2
            intervals.append((net, lo, hi))
        half.tracks = left_edge(intervals, sizes.met2_space)


def draw_stack(board, regions, ports, gap):
    """Draws the regions bottom to top, each row centred on x = 0, routes every net and labels the ports."""
    kit = board.kit
    sizes = Sizes(kit)

    # where each row sits in x, and its pins there
    row_pins = {}
    for r, region in enumerate(regions):
        for k, row in enumerate(region.rows):
            x0 = _snap(kit, -row_width(kit, row) // 2)
            row_pins[r, k] = (x0, _scratch_pins(kit, row, x0))

    # the halves each net's pins fall in; nets that overflow the tracks over a row go back to its channels
    overs = _over_rows(board, sizes, regions)
    tall = {key: height for key, (_, _, height) in overs.items()}
    supplies = {region.net: r for r, region in enumerate(regions)}
    demoted = {}
    for _ in range(1 + sum(len(region.rows) for region in regions)):
        halves, straps = {}, {}
        for r, region in enumerate(regions):
            for c in range(len(region.rows) + 1):
                halves[r, c, UP] = Half(r, c, UP)
                halves[r, c, DOWN] = Half(r, c, DOWN)
        for r, k in overs:
            halves[r, k, OVER] = Half(r, k, OVER)
        for (r, k), (_, pins) in row_pins.items():
            _sort_pins(halves, straps, regions, r, k, pins, demoted, tall)
        spine_x, lone = _spines(kit, sizes, regions, halves, supplies, ports)
        _pack(kit, sizes, halves, spine_x, lone)
        overflow = False
        for (r, k), (_, count, _) in overs.items():
            tracks = halves[r, k, OVER].tracks
            if len(tracks) > count:
                demoted.setdefault((r, k), set()).update(net for track in tracks[count:] for net, _, _ in track)
                overflow = True
        if not overflow:
            break
    else:
        raise LayoutError("the nets over the rows did not settle into their tracks")

    # channel heights, the mirrored ones made equal
    for r, region in enumerate(regions):
        heights = []
        for c in range(len(region.rows) + 1):
            edge = _edge(sizes, region, c)
            lower, upper = len(halves[r, c, UP].tracks), len(halves[r, c, DOWN].tracks)
            height = 2 * edge + (lower + upper) * sizes.pitch + sizes.margin + sizes.overshoot
            if c in region.taps:
                height += sizes.tap + 2 * sizes.margin
            heights.append(_even(kit, height))
        if region.mirror:
            first, last = region.mirror
            for c in range(first + 1, last + 1):
                image = first + last + 1 - c
                heights[c] = heights[image] = max(heights[c], heights[image])
        region.channels = heights

    # stacking
    y = 0
    for r, region in enumerate(regions):
        inner_x0 = _snap(kit, min(row_pins[r, k][0] for k in range(len(region.rows))) - sizes.side)
        inner_x1 = -inner_x0
        if r:
            y += gap
        outer_y0 = y
        y += sizes.tap
        bottom = y
        region.channel_y = []
        for k, row in enumerate(region.rows):
            region.channel_y.append(y)
            below, above = row_reach(board, row)
            y += region.channels[k] + below
            row.y = y
            y += row.w + above
        region.channel_y.append(y)
        y += region.channels[-1]
        region.inner = Rect(inner_x0, bottom, inner_x1, y)
        region.outer = Rect(inner_x0 - sizes.tap, outer_y0, inner_x1 + sizes.tap, y + sizes.tap)
        y = region.outer.y1

    # track positions
    for (r, c, side), half in halves.items():
        region = regions[r]
        if side == OVER:
            base, _, _ = overs[r, c]
            for index, track in enumerate(half.tracks):
                for net, _, _ in track:
                    half.y[net] = region.rows[c].y + base + index * sizes.pitch
            continue
        low = region.channel_y[c]
        high = low + region.channels[c]
        edge = _edge(sizes, region, c)
        for index, track in enumerate(half.tracks):
            if side == UP:
                y0 = low + edge + index * sizes.pitch
            else:
                y0 = high - edge - (index + 1) * sizes.pitch + sizes.met2_space
            for net, _, _ in track:
                half.y[net] = y0

    # rows, rings, tap strips, legs and tracks
    for half in halves.values():
        half.nets = {}
    straps = {}
    for r, region in enumerate(regions):
        for k, row in enumerate(region.rows):
            row.pins = []
            draw_row(board, row, row_pins[r, k][0], row.y)
            _sort_pins(halves, straps, regions, r, k, row.pins, demoted, tall)
    metal = {}
    for r, region in enumerate(regions):
        bottom, top = _ring(board, sizes, region)
        metal[r, 0], metal[r, len(region.rows)] = bottom, top
        for c in region.taps:
            metal[r, c] = _tap_strip(board, sizes, region, c, len(halves[r, c, UP].tracks))
    for (r, c), pins in straps.items():
        for pin in pins:
            _strap(board, pin, metal[r, c])
    for (r, c, side), half in halves.items():
        for net, pins in half.nets.items():
            if net in lone:
                continue
            y0 = half.y[net]
            for pin in pins:
                if side == OVER:
                    _via(board, sizes, pin, y0)
                else:
                    _leg(board, sizes, pin, y0)
        for track in half.tracks:
            for net, lo, hi in track:
                board.box("met2", Rect(lo, half.y[net], hi, half.y[net] + sizes.track), net)

    # spines, each dropping onto its ring where its net is a supply
    spines = {}
    for net, x in spine_x.items():
        centres = [half.y[net] + sizes.track // 2 for half in halves.values() if net in half.y]
        if net in supplies:
            r = supplies[net]
            region = regions[r]
            ring = metal[r, len(region.rows)] if centres and max(centres) > region.inner.y1 else metal[r, 0]
            ring_y = _snap(kit, (ring.y0 + ring.y1) // 2)
            _ring_drop(board, sizes, x, ring_y, net)
            centres.append(ring_y)
        grow = sizes.via2 // 2 + nm(kit, "met3_via2_enclosure_end")
        spine = Rect(x - sizes.spine // 2, min(centres) - grow, x + sizes.spine // 2, max(centres) + grow)
        area = round(kit.rule("met3_area") / kit.dbu ** 2)
        if spine.height * spine.width < area:
            middle = (spine.y0 + spine.y1) // 2
            reach = _even(kit, -(-area // spine.width)) // 2
            spine = Rect(spine.x0, middle - reach, spine.x1, middle + reach)
        spines[net] = board.box("met3", spine, net)
        for centre in centres:
            board.box("via2", _square(x, centre, sizes.via2), net)

    # ports on their spine, or on their track where they have none
    for port in ports:
        if port in supplies:
            board.label("met1", port, metal[supplies[port], 0])
        elif port in spines:
            board.label("met3", port, spines[port])
        else:
            half = next(half for half in halves.values() if port in half.y)
            lo, hi = next((lo, hi) for track in half.tracks for net, lo, hi in track if net == port)
            board.label("met2", port, Rect(lo, half.y[port], hi, half.y[port] + sizes.track))
    return halves, spine_x


def _strap(board, pin, metal):
    """A metal 1 leg from a supply pin onto the ring side or tap strip of its channel."""
    if pin.side == UP:
        if metal.y0 < pin.rect.y1:
            raise LayoutError(f"the {pin.net} strap at y = {metal.y0} lies below its pin")
        leg = Rect(pin.rect.x0, pin.rect.y0, pin.rect.x1, metal.y1)
    else:
        if metal.y1 > pin.rect.y0:
            raise LayoutError(f"the {pin.net} strap at y = {metal.y1} lies above its pin")
        leg = Rect(pin.rect.x0, metal.y0, pin.rect.x1, pin.rect.y1)
    board.box("met1", leg, pin.net)


def _square(x, y, size):
    return Rect(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def _landing(kit, sizes, pin, track_y):
    """The via1 where a pin's leg or strip meets its track."""
    return _square(_snap(kit, (pin.rect.x0 + pin.rect.x1) // 2), track_y + sizes.track // 2, sizes.via1)


def _via(board, sizes, pin, track_y):
    """A via1 from a source or drain strip up to the track that runs over it."""
    kit = board.kit
    cut = _landing(kit, sizes, pin, track_y)
    end = nm(kit, "met1_via1_enclosure_end")
    if cut.y0 - end < pin.rect.y0 or cut.y1 + end > pin.rect.y1:
        raise LayoutError(f"the {pin.net} track at y = {track_y * kit.dbu:.3f} um runs past its strip")
    board.box("via1", cut, pin.net)


def _leg(board, sizes, pin, track_y):
    """A metal 1 leg from a pin to its track in the channel, and the via1 on the track."""
    kit = board.kit
    cut = _landing(kit, sizes, pin, track_y)
    end = nm(kit, "met1_via1_enclosure_end")
    if pin.side == UP:
        if cut.y1 + end < pin.rect.y1:
            raise LayoutError(f"the {pin.net} track at y = {track_y * kit.dbu:.3f} um lies below its pin")
        leg = Rect(pin.rect.x0, pin.rect.y0, pin.rect.x1, cut.y1 + end)
    else:
        if cut.y0 - end > pin.rect.y0:
            raise LayoutError(f"the {pin.net} track at y = {track_y * kit.dbu:.3f} um lies above its pin")
        leg = Rect(pin.rect.x0, cut.y0 - end, pin.rect.x1, pin.rect.y1)
    board.box("met1", leg, pin.net)
    board.box("via1", cut, pin.net)


def _ring_drop(board, sizes, x, y, net):
    """A via1 and a metal 2 pad on a ring's metal 1, where a spine's via2 lands."""
    kit = board.kit
    pad = _even(kit, max(sizes.via1 + 2 * nm(kit, "met2_via1_enclosure_end"),
                         sizes.via2 + 2 * nm(kit, "met2_via2_enclosure_end"))) // 2
    board.box("via1", _square(x, y, sizes.via1), net)
    # the pad grows along the spine to the metal 2 area, since its neighbours stand beside it
    half = max(pad, _even(kit, -(-round(kit.rule("met2_area") / kit.dbu ** 2) // (2 * pad))) // 2)
    board.box("met2", Rect(x - pad, y - half, x + pad, y + half), net)


def _contacts(board, layer, band, horizontal, size, space, net=""):
    kit = board.kit
    start, stop = (band.x0, band.x1) if horizontal else (band.y0, band.y1)
    scale = kit.dbu
    for value in contact_row(kit, start * scale, stop * scale, size * scale, space * scale):
        position = round(value / scale)
        if horizontal:
            rect = Rect(position, band.y0, position + size, band.y0 + size)
        else:
            rect = Rect(band.x0, position, band.x0 + size, position + size)
        board.box(layer, rect, net)


def _tap_band(board, sizes, tap, horizontal, net, implant, span, reach):
    """A contacted tap of width sizes.tap along tap, its contacts over span and its straps over reach."""
    kit = board.kit
    size = nm(kit, "contact_size")
    offset = (sizes.tap - size) // 2
    if kit.local:
        end = max(nm(kit, "local_contact_enclosure_end"), nm(kit, "met1_local_cut_enclosure_end"))
    else:
        end = nm(kit, "met1_contact_enclosure_end")
    span = (max(span[0], reach[0] + end), min(span[1], reach[1] - end))
    board.box("tap", tap)
    if implant:
        board.box(implant, tap.grown(nm(kit, "implant_diff_enclosure")))
    if horizontal:
        band = Rect(span[0], tap.y0 + offset, span[1], tap.y0 + offset + size)
        strap = Rect(reach[0], band.y0, reach[1], band.y1)
    else:
        band = Rect(tap.x0 + offset, span[0], tap.x0 + offset + size, span[1])
        strap = Rect(band.x0, reach[0], band.x1, reach[1])
    _contacts(board, "contact", band, horizontal, size, nm(kit, "contact_space"))
    if kit.local:
        board.box(kit.local, strap, net)
        cut = nm(kit, "local_cut_size")
        _contacts(board, kit.stack["local_cut"], band, horizontal, cut, nm(kit, "local_cut_space"))
        enclosure = nm(kit, "met1_local_cut_enclosure")
    else:
        cut, enclosure = size, nm(kit, "met1_contact_enclosure")
    grow = max(enclosure, (nm(kit, "met1_width") - cut + 1) // 2,
               _even(kit, sizes.via1 + 2 * nm(kit, "met1_via1_enclosure") - cut) // 2)
    return board.box("met1", strap.grown(0, grow) if horizontal else strap.grown(grow, 0), net)


def _tap_implant(kit, region):
    return kit.taps["substrate" if region.kind == "nmos" else "well"]


def _ring(board, sizes, region):
    kit = board.kit
    implant = _tap_implant(kit, region)
    inner, outer = region.inner, region.outer
    margin = nm(kit, "tap_contact_enclosure")
    middle = (sizes.tap - nm(kit, "contact_size")) // 2
    # the straps run through the corners, so each side's metal meets the next
    sides = []
    for y0 in (outer.y0, inner.y1):
        sides.append(_tap_band(board, sizes, Rect(outer.x0, y0, outer.x1, y0 + sizes.tap), True, region.net,
                               implant, (outer.x0 + margin, outer.x1 - margin), (outer.x0 + middle, outer.x1 - middle)))
    # the side contacts keep the contact space from the corner contacts of the top and bottom sides
    corner = max(margin, nm(kit, "contact_space") - middle)
    for x0 in (outer.x0, inner.x1):
        _tap_band(board, sizes, Rect(x0, inner.y0, x0 + sizes.tap, inner.y1), False, region.net, implant,
                  (inner.y0 + corner, inner.y1 - corner), (outer.y0 + middle, outer.y1 - middle))
    if region.kind == "pmos":
        board.box("nwell", outer.grown(nm(kit, "nwell_tap_enclosure")))
    return sides


def _tap_strip(board, sizes, region, c, lower):
    """A tap across the region between a channel's two halves, joined to the ring at both ends."""
    kit = board.kit
    edge = _edge(sizes, region, c)
    low = region.channel_y[c] + edge + lower * sizes.pitch - sizes.met2_space + sizes.margin
    implant = _tap_implant(kit, region)
    tap = Rect(region.inner.x0, low, region.inner.x1, low + sizes.tap)
    enclosure = nm(kit, "tap_contact_enclosure")
    middle = (sizes.tap - nm(kit, "contact_size")) // 2
    return _tap_band(board, sizes, tap, True, region.net, implant,
                     (region.inner.x0 + enclosure, region.inner.x1 - enclosure),
                     (region.outer.x0 + middle, region.outer.x1 - middle))
