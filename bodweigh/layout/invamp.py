from .array import draw_row
from .canvas import Canvas, LayoutError, Rect
from .mirror import track_rect
from .ring import draw_ring
from .router import Track, route, row_pins, track_width


def _ring_margin(kit):
    return kit.snap_up(max(kit.rule("diff_space"), kit.rule("met1_space")) + kit.rule("implant_diff_enclosure"))


# each row's side of every net: the driver's tracks and the load's gates face each other, each ring is its rail
DRIVER_SIDES = {"VIN": "up", "VOUT": "up", "VSS": "down"}
LOAD_SIDES = {"VOUT": "down", "VDD": "up"}


def _row(canvas, block, part, sides, supply, toward_supply, **place):
    pattern = block.placement[part]
    (group,) = set(pattern)
    if len(block.group(group)) != len(pattern):
        raise LayoutError(f"{block.cell}: the {part} row places {len(pattern)} units of group {group}, not"
                          f" its {len(block.group(group))}")
    size = block.sizes[part]
    units, _ = draw_row(canvas, pattern, size["w"], size["l"], block.group(group)[0].kind, **place)
    return row_pins(units, supply, toward_supply, {group: block.connections(group, sides, supply)})


def _driver_block(canvas, block):
    """NMOS driver row, VIN and VOUT tracks above it, all inside the substrate ring."""
    kit = canvas.kit
    signal, supply = _row(canvas, block, "driver", DRIVER_SIDES, "VSS", "down")

    row = canvas.bbox()
    row = Rect(kit.snap_down(row.x0), row.y0, kit.snap_up(row.x1), row.y1)
    gap, width = 2 * kit.rule("met2_space"), track_width(kit)
    first = kit.snap_up(row.y1 + gap)
    second = kit.snap_up(first + width + 2 * kit.rule("met2_space"))
    tracks = [Track("VIN", "met2", first, round(first + width, 6)),
              Track("VOUT", "met2", second, round(second + width, 6), row.x0, row.x1)]
    route(canvas, signal, tracks)
    outer, ring = draw_ring(canvas, canvas.bbox().grown(_ring_margin(kit)), "VSS", kit.taps["substrate"])
    route(canvas, supply, ring)
    return outer, tracks, ring


def _load_block(canvas, block, y0):
    """PMOS load row with its gates below, the VOUT track below it, all inside the N-well ring."""
    kit = canvas.kit
    start = len(canvas.shapes)
    signal, supply = _row(canvas, block, "load", LOAD_SIDES, "VDD", "up", y0=y0, upside_down=True)

    row = _extent(canvas.shapes[start:])
    gap, width = 2 * kit.rule("met2_space"), track_width(kit)
    top = kit.snap_down(row.y0 - gap)
    track = Track("VOUT", "met2", round(top - width, 6), top, kit.snap_down(row.x0), kit.snap_up(row.x1))
    route(canvas, signal, [track])
    inner = _extent(canvas.shapes[start:]).grown(_ring_margin(kit))
    outer, ring = draw_ring(canvas, inner, "VDD", kit.taps["well"])
    route(canvas, supply, ring)
    canvas.box("nwell", outer.grown(kit.rule("nwell_tap_enclosure")))
    return outer, track, ring


def _extent(shapes):
    rects = [rect for _, rect in shapes]
    result = rects[0]
    for rect in rects[1:]:
        result = result.union(rect)
    return result


def draw(kit, block):
    for supply, kind in (("VSS", "nmos"), ("VDD", "pmos")):
        if len(block.tied(supply, kind)) != 2:
            raise LayoutError(f"{block.cell}: each row draws a dummy at each end, not"
                              f" {len(block.tied(supply, kind))} {kind} dummies")
    # the load block is drawn once aside to learn how far it reaches below its row
    trial = Canvas(kit, "trial")
    trial_outer, _, _ = _load_block(trial, block, 0.0)
    reach = -trial_outer.y0 + kit.rule("nwell_tap_enclosure")

    canvas = Canvas(kit, block.cell)
    driver_outer, driver_tracks, driver_ring = _driver_block(canvas, block)
    clearance = kit.snap_up(kit.rule("nwell_ptap_space") + 2 * kit.rule("met1_space"))
    load_outer, load_track, load_ring = _load_block(canvas, block, kit.snap_up(driver_outer.y1 + clearance + reach))

    # VOUT joins the two blocks on metal 2, over both rings
    lower = driver_tracks[1]
    x0 = max(lower.x0, load_track.x0)
    x1 = min(lower.x1, load_track.x1)
    width = track_width(kit)
    middle = kit.snap_down((x0 + x1) / 2 - width / 2)
    canvas.box("met2", Rect(middle, lower.y0, round(middle + width, 6), load_track.y1))

    # ports
    for track in driver_tracks:
        canvas.label("met2", track.net, kit.snap_down(track.x0 + width / 2), kit.snap_down(track.center), track_rect(track))
    for net, side in (("VSS", driver_ring[0]), ("VDD", load_ring[1])):
        canvas.label("met1", net, kit.snap_down((side.x0 + side.x1) / 2), kit.snap_down(side.center), track_rect(side))
    return canvas
