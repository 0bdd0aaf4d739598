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


class Canvas:
    """A top cell drawn flat, in um, on the kit's grid."""

    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = kit.dbu
        self.cell = self.layout.create_cell(name)
        self.grid = round(kit.grid / kit.dbu)
        self.shapes = []

    def units(self, value):
        number = round(value / self.kit.dbu)
        if number % self.grid:
            raise LayoutError(f"{value:.4f} um is off the {self.kit.grid} um grid")
        return number

    def _index(self, layer):
        number, datatype = self.kit.layer(layer)
        return self.layout.layer(number, datatype)

    def box(self, layer, rect):
        if rect.x1 <= rect.x0 or rect.y1 <= rect.y0:
            raise LayoutError(f"empty {layer} box {rect}")
        box = db.Box(self.units(rect.x0), self.units(rect.y0), self.units(rect.x1), self.units(rect.y1))
        self.cell.shapes(self._index(layer)).insert(box)
        self.shapes.append((layer, rect))
        return rect

    def label(self, metal, text, x, y, pin_rect=None):
        self.cell.shapes(self._index(f"{metal}_label")).insert(db.Text(text, db.Trans(self.units(x), self.units(y))))
        if pin_rect is not None:
            self.box(f"{metal}_pin", pin_rect)
            self.cell.shapes(self._index(f"{metal}_pin")).insert(db.Text(text, db.Trans(self.units(x), self.units(y))))

    def bbox(self):
        box = self.cell.bbox()
        scale = self.kit.dbu
        return Rect(box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)

    def write(self, path):
        # klayout picks the format from the suffix, which the temporary file keeps
        return files.replace(path, lambda partial: self.layout.write(str(partial)))
