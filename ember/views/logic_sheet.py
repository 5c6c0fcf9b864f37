"""Datasheet page of a logic cell beside its kit twin"""

from ember import template as t
from ember.char import CharError, liberty
from ember.char.grid import NOMINAL
from ember.views.sheet import function_and_pins, goals

KIT_ROW_HEIGHT = 3.78


def _mean_leakage(library, cell):
    return float(library.one("cell", cell).attributes["cell_leakage_power"])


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


ROWS = [("delay_rise", "{pin} to {output} delay, {output} rising", "ps", 1),
        ("delay_fall", "{pin} to {output} delay, {output} falling", "ps", 1),
        ("transition_rise", "{output} rise transition, 20 % to 80 %", "ps", 1),
        ("transition_fall", "{output} fall transition, 80 % to 20 %", "ps", 1),
        ("energy", "Internal energy, one rise and one fall of {output}", "fJ", 2),
        ("leakage", "Leakage, mean over the input states", "pW", 0)]


def text(cell, libraries, twin, twin_corner, command):
    """One page for a logic cell, from the Liberty of every corner and the kit twin."""
    inputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "input"]
    outputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "output"]
    width = cell.WIDTH
    kit_area = float(twin.one("cell", cell.KIT_TWIN).attributes["area"])
    names = list(libraries)
    lines = [f"<!-- Written by `{command}` from the Liberty of `make lib` and `make kitref`; "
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
