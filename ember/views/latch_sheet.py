"""Datasheet page of a latch"""

from ember import template as t
from ember.benches import grid as grid_bench
from ember.char import CharError, liberty
from ember.char.grid import LOADS, NOMINAL, SLEWS
from ember.views.sheet import figure, kit_area, pins, specification

BENCH_FIGURES = [("cq_rise_ps", "GATE to Q, Q rising"),
                 ("cq_fall_ps", "GATE to Q, Q falling"),
                 ("cq_mismatch_ps", "Magnitude of rise minus fall")]
CONSTRAINTS = [("D", "setup_falling", "rise_constraint", "Setup of rising D to falling GATE"),
               ("D", "setup_falling", "fall_constraint", "Setup of falling D to falling GATE"),
               ("D", "hold_falling", "rise_constraint", "Hold of rising D after falling GATE"),
               ("D", "hold_falling", "fall_constraint", "Hold of falling D after falling GATE"),
               ("GATE", "min_pulse_width", "rise_constraint", "Minimum width of GATE high")]

# what the clock-to-Q balance of a latch does between the two corners, where
# it has been run on slow silicon at the typical temperature
BETWEEN_CORNERS = {
    "ember_latp_1": "The balance holds at these two corners; on slow silicon at 1.08 V and "
                    "25 C the mismatch is above the 3 ps target.",
}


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


def grid_rows(cell, libraries, twins, result):
    """Rows of the largest GATE-to-Q rise minus fall over the Liberty grid,
    of the cell and then its kit twin at every corner, each beside the
    deck's figure at that point."""
    enable = cell.LATCH["enable"]
    rows = []
    for name, sources in ((cell.NAME, libraries), (cell.KIT_TWIN, twins)):
        for corner in libraries:
            if corner not in sources:
                raise CharError(f"no Liberty of {name} at {corner}")
            worst = liberty.largest_mismatch(sources[corner], name, enable, "Q")
            run = result["corners"][corner][name]
            same = (run["slew_ns"], run["load_pf"]) == (worst.slew, worst.load) and \
                abs(run["liberty"]["difference_ps"] - worst.difference * 1000) < 1e-6
            if not same:
                raise CharError(f"the grid result of {name} at {corner} was run on other "
                                "Liberty; run make grid")
            rows.append((name, corner, worst, run["deck"]["difference_ps"]))
    return rows


def text(cell, libraries, found, command, twins, result):
    names = list(libraries)
    bench = f"latch_{cell.NAME.split('_')[1]}"
    enable, data = cell.LATCH["enable"], cell.LATCH["data_in"]
    lines = [f"<!-- Written by `{command}` from the Liberty of `make lib` and `make kitref`, "
             "and the runs of `make benches` and `make grid`; do not edit. -->", "",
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
    if cell.NAME in BETWEEN_CORNERS:
        lines += ["", BETWEEN_CORNERS[cell.NAME]]

    lines += ["", "## Rise and fall mismatch over the Liberty grid", "",
              "The mismatch in the bench above is taken at the nominal point only. If you size "
              "a pipeline whose latches drive heavier loads, use the figures below instead. At "
              f"each corner, the table gives the point of the Liberty grid ({enable} slews of "
              f"{SLEWS[0] * 1000:g} to {SLEWS[-1] * 1000:g} ps and loads of {LOADS[0] * 1000:g} "
              f"to {LOADS[-1] * 1000:g} fF on Q) where cell_rise minus cell_fall of {enable} "
              "to Q has its largest magnitude. On a tie, the point with the smaller slew, and "
              f"then the smaller load, is given. The {cell.KIT_TWIN} rows come from the kit "
              "twin, which is characterised by the same code on the kit's extracted layout.", "",
              "The bench column is the latch deck run at that slew and load, with every time "
              "of the deck stretched so that Q settles in each pulse. It must agree with "
              f"Liberty within {grid_bench.AGREEMENT_PS:g} ps.", "",
              "| Cell | Corner | Largest magnitude (ps) | Rise minus fall (ps) | "
              f"{enable} slew (ps) | Load on Q (fF) | Bench, rise minus fall (ps) |",
              "|---|---|---|---|---|---|---|"]
    for name, corner, worst, deck in grid_rows(cell, libraries, twins, result):
        lines.append(f"| {name} | {corner} | {abs(worst.difference) * 1000:.1f} | "
                     f"{worst.difference * 1000:+.1f} | {worst.slew * 1000:g} | "
                     f"{worst.load * 1000:g} | {deck:+.1f} |")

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
              "`signoff extract`. signoff's spec check runs the same deck again. The mismatch "
              "over the grid comes from the Liberty of `make lib` and the kit twin of "
              "`make kitref`, and `make grid` runs the same deck at each of its points.", ""]
    return "\n".join(lines)
