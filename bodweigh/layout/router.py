from dataclasses import dataclass, field

from .array import DUMMY
from .canvas import LayoutError, Rect
from .device import strip_width


@dataclass
class Track:
    """A horizontal track of one net. A metal 2 track is cut to the legs that land on it."""
    net: str
    layer: str
    y0: float
    y1: float
    x0: float | None = None
    x1: float | None = None
    landings: list = field(default_factory=list)

    @property
    def center(self):
        return (self.y0 + self.y1) / 2


@dataclass
class Pin:
    """A terminal on metal 1 that reaches its net's track straight up or straight down."""
    net: str
    rect: Rect
    side: str


def row_pins(units, supply, toward_supply, connections):
    """Pins of a drawn row. connections maps a group to {terminal: (net, side)}; every dummy ties its source and drain
    toward the supply track and its gate the other way. Returns the signal pins and the supply pins."""
    away = "up" if toward_supply == "down" else "down"
    signal, tied = [], []
    for group, finger in units:
        terminals = finger.terminals
        if group == DUMMY:
            tied += [Pin(supply, terminals["S"], toward_supply), Pin(supply, terminals["D"], toward_supply),
                     Pin(supply, terminals["G"], away)]
            continue
        for terminal, (net, side) in connections[group].items():
            (tied if net == supply else signal).append(Pin(net, terminals[terminal], side))
    return signal, tied


def track_width(kit):
    via = kit.rule("via1_size")
    enclosure = max(kit.rule("met1_via1_enclosure_end"), kit.rule("met2_via1_enclosure_end"))
    return kit.snap_up(max(via + 2 * enclosure, kit.rule("met2_width")))


def _track_for(pin, tracks):
    if pin.side == "up":
        found = [track for track in tracks if track.net == pin.net and track.y0 >= pin.rect.y1]
        return min(found, key=lambda track: track.y0, default=None)
    if pin.side == "down":
        found = [track for track in tracks if track.net == pin.net and track.y1 <= pin.rect.y0]
        return max(found, key=lambda track: track.y1, default=None)
    raise LayoutError(f"pin of {pin.net} goes {pin.side!r}, not up or down")


def route(canvas, pins, tracks):
    """Draw a metal 1 leg from every pin to its track, with a via where the track is on metal 2."""
    kit = canvas.kit
    width = strip_width(kit)
    via = kit.rule("via1_size")
    legs = []
    for pin in pins:
        track = _track_for(pin, tracks)
        if track is None:
            raise LayoutError(f"no {pin.net} track {pin.side} of the pin at {pin.rect}")
        middle = kit.snap_down((pin.rect.x0 + pin.rect.x1) / 2)
        x0, x1 = kit.snap_down(middle - width / 2), kit.snap_up(middle + width / 2)
        if pin.side == "up":
            leg = Rect(x0, pin.rect.y0, x1, track.y1)
        else:
            leg = Rect(x0, track.y0, x1, pin.rect.y1)
        for other in tracks:
            if other.layer == "met1" and other.net != pin.net and _crosses(leg, other):
                raise LayoutError(f"the {pin.net} leg at x={middle} crosses the {other.net} track")
        canvas.box("met1", leg)
        if track.layer != "met1":
            cut_y = kit.snap_down(track.center - via / 2)
            cut_x = kit.snap_down(middle - via / 2)
            canvas.box("via1", Rect(cut_x, cut_y, round(cut_x + via, 6), round(cut_y + via, 6)))
            track.landings.append(middle)
        legs.append((pin.net, leg))

    for track in tracks:
        if track.layer == "met1":
            continue
        if not track.landings:
            raise LayoutError(f"nothing lands on the {track.net} track")
        reach = via / 2 + kit.rule("met2_via1_enclosure_end")
        x0 = min(track.landings) - reach if track.x0 is None else min(track.x0, min(track.landings) - reach)
        x1 = max(track.landings) + reach if track.x1 is None else max(track.x1, max(track.landings) + reach)
        shortfall = kit.rule("met2_area") / (track.y1 - track.y0) - (x1 - x0)
        if shortfall > 0:
            x0, x1 = x0 - shortfall / 2, x1 + shortfall / 2
        track.x0, track.x1 = kit.snap_down(x0), kit.snap_up(x1)
        canvas.box(track.layer, Rect(track.x0, track.y0, track.x1, track.y1))
    return legs


def _crosses(leg, track):
    return leg.x0 < track.x1 and leg.x1 > track.x0 and leg.y0 < track.y1 and leg.y1 > track.y0
