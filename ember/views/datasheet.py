"""Datasheet writer"""

import argparse
import sys
import tomllib
from pathlib import Path

from ember import cells, template as t
from ember.char import CharError, corners, liberty
from ember.char.grid import NOMINAL

COMMAND = "python -m ember.views.datasheet"
KITREF = Path("signoff/kitref.toml")
LIMITS = (Path("signoff/central.limits.toml"), Path("signoff/ember.limits.toml"))
KIT_ROW_HEIGHT = 3.78


def goals(cell):
    """Bounds of the specification's [[goal]] rows on a cell's figures."""
    found = {}
    for path in LIMITS:
        for goal in tomllib.loads(path.read_text()).get("goal", []):
            name, _, figure = goal["figure"].partition(".")
            if name == cell:
                found[figure] = (goal.get("min"), goal.get("max"))
    return found


def _mean_leakage(library, cell):
    return float(library.one("cell", cell).attributes["cell_leakage_power"])


def _capacitance(library, cell, pin, edge):
    return float(library.one("cell", cell).one("pin", pin).attributes[f"{edge}_capacitance"])


def figures(library, cell, pin, output):
    """Nominal-point figures of one default arc: ps, fJ and pW."""
    slew, load = NOMINAL

    def at(table):
        return liberty.nominal(library, cell, pin, output, table, slew, load)

    return {"delay_rise": at("cell_rise") * 1000, "delay_fall": at("cell_fall") * 1000,
            "transition_rise": at("rise_transition") * 1000,
            "transition_fall": at("fall_transition") * 1000,
            "energy": (at("rise_power") + at("fall_power")) * 1000,
            "leakage": _mean_leakage(library, cell)}


def function_and_pins(cell, libraries):
    """The Function and Pins sections of a cell's page."""
    outputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "output"]
    lines = ["## Function", "", "| Output | Function |", "|---|---|"]
    lines += [f"| {output} | {cell.FUNCTION[output]} |" for output in outputs]
    return lines + [""] + pins(cell, libraries)


def pins(cell, libraries):
    """The Pins section of a cell's page, with the capacitance at every corner."""
    names = list(libraries)
    inputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "input"]
    lines = ["## Pins", "",
             "| Pin | Direction | " + " | ".join(
                 f"Capacitance {name}, rise / fall (fF)" for name in names) + " |",
             "|---|---|" + "---|" * len(names)]
    for port in cell.PORTS:
        values = []
        for name in names:
            if port in inputs:
                rise = _capacitance(libraries[name], cell.NAME, port, "rise") * 1000
                fall = _capacitance(libraries[name], cell.NAME, port, "fall") * 1000
                values.append(f"{rise:.2f} / {fall:.2f}")
            else:
                values.append("")
        lines.append(f"| {port} | {cell.DIRECTIONS[port]} | " + " | ".join(values) + " |")
    return lines


ROWS = [("delay_rise", "{pin} to {output} delay, {output} rising", "ps", 1),
        ("delay_fall", "{pin} to {output} delay, {output} falling", "ps", 1),
        ("transition_rise", "{output} rise transition, 20 % to 80 %", "ps", 1),
        ("transition_fall", "{output} fall transition, 80 % to 20 %", "ps", 1),
        ("energy", "Internal energy, one rise and one fall of {output}", "fJ", 2),
        ("leakage", "Leakage, mean over the input states", "pW", 0)]


