"""GDS writer"""

import klayout.db as db

from ember.layout.canvas import Canvas


def build(cell, layout=None, subcells=None):
    """Draw a cell, and the cells it places, into one layout."""
    from ember.cells import by_name

    layout = layout or db.Layout()
    layout.dbu = 0.001
    subcells = {} if subcells is None else subcells
    if cell.ROW:
        canvas = Canvas(layout, cell.NAME, cell.WIDTH)
        cell.draw(canvas)
    else:
        for name in sorted({instance.cell for instance in cell.NETLIST.instances}):
            if name not in subcells:
                subcells[name] = build(by_name(name), layout, subcells)
        canvas = Canvas(layout, cell.NAME, cell.WIDTH)
        cell.draw(canvas, subcells)
    return canvas


def write(cell, path):
    canvas = build(cell)
    canvas.layout.write(str(path))
    return canvas
