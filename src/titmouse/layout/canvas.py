"""Drawing surface with an offset"""

import klayout.db as db


class LayoutError(Exception):
    pass


class Canvas:
    def __init__(self, layout, cell, dx=0, dy=0):
        self.layout, self.cell = layout, cell
        self.dx, self.dy = dx, dy

    def moved(self, dx, dy):
        return Canvas(self.layout, self.cell, self.dx + dx, self.dy + dy)

    def shapes(self, spec):
        return self.cell.shapes(self.layout.layer(*spec))

    def box(self, spec, box):
        self.shapes(spec).insert(box.moved(self.dx, self.dy))

    def rect(self, spec, left, bottom, right, top):
        self.box(spec, db.Box(left, bottom, right, top))

    def label(self, spec, text, x, y):
        self.shapes(spec).insert(db.Text(text, db.Trans(x + self.dx, y + self.dy)))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x + self.dx, y + self.dy)))


def snap(value, grid=5):
    return int(round(value / grid)) * grid