def text(cell, libraries, twin, twin_corner):
    """One page for a logic cell, from the Liberty of every corner and the kit twin."""
    inputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "input"]
    outputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "output"]
    width = cell.WIDTH
    kit_area = float(twin.one("cell", cell.KIT_TWIN).attributes["area"])
    names = list(libraries)
    lines = [f"<!-- Written by `{COMMAND}` from the Liberty of `make lib` and `make kitref`; "
             "do not edit. -->", "",
             f"# {cell.NAME}", "",
             f"{cell.TITLE}. The nearest kit cell is {cell.KIT_TWIN}.", "",
             *function_and_pins(cell, libraries)]
    lines += ["", "## Area", "",
              "| Cell | Width (um) | Height (um) | Area (um2) |", "|---|---|---|---|",
              f"| {cell.NAME} | {width:.2f} ({t.sites(width)} sites) | {t.ROW_HEIGHT:.2f} | "
              f"{width * t.ROW_HEIGHT:.2f} |",
              f"| {cell.KIT_TWIN} | {kit_area / KIT_ROW_HEIGHT:.2f} | {KIT_ROW_HEIGHT:.2f} | "
              f"{kit_area:.2f} |", ""]
    bounds = goals(cell.NAME)
    if bounds:
        lines += ["The specification bounds these figures of the cell:", "",
                  "| Figure | At least | At most |", "|---|---|---|"]
        for figure, (low, high) in sorted(bounds.items()):
            lines.append(f"| {cell.NAME}.{figure} | {'' if low is None else low} | "
                         f"{'' if high is None else high} |")
        lines.append("")
    lines += ["## Timing and energy at the nominal point", "",
              f"Input slew {NOMINAL[0] * 1000:.1f} ps (20 % to 80 %, a straight ramp) and "
              f"{NOMINAL[1] * 1000:g} fF on the output. Delays are taken between 50 % "
              "crossings. The kit twin is the kit cell characterised by the same code on its "
              f"extracted layout, at {twin_corner} only.", ""]
    header = ["Figure"] + [f"{cell.NAME}, {name}" for name in names] + \
        [f"{cell.KIT_TWIN}, {twin_corner}"]
    lines += ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for pin in inputs:
        for output in outputs:
            own = {name: figures(libraries[name], cell.NAME, pin, output) for name in names}
            kit = figures(twin, cell.KIT_TWIN, *_kit_pins(twin, cell.KIT_TWIN))
            for key, label, unit, digits in ROWS:
                values = [f"{own[name][key]:.{digits}f}" for name in names]
                values.append(f"{kit[key]:.{digits}f}")
                lines.append(f"| {label.format(pin=pin, output=output)} ({unit}) | "
                             + " | ".join(values) + " |")
    lines += ["", "## Source of the figures", "",
              "Every figure comes from the Liberty files that `make lib` writes for the "
              + " and ".join(f"{name} ({library.arguments[0]})"
                             for name, library in libraries.items())
              + " corners, characterised in ngspice on the netlist of `signoff extract`. "
              f"The {cell.KIT_TWIN} column comes from the kit twin of `make kitref` "
              f"({twin.arguments[0]}). Internal energy is the supply's energy less leakage "
              "and less the load's CV2 on the rising output.", ""]
    return "\n".join(lines)


def _kit_pins(library, name):
    cell = library.one("cell", name)
    inputs = [pin.arguments[0] for pin in cell.find("pin")
              if pin.attributes.get("direction") == "input"]
    outputs = [pin.arguments[0] for pin in cell.find("pin")
               if pin.attributes.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise CharError(f"{name}: the datasheet compares one-input, one-output kit cells")
    return inputs[0], outputs[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        every = corners.load()
        libraries = {corner.name: liberty.read(out / "lib" / Path(corner.liberty).name)
                     for corner in every}
        twin_corners = corners.load(KITREF)
        twins = {corner.name: liberty.read(corner.liberty) for corner in twin_corners}
        twin_corner = twin_corners[0]
        twin = twins[twin_corner.name]
        folder = out / "datasheets"
        folder.mkdir(parents=True, exist_ok=True)
        from ember.benches import grid
        from ember.views import adder_sheet, latch_sheet
        found = adder_sheet.results(out / "benches" / "figures.json")
        for cell in cells.ROW_CELLS:
            kind = getattr(cell, "KIND", "")
            path = folder / f"{cell.NAME}.md"
            if kind == "latch":
                result = grid.read(out / "benches" / grid.RESULT, list(libraries),
                                   [cell.NAME, cell.KIT_TWIN])
                path.write_text(latch_sheet.text(cell, libraries, found, COMMAND, twins, result))
            elif hasattr(cell, "KIT_TWIN"):
                path.write_text(text(cell, libraries, twin, twin_corner.name))
            # the adders compare with the kit adder netlist through their benches
            elif kind == "logic":
                path.write_text(adder_sheet.text(cell, libraries, found, COMMAND))
            else:
                continue
            print(f"datasheet: {path}")
    except (CharError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
