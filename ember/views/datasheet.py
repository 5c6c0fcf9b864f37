"""Datasheet writer"""

import argparse
import sys
import tomllib
from pathlib import Path

from ember import cells
from ember.benches import grid
from ember.char import CharError, bound, corners, liberty
from ember.views import adder_sheet, latch_sheet, logic_sheet, sheet

COMMAND = "python -m ember.views.datasheet"
KITREF = Path("signoff/kitref.toml")


def page(cell, out, libraries, found, twins):
    """A cell's page from the sheet that suits it, or None for a cell without one."""
    kind = getattr(cell, "KIND", "")
    if kind == "latch":
        result = grid.read(out / "benches" / grid.RESULT, list(libraries),
                           [cell.NAME, cell.KIT_TWIN])
        return latch_sheet.text(cell, libraries, found, COMMAND, twins, result)
    # a logic cell with a kit twin compares with it at the first corner of kitref
    if hasattr(cell, "KIT_TWIN"):
        corner = next(iter(twins))
        return logic_sheet.text(cell, libraries, twins[corner], corner, COMMAND)
    # the adders compare with the kit adder netlist through their benches
    if kind == "logic":
        bounded = bound.read(bound.report_path(out, cell.NAME)) \
            if cell.NAME in bound.CELLS else None
        return adder_sheet.text(cell, libraries, found, COMMAND, bounded)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        libraries = {corner.name: liberty.read(out / "lib" / Path(corner.liberty).name)
                     for corner in corners.load()}
        twins = {corner.name: liberty.read(corner.liberty) for corner in corners.load(KITREF)}
        folder = out / "datasheets"
        folder.mkdir(parents=True, exist_ok=True)
        found = sheet.results(out / "benches" / "figures.json")
        for cell in cells.ROW_CELLS:
            text = page(cell, out, libraries, found, twins)
            if text is None:
                continue
            path = folder / f"{cell.NAME}.md"
            path.write_text(text)
            print(f"datasheet: {path}")
    except (CharError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
