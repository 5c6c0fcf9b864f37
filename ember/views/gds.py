"""GDS writer"""

import klayout.db as db

from ember import cells, tech
from ember.layout.canvas import Canvas


def placed(cell):
    """Names of every cell below a cell, at any depth."""
    found = set()
    for name in cells.members(cell):
        found |= {name, *placed(cells.by_name(name))}
    return sorted(found)


def build(cell, layout=None, subcells=None):
    """Draw a cell and the cells it places: as its gdsfactory component where
    ihp-gdsfactory serves the layers, else into one klayout.db layout."""
    if layout is None and tech.SOURCE == "ihp-gdsfactory":
        from ember.views import components

        return components.canvas_of(cell.NAME)
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    subcells = {} if subcells is None else subcells

    def subcell(name):
        if name not in subcells:
            subcells[name] = build(cells.by_name(name), layout, subcells)
        return subcells[name]

    return cells.draw(cell, Canvas(layout, cell.NAME, getattr(cell, "WIDTH", None)), subcell)


def options(canvas):
    """GDS of one cell and the cells it places, with nothing that differs
    between two builds: no timestamps and no context or meta information."""
    found = db.SaveLayoutOptions()
    found.format = "GDS2"
    found.gds2_write_timestamps = False
    found.write_context_info = False
    found.select_cell(canvas.cell.cell_index())
    return found


def write(cell, path):
    canvas = build(cell)
    canvas.layout.write(str(path), options(canvas))
    return canvas
