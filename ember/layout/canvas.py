"""Drawing canvas"""

import klayout.db as db

from ember import template
from ember.tech import layer
from ember.template import nm


class Canvas:
    """One cell of a layout, drawn in micrometres."""

    def __init__(self, layout, name, width):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.width = width
        self.pins = {}
        self.metal = {}

    def index(self, name):
        number, datatype = layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {name} box {x0} {y0} {x1} {y1}")
        shape = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def text(self, name, string, x, y):
        self.cell.shapes(self.index(name)).insert(db.Text(string, db.Trans(nm(x), nm(y))))

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.index(name)))

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        """Place a cell with its origin at (x, y); mirror_x flips about the x axis."""
        if mirror_x and mirror_y:
            rotation = db.Trans.R180
        elif mirror_x:
            rotation = db.Trans.M0
        elif mirror_y:
            rotation = db.Trans.M90
        else:
            rotation = db.Trans.R0
        trans = db.Trans(rotation, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))
        return trans

    def boundary(self, height=template.ROW_HEIGHT):
        self.box("prBoundary", 0, 0, self.width, height)
