"""Library cells, in the order the views are written."""

from ember.cells import inv, tap, edge

ALL = [inv, tap, edge]
ROW_CELLS = [cell for cell in ALL if cell.ROW]


def by_name(name):
    for cell in ALL:
        if cell.NAME == name:
            return cell
    raise KeyError(f"no cell named {name!r} in the library")
