"""Library cells, in the order the views are written."""

from ember.cells import inv, tap, fadb, fadb_core, latp, edge, edge_latch

ALL = [inv, tap, fadb, latp, edge, edge_latch]
ROW_CELLS = [cell for cell in ALL if cell.ROW]
# subcells that only library cells place
PARTS = [fadb_core]


def by_name(name):
    for cell in ALL + PARTS:
        if cell.NAME == name:
            return cell
    raise KeyError(f"no cell named {name!r} in the library")
