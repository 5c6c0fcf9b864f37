"""Characterise the library, or the kit twin"""

import argparse
import sys
import time
import tomllib
from pathlib import Path

from ember import cells
from ember.char import CharError, corners, liberty, run
from ember.views import verilog

COMMAND = "python -m ember.char"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_targets(names):
    """Kit cells with the pins, functions and area of the kit's typical Liberty."""
    kit = liberty.read(corners.pdk() / KIT_LIBERTY)
    found = []
    for name in names:
        cell = kit.one("cell", name)
        inputs, functions = [], {}
        for pin in cell.find("pin"):
            direction = pin.attributes.get("direction")
            if direction == "input":
                inputs.append(pin.arguments[0])
            elif direction == "output":
                functions[pin.arguments[0]] = pin.attributes["function"]
        storage = None
        if cell.find("latch"):
            group = cell.one("latch")
            if len(group.arguments) != 2:
                raise CharError(f"{name}: the kit's latch group names {group.arguments}")
            storage = {"state": group.arguments[0], "inverted": group.arguments[1],
                       "enable": group.attributes.get("enable", ""),
                       "data_in": group.attributes.get("data_in", "")}
        found.append(run.target(name, inputs, functions, float(cell.attributes["area"]),
                                run.EXTRACTED / f"{name}.spice", storage=storage))
    return found


def write_library(out):
    every = corners.load()
    library = run.characterise(run.library_targets(), every, out)
    folder = Path(out) / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    comment = f"Written by `{COMMAND}` from the cells of ember/cells; do not edit."
    for corner in every:
        path = folder / Path(corner.liberty).name
        path.write_text(liberty.text(corner, library[corner.name], comment))
        print(f"char: {path}")

    typical = next(corner for corner in every if corner.process == "tt")
    timing = liberty.read(folder / Path(typical.liberty).name)
    folder = Path(out) / "views" / "verilog"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells.ALL:
        path = folder / f"{cell.NAME}.v"
        path.write_text(verilog.text(cell, timing))
        print(f"char: {path}")


def write_kit_twin(config):
    settings = tomllib.loads(Path(config).read_text())
    every = corners.load(config)
    library = run.characterise(kit_targets(settings["library"]["cells"]), every, "build")
    comment = (f"Written by `{COMMAND} --kitref {config}` from the kit's extracted layouts; "
               "do not edit.")
    for corner in every:
        path = Path(corner.liberty)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.text(corner, library[corner.name], comment))
        print(f"char: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--kitref", metavar="CONFIG",
                        help="characterise the kit cells of this sign-off configuration instead")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.kitref:
            write_kit_twin(args.kitref)
        else:
            write_library(args.out)
    except CharError as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    print(f"char: done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
