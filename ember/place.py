"""Placement search of the cells' device groups"""

import argparse
import sys

from ember.cells import by_name
from ember.layout import placement

COMMAND = "python -m ember.place"


def place(name):
    """Search a cell's device groups and write their order beside its source."""
    try:
        cell = by_name(name)
    except KeyError as error:
        raise placement.PlacementError(error.args[0]) from error
    if not hasattr(cell, "placement_spec"):
        raise placement.PlacementError(f"{name} has no device groups to place")
    spec = cell.placement_spec()
    found = placement.search(spec, start=getattr(cell, "START", None))
    path = placement.order_path(cell)
    placement.write(spec, found, path)
    best = found.best
    print(f"place: {name}, {found.evaluations} orders, best at {found.found_at}, "
          f"spans {best.spans}, into {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("cells", nargs="+", help="cells whose device groups are searched")
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            place(name)
    except placement.PlacementError as error:
        print(f"place: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
