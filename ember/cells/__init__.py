"""Library cells, in the order the views are written."""

from ember.cells import inv, tap, fadb, fadb_core, famir, famir_plain, latp, edge, edge_latch

ALL = [inv, tap, fadb, famir, latp, edge, edge_latch]
ROW_CELLS = [cell for cell in ALL if cell.ROW]
# subcells that only library cells place
PARTS = [fadb_core]
# cells drawn only for comparison and sizing, never part of the library
REFERENCES = [famir_plain]
# A part's rows are slots of the floorplan of the cell that places it, so
# that cell's recipe draws the part, and the part's module stays below it.
PART_RECIPES = {fadb_core.NAME: fadb.draw_core}


def by_name(name):
    for cell in ALL + PARTS + REFERENCES:
        if cell.NAME == name:
            return cell
    raise KeyError(f"no cell named {name!r} in the library")


def members(cell):
    """Names of the cells that a cell places."""
    return sorted({instance.cell for instance in cell.NETLIST.instances})


def draw(cell, canvas, subcell):
    """Run a cell's recipe on a canvas; subcell(name) gives a placed cell's canvas."""
    if cell.NAME in PART_RECIPES:
        PART_RECIPES[cell.NAME](canvas)
    elif not cell.NETLIST.instances:
        cell.draw(canvas)
    else:
        cell.draw(canvas, {name: subcell(name) for name in members(cell)})
    return canvas
