import math
from dataclasses import dataclass

import klayout.db as db

from .. import files


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


# layers whose shapes carry a net, with the rule that keeps two nets apart (local interconnect: local_space)
SPACED = {"poly": "poly_space", "met1": "met1_space", "via1": "via1_space", "met2": "met2_space",
          "via2": "via2_space", "met3": "met3_space"}
BUCKET = 4000


def nm(kit, role):
    """A kit rule in database units."""
    return round(kit.rule(role) / kit.dbu)


def gap(first, second):
    """Distance between two rectangles, negative where they overlap or touch."""
    dx = max(second.x0 - first.x1, first.x0 - second.x1)
    dy = max(second.y0 - first.y1, first.y0 - second.y1)
    if dx > 0 and dy > 0:
        return math.hypot(dx, dy)
    if dx <= 0 and dy <= 0:
        return -1
    return max(dx, dy)


class Record:
    """Every shape drawn on a spaced layer, with its net; a shape that overlaps or comes closer to another net than
    the rule allows is refused with an error naming both nets."""

    def __init__(self, kit):
        self.kit = kit
        self.roles = dict(SPACED, **({kit.local: "local_space"} if kit.local else {}))
        self.spaces = {}
        self.buckets = {}

    def _keys(self, layer, rect, margin=0):
        for bx in range((rect.x0 - margin) // BUCKET, (rect.x1 + margin) // BUCKET + 1):
            for by in range((rect.y0 - margin) // BUCKET, (rect.y1 + margin) // BUCKET + 1):
                yield layer, bx, by

    def near(self, layer, rect, margin):
        seen = set()
        for key in self._keys(layer, rect, margin):
            for entry in self.buckets.get(key, ()):
                if id(entry) not in seen:
                    seen.add(id(entry))
                    yield entry

    def add(self, layer, rect, net):
        if layer not in self.roles:
            return
        if not net:
            raise LayoutError(f"a {layer} shape at {self.where(rect)} has no net")
        if layer not in self.spaces:
            # a kit without the rule stops the drawing here, with the kit's error
            self.spaces[layer] = nm(self.kit, self.roles[layer])
        space = self.spaces[layer]
        for other_net, other in self.near(layer, rect, space):
            if other_net == net:
                continue
            distance = gap(rect, other)
            if distance < space:
                told = "overlaps" if distance < 0 else f"comes {distance * self.kit.dbu:.3f} um from"
                raise LayoutError(f"{layer} of {net} at {self.where(rect)} {told} {other_net} at {self.where(other)},"
                                  f" under the {self.kit.rule_name(self.roles[layer])} space of"
                                  f" {space * self.kit.dbu} um")
        entry = (net, rect)
        for key in self._keys(layer, rect):
            self.buckets.setdefault(key, []).append(entry)

    def where(self, rect):
        scale = self.kit.dbu
        return f"({rect.x0 * scale:.3f}, {rect.y0 * scale:.3f}; {rect.x1 * scale:.3f}, {rect.y1 * scale:.3f})"


class Cell:
    """A cell drawn once and placed as instances; each shape names the terminal it belongs to, or none."""

    def __init__(self, board, name):
        self.board, self.name = board, name
        self.cell = board.layout.create_cell(name)
        self.shapes = []

    def box(self, layer, rect, terminal=""):
        self.board.check_grid(rect)
        self.cell.shapes(self.board.index(layer)).insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        self.shapes.append((layer, rect, terminal))
        return rect

    def extent(self, layers=None):
        rects = [rect for layer, rect, _ in self.shapes if layers is None or layer in layers]
        return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects), max(r.x1 for r in rects),
                    max(r.y1 for r in rects))


def placed(rect, x, y, flip):
    """A cell's rectangle where an instance at x, y puts it, mirrored about the x axis when flip."""
    if flip:
        return Rect(rect.x0 + x, y - rect.y1, rect.x1 + x, y - rect.y0)
    return Rect(rect.x0 + x, rect.y0 + y, rect.x1 + x, rect.y1 + y)


class Board:
    """A top cell in integer database units, with instanced cells and a record of every net's shapes."""

    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = kit.dbu
        self.top = self.layout.create_cell(name)
        self.grid = round(kit.grid / kit.dbu)
        self.cells = {}
        self.record = Record(kit)
        self.drawn = []

    def index(self, layer):
        return self.layout.layer(*self.kit.layer(layer))

    def check_grid(self, rect):
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            if not isinstance(value, int) or value % self.grid:
                raise LayoutError(f"{value} is not a whole number of {self.kit.grid} um grid steps in database units")
        if rect.x1 <= rect.x0 or rect.y1 <= rect.y0:
            raise LayoutError(f"empty box {rect}")

    def cell(self, name, draw):
        """The cell of this name, drawn by draw(cell) the first time it is asked for."""
        if name not in self.cells:
            self.cells[name] = Cell(self, name)
            draw(self.cells[name])
        return self.cells[name]

    def place(self, cell, x, y, nets, flip=False):
        """An instance of cell at x, y; nets maps each terminal of the cell to its net. Returns its shapes."""
        trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, x, y)
        self.top.insert(db.CellInstArray(cell.cell.cell_index(), trans))
        shapes = []
        for layer, rect, terminal in cell.shapes:
            where = placed(rect, x, y, flip)
            if terminal and terminal not in nets:
                raise LayoutError(f"instance of {cell.name} at {x}, {y} gives no net to terminal {terminal}")
            net = nets.get(terminal, "")
            if net:
                self.record.add(layer, where, net)
            shapes.append((layer, where, net))
        self.drawn += shapes
        return shapes

    def box(self, layer, rect, net=""):
        self.check_grid(rect)
        self.top.shapes(self.index(layer)).insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        self.record.add(layer, rect, net)
        self.drawn.append((layer, rect, net))
        return rect

    def label(self, metal, text, rect):
        x, y = self.snap((rect.x0 + rect.x1) // 2), self.snap((rect.y0 + rect.y1) // 2)
        for purpose in ("label", "pin"):
            self.top.shapes(self.index(f"{metal}_{purpose}")).insert(db.Text(text, db.Trans(x, y)))
        self.top.shapes(self.index(f"{metal}_pin")).insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))

    def snap(self, value):
        return value - value % self.grid

    def extent(self, layers=None):
        rects = [rect for layer, rect, _ in self.drawn if layers is None or layer in layers]
        if not rects:
            raise LayoutError("nothing is drawn")
        return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects), max(r.x1 for r in rects),
                    max(r.y1 for r in rects))

    def write(self, path):
        # GDS without timestamps, so that one drawing is one file byte for byte
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        return files.replace(path, lambda partial: self.layout.write(str(partial), options))
