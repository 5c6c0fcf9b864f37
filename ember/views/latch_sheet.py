"""Datasheet page of a latch"""

from ember import kit, template as t
from ember.char import CharError, liberty
from ember.char.grid import NOMINAL
from ember.views.adder_sheet import KIT_LIBERTY, figure, specification
from ember.views.datasheet import pins

BENCH_FIGURES = [("cq_rise_ps", "GATE to Q, Q rising"),
                 ("cq_fall_ps", "GATE to Q, Q falling"),
                 ("cq_mismatch_ps", "Magnitude of rise minus fall")]
CONSTRAINTS = [("D", "setup_falling", "rise_constraint", "Setup of rising D to falling GATE"),
               ("D", "setup_falling", "fall_constraint", "Setup of falling D to falling GATE"),
               ("D", "hold_falling", "rise_constraint", "Hold of rising D after falling GATE"),
               ("D", "hold_falling", "fall_constraint", "Hold of falling D after falling GATE"),
               ("GATE", "min_pulse_width", "rise_constraint", "Minimum width of GATE high")]


def middle(library, cell, pin, timing_type, table):
    """A constraint table's value at the middle of its grid, in ns, with the
    index values of that point."""
    where = f"{library.arguments[0]}, {cell} pin {pin}, {timing_type} {table}"
    group = library.one("cell", cell).one("pin", pin)
    found = [timing for timing in group.find("timing")
             if timing.attributes.get("timing_type") == timing_type]
    if len(found) != 1:
        raise CharError(f"{where}: {len(found)} timing groups, not one")
    values = found[0].one(table)
    rows = liberty.numbers(values.attributes.get("values", []), where)
    indices = [liberty.numbers(values.attributes[key], where)[0]
               for key in ("index_1", "index_2") if key in values.attributes]
    if not rows or not indices:
        raise CharError(f"{where}: the table holds no values or no index")
    if len(indices) == 1:
        rows = [[value] for value in rows[0]] if len(rows) == 1 else rows
    shape = [len(rows), len(rows[0])]
    expected = [len(index) for index in indices] + [1] * (2 - len(indices))
    if shape != expected or any(len(row) != shape[1] for row in rows):
        raise CharError(f"{where}: values of shape {shape} for an index of {expected}")
    row, column = shape[0] // 2, shape[1] // 2
    point = [indices[0][row]] + ([indices[1][column]] if len(indices) == 2 else [])
    return rows[row][column], point


def kit_area(name):
    return float(liberty.read(kit.root() / KIT_LIBERTY).one("cell", name).attributes["area"])


def text(cell, libraries, found, command):
    names = list(libraries)
    bench = f"latch_{cell.NAME.split('_')[1]}"
    enable, data = cell.LATCH["enable"], cell.LATCH["data_in"]
    lines = [f"<!-- Written by `{command}` from the Liberty of `make lib` and the runs of "
             "`make benches`; do not edit. -->", "",
             f"# {cell.NAME}", "",
             f"{cell.TITLE}. Q follows {data} while {enable} is high and holds its value while "
             f"{enable} is low. {data} drives only the gates of a clocked inverter, so a "
             "pass-transistor output can drive it. The nearest kit cell is "
             f"{cell.KIT_TWIN}.", "",
             "## Function", "",
             f"| {enable} | {data} | Q |", "|---|---|---|",
             "| 1 | 0 | 0 |", "| 1 | 1 | 1 |", "| 0 | any | Q held |", "",
             *pins(cell, libraries)]

    area = cell.WIDTH * t.ROW_HEIGHT
    lines += ["", "## Area", "",
              "| Cell | Sites | Area (um2) |", "|---|---|---|",
              f"| {cell.NAME} | {t.sites(cell.WIDTH)} | {area:.2f} |",
              f"| {cell.KIT_TWIN} | | {kit_area(cell.KIT_TWIN):.2f} |", ""]

    lines += ["## Delays from Liberty", "",
              f"Input slew {NOMINAL[0] * 1000:.1f} ps (20 % to 80 %, a straight ramp from an "
              f"ideal source) and {NOMINAL[1] * 1000:g} fF on Q.", "",
              "| Arc | " + " | ".join(f"{name}, rise / fall (ps)" for name in names) + " |",
              "|---|" + "---|" * len(names)]
    for pin in (enable, data):
        values = []
        for name in names:
            rise, fall = (liberty.nominal(libraries[name], cell.NAME, pin, "Q", table, *NOMINAL)
                          * 1000 for table in ("cell_rise", "cell_fall"))
            values.append(f"{rise:.1f} / {fall:.1f}")
        lines.append(f"| {pin} to Q | " + " | ".join(values) + " |")

    lines += ["", "## Clock to Q beside the kit latch", "",
              f"Both latches run in one bench on the netlists of `signoff extract`. {enable} is "
              f"an ideal ramp of {NOMINAL[0] * 1000:.1f} ps (20 % to 80 %), {data} settles long "
              f"before it rises, and Q carries {NOMINAL[1] * 1000:g} fF. Each delay runs from "
              f"the 50 % crossing of {enable} to that of Q.", "",
              "| Figure (ps) | " + " | ".join(f"{cell.NAME}, {name}" for name in names)
              + " | " + " | ".join(f"{cell.KIT_TWIN}, {name}" for name in names) + " |",
              "|---|" + "---|" * (2 * len(names))]
    for key, label in BENCH_FIGURES:
        values = [f"{figure(found, bench, name, key):.1f}" for name in names]
        values += [f"{figure(found, bench, name, 'kit_' + key):.1f}" for name in names]
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    lines += ["", "## Setup, hold and pulse width", "",
              "Each value is the middle point of its Liberty table, at the slews given (the "
              f"constrained pin first, then {enable}). A negative setup means that {data} may "
              f"still change after {enable} has fallen.", "",
              "| Constraint | " + " | ".join(f"{name} (ps)" for name in names)
              + " | Slews (ps) |", "|---|" + "---|" * (len(names) + 1)]
    for pin, timing_type, table, label in CONSTRAINTS:
        values, point = [], []
        for name in names:
            value, point = middle(libraries[name], cell.NAME, pin, timing_type, table)
            values.append(f"{value * 1000:.1f}")
        slews = " / ".join(f"{slew * 1000:g}" for slew in point)
        lines.append(f"| {label} | " + " | ".join(values) + f" | {slews} |")

    lines += ["", *specification(cell, [bench], found, names, area)]
    lines += ["", "## Source of the figures", "",
              "Pin capacitances, delays and constraints come from the Liberty files that "
              "`make lib` writes. The clock-to-Q figures come from `make benches`, which runs "
              f"the committed deck benches/{bench}.sp in ngspice on the netlists of "
              "`signoff extract`. signoff's spec check runs the same deck again.", ""]
    return "\n".join(lines)
