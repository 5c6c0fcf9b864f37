"""Drawing canvas"""

import klayout.db as db

from ember import template, tech
from ember.template import nm


def transform(x, y, mirror_x=False, mirror_y=False):
    """Placement with the origin at (x, y); mirror_x flips about the x axis."""
    if mirror_x and mirror_y:
        rotation = db.Trans.R180
    elif mirror_x:
        rotation = db.Trans.M0
    elif mirror_y:
        rotation = db.Trans.M90
    else:
        rotation = db.Trans.R0
    return db.Trans(rotation, nm(x), nm(y))


class Canvas:
    """One cell of a layout, drawn in micrometres through klayout.db on the
    project's own layer map."""

    def __init__(self, layout, name, width):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._start(name, width)

    def _start(self, name, width):
        self.name = name
        self.width = width
        self.pins = {}
        self.metal = {}
        self.metal2 = {}

    def index(self, name):
        number, datatype = tech.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {name} box {x0} {y0} {x1} {y1}")
        shape = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self._box(name, shape)
        return shape

    def _box(self, name, shape):
        self.cell.shapes(self.index(name)).insert(shape)

    def text(self, name, string, x, y):
        self.cell.shapes(self.index(name)).insert(db.Text(string, db.Trans(nm(x), nm(y))))

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.index(name)))

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        """Place a cell with its origin at (x, y); mirror_x flips about the x axis."""
        trans = transform(x, y, mirror_x, mirror_y)
        self._place(child, trans)
        return trans

    def _place(self, child, trans):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    def boundary(self, height=template.ROW_HEIGHT):
        self.box("prBoundary", 0, 0, self.width, height)


class ComponentCanvas(Canvas):
    """One cell as a gdsfactory component, drawn on the active ihp-gdsfactory
    PDK's layers."""

    def __init__(self, name, width):
        import gdsfactory as gf

        self.component = gf.Component(name)
        self.layout = self.component.kcl.layout
        self.cell = self.component.kdb_cell
        self._start(name, width)

    def index(self, name):
        import gdsfactory as gf

        return gf.get_layer(tech.spec(name))

    def _box(self, name, shape):
        self.component.add_polygon(db.Polygon(shape).to_dtype(self.layout.dbu),
                                   layer=tech.spec(name))

    def text(self, name, string, x, y):
        self.component.add_label(string, position=(nm(x) / 1000, nm(y) / 1000),
                                 layer=tech.spec(name))

    def _place(self, child, trans):
        reference = self.component.add_ref(child.component)
        reference.trans = trans

