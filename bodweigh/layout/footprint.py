import itertools
import json
import math
from dataclasses import dataclass

from .. import cells, sizing
from .board import LayoutError, nm
from .channel import Sizes
from .strip import row_width

# points tried as the reference, widest mux gate first, before the model gives up
REFERENCE_TRIES = 24


@dataclass(frozen=True)
class Drawing:
    """The box of one drawing of bw_weight in database units, and the width of every row of each region."""
    width: int
    height: int
    kinds: tuple
    rows: tuple


def _key(pair, tail, gate):
    return json.dumps(pair, sort_keys=True), json.dumps(tail, sort_keys=True), tuple(gate)


class Footprint:
    """The drawn box of bw_weight for a pair unit, tail unit and mux gate. Its width follows from the widths of the
    rows, which the engine gives without routing. Its height is the stack of row bands, channels and rings, where
    every row band and, as the drawings show, nearly every channel depends on one of the three sizes alone; so the
    height is the reference drawing's, with the change that each size makes on its own drawn with the other two at
    the reference."""

    def __init__(self, kit, switch, logic, pairs, tails, gates):
        self.kit, self.switch, self.logic = kit, switch, logic
        sizes = Sizes(kit)
        self.side, self.tap = sizes.side, sizes.tap
        self.step = round(kit.grid / kit.dbu)
        self.drawings, self.errors, self.areas = {}, {}, {}
        self.reference = self._reference(pairs, tails, gates)

    def block(self, pair, tail, gate):
        """The description of bw_weight at one point, with the fixed switches and decoders."""
        cell = {"cell": "bw_wcell", "pair": pair, "tail": tail,
                "mux_gate": {"w_n": gate[0], "w_p": gate[1], "l": gate[2]}}
        return cells.BLOCKS["weight"].describe(sizing.weight_blocks(cell, self.switch, self.logic))

    def _measure(self, key):
        if key in self.drawings:
            return self.drawings[key]
        pair, tail, gate = *(json.loads(part) for part in key[:2]), key[2]
        try:
            board = cells.BLOCKS["weight"].draw(self.kit, self.block(pair, tail, gate))
        except LayoutError as error:
            self.drawings[key], self.errors[key] = None, str(error)
            return None
        except (KeyError, IndexError, TypeError) as error:
            raise sizing.SizingError(f"pair {pair}, tail {tail} and mux gate {gate} can't describe bw_weight "
                                     f"({type(error).__name__}: {error})") from None
        box = board.extent()
        drawing = Drawing(box.width, box.height, tuple(region.kind for region in board.regions),
                          tuple(tuple(row_width(self.kit, row) for row in region.rows) for region in board.regions))
        # the width rule is held to every drawing, so that a change of the engine can't pass unseen
        width = self._width(drawing.kinds, drawing.rows)
        if width != drawing.width:
            raise LayoutError(f"bw_weight at {key} is drawn {drawing.width * self.kit.dbu:.3f} um wide, but its rows "
                              f"give {width * self.kit.dbu:.3f} um; the footprint no longer follows the engine")
        self.drawings[key] = drawing
        return drawing

    def _snap(self, value):
        return value - value % self.step

    def _margin(self, kind):
        """How far the ring's implant, and the N-well of a PMOS ring, reach past the ring."""
        implant = self.kit.taps["substrate" if kind == "nmos" else "well"]
        margin = nm(self.kit, "implant_diff_enclosure") if implant else 0
        if kind == "pmos":
            margin = max(margin, nm(self.kit, "nwell_tap_enclosure"))
        return margin

    def _width(self, kinds, rows):
        """The box width of regions whose rows are centred on x = 0, each ring around its widest row."""
        widest = 0
        for kind, widths in zip(kinds, rows):
            left = min(self._snap(-width // 2) for width in widths)
            inner = -self._snap(left - self.side)
            widest = max(widest, 2 * (inner + self.tap + self._margin(kind)))
        return widest

    def _reference(self, pairs, tails, gates):
        # narrow mux gates may hold no contact, so the widest is tried first
        widest = sorted(gates, key=lambda gate: (-gate[0], -gate[1], gate[2]))
        first = None
        for gate, tail, pair in itertools.islice(itertools.product(widest, tails, pairs), REFERENCE_TRIES):
            key = _key(pair, tail, gate)
            if self._measure(key) is not None:
                return key
            first = first or self.errors[key]
        raise LayoutError(f"none of the first {REFERENCE_TRIES} points of the search can be drawn, so the footprint "
                          f"of bw_weight has no reference; the first failed with: {first}")

    def area(self, pair, tail, gate):
        """The model's box of bw_weight in um2, or inf where the engine can't draw one of the sizes."""
        key = _key(pair, tail, gate)
        if key in self.areas:
            return self.areas[key]
        reference_pair, reference_tail, reference_gate = self.reference
        base = self._measure(self.reference)
        parts = [self._measure((key[0], reference_tail, reference_gate)),
                 self._measure((reference_pair, key[1], reference_gate)),
                 self._measure((reference_pair, reference_tail, key[2]))]
        if None in parts:
            self.areas[key] = math.inf
            return math.inf
        for part in parts:
            if part.kinds != base.kinds or [len(rows) for rows in part.rows] != [len(rows) for rows in base.rows]:
                raise LayoutError("the drawings of bw_weight differ in their regions or rows, so the footprint can't "
                                  "add up their changes")
        rows = []
        for r, widths in enumerate(base.rows):
            found = zip(widths, *(part.rows[r] for part in parts))
            rows.append(tuple(sum(changed) - 2 * width for width, *changed in found))
        height = sum(part.height for part in parts) - 2 * base.height
        self.areas[key] = self._width(base.kinds, rows) * height * self.kit.dbu ** 2
        return self.areas[key]

    def drawn(self, pair, tail, gate):
        """The box of bw_weight drawn at this point in um2; a point that the engine can't draw is an error."""
        key = _key(pair, tail, gate)
        drawing = self._measure(key)
        if drawing is None:
            raise LayoutError(self.errors[key])
        return drawing.width * drawing.height * self.kit.dbu ** 2
