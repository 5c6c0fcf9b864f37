"""Datasheet page of a full adder"""

import csv
from dataclasses import dataclass
from pathlib import Path

from ember import template as t
from ember.benches import decks, history
from ember.cells import fadb, famir
from ember.char import CharError, bound, liberty
from ember.char.grid import NOMINAL
from ember.views.sheet import figure, function_and_pins, kit_area, specification

PATTERN_FIGURES = [("sum_max_ps", "Largest S delay", "ps"),
                   ("co_max_ps", "Largest CO delay", "ps"),
                   ("gap_ps", "S-to-CO gap, one-state bound", "ps"),
                   ("gap_seen_ps", "Largest S-to-CO gap seen within one occurrence", "ps"),
                   ("jitter_ps", "Jitter, larger spread of one output", "ps"),
                   ("history_ps", "Largest spread of one transition over its histories", "ps"),
                   ("power_uw", "Mean power, cell and last driver stages", "uW")]


@dataclass
class Page:
    """What one adder's page holds beyond the figures that every adder has."""
    departure: str           # sentence on the one departure from the paper's cell
    memory: str              # sentence on why delays depend on the states before
    walk: str = None         # bench of the same adder over the walk, if it runs
    swing: bool = False      # module1 and chain4_fadb rows
    cross: str = None        # bench of the current between the input drivers, if it runs
    benches: tuple = ()      # further benches whose specification rows the page judges


PAGES = {
    fadb.NAME: Page("The restoring stage, two inverters on each core output, is the one "
                    "departure from cell DB of the paper.",
                    "Some internal nodes of the cell float, so the delay of a transition "
                    "depends on the states before it.",
                    walk="fa64_fadb_walk", swing=True, cross="cross_fadb",
                    benches=("module1", "chain4_fadb")),
    famir.NAME: Page("CO leaves the carry gate through three inverters, where the paper's "
                     "28-transistor mirror adder has one, so that it lands with S, which the "
                     "sum gate makes only after the carry gate has switched. The two extra "
                     "inverters are the one departure from the paper's cell.",
                     "The middle nodes of the series stacks keep their charge from one state "
                     "to the next, so the delay of a transition depends on the states before "
                     "it."),
}

# what the Liberty arcs leave out; the spreads are listed under Delays in context
SETTLED_START = ("Each arc starts from a settled state. After other input histories a delay "
                 "can be longer, by up to the largest history spread under Delays in "
                 "context, and a timer using this Liberty does not see that.")

# H and HB during a step, which the Swing table of settled levels does not show
PAST_THE_RAILS = ("When A and B switch together, their coupling drives H below VSS and HB "
                  "above VDD, at peak by about a junction drop, so the drain junctions on "
                  "these nets are forward-biased and the devices gated by H and HB see more "
                  "than the 1.6 V SOA values of the kit's model cards.")

# history spreads and gap bounds that the datasheet lists, largest first
SPREADS = 5
GAP_ROWS = 3
REPORTS = Path("reports")

# the figures of the adders before the loop on extracted netlists re-sized
# them, whose first line names the run that gave them
BEFORE_RESIZE = Path("reports/fa64_before_resize.csv")
RUN_LINE = "# From "
BEFORE_COLUMNS = ["cell", "corner", "bench", "figure", "value"]


@dataclass
class Before:
    """Figures of one cell before the re-size, from one named run."""
    cell: str
    run: str
    figures: dict        # (bench, corner, figure): value

    def value(self, bench, corner, key):
        if (bench, corner, key) not in self.figures:
            raise CharError(f"no figure {bench}.{key} at {corner} before the re-size of "
                            f"{self.cell}")
        return self.figures[bench, corner, key]


def before_resize(path=BEFORE_RESIZE):
    """The figures before the re-size, by cell, from the committed report."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharError(f"no report of the figures before the re-size at {path} "
                        f"({error.strerror})") from error
    if not lines or not lines[0].startswith(RUN_LINE):
        raise CharError(f"{path}:1: the first line must name the run, as '{RUN_LINE}...'")
    run = lines[0][len(RUN_LINE):].strip()
    rows = [(number, line) for number, line in enumerate(lines, start=1)
            if line.strip() and not line.startswith("#")]
    if not rows or next(csv.reader([rows[0][1]])) != BEFORE_COLUMNS:
        raise CharError(f"{path}: the header must be {','.join(BEFORE_COLUMNS)}")

    # one value for each cell, corner, bench and figure
    found = {}
    for number, line in rows[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(BEFORE_COLUMNS) or not all(fields):
            raise CharError(f"{path}:{number}: {line!r} is not {','.join(BEFORE_COLUMNS)}")
        cell, corner, bench, name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise CharError(f"{path}:{number}: {text!r} is not a number") from None
        before = found.setdefault(cell, Before(cell, run, {}))
        if (bench, corner, name) in before.figures:
            raise CharError(f"{path}:{number}: {bench}.{name} of {cell} at {corner} is "
                            f"given twice")
        before.figures[bench, corner, name] = value
    return found


def _figure_table(cell, found, names, bench, kit_bench, history=True):
    """The pattern figures of the cell and the kit adder; a pattern that
    takes each transition once has no history spread."""
    lines = ["| Figure | " + " | ".join(f"{cell.NAME}, {name}" for name in names)
             + " | " + " | ".join(f"kit adder, {name}" for name in names) + " |",
             "|---|" + "---|" * (2 * len(names))]
    for key, label, unit in PATTERN_FIGURES:
        if key == "history_ps" and not history:
            continue
        values = [f"{figure(found, bench, name, key):.1f}" for name in names]
        values += [f"{figure(found, kit_bench, name, key):.1f}" for name in names]
        lines.append(f"| {label} ({unit}) | " + " | ".join(values) + " |")
    return lines


def _earlier_table(earlier, found, names, bench):
    """The pattern figures before the re-size beside those of this build;
    the earlier run did not take the one-state bound of the gap."""
    lines = ["| Figure | " + " | ".join(f"re-laid, {name} | re-sized, {name}" for name in names)
             + " |", "|---|" + "---|" * (2 * len(names))]
    for key, label, unit in PATTERN_FIGURES:
        if key == "gap_ps":
            continue
        values = []
        for name in names:
            values += [f"{earlier.value(bench, name, key):.1f}",
                       f"{figure(found, bench, name, key):.1f}"]
        lines.append(f"| {label} ({unit}) | " + " | ".join(values) + " |")
    return lines


def _bench_rows(found, bench, corner, table, count):
    """The first rows of a table of `make benches`, such as the history or
    the gap table of an adder bench."""
    try:
        return found[bench][corner][table][:count]
    except (KeyError, TypeError) as error:
        raise CharError(f"the bench results lack the {table} table of {bench} at "
                        f"{corner}") from error


def two_state_reports(bench, names, folder=REPORTS):
    """The reports of make history by corner, or None where it has not run
    the bench at any corner; a report at only some corners, or one that
    cannot be read, fails."""
    paths = {name: history.report_path(folder, bench, name) for name in names}
    present = [name for name, path in paths.items() if path.exists()]
    if not present:
        return None
    if len(present) != len(paths):
        lacking = [str(path) for name, path in paths.items() if name not in present]
        raise CharError(f"make history reports of {bench} stand at {', '.join(present)} but "
                        f"not at {', '.join(lacking)}")
    return {name: history.read_report(path) for name, path in paths.items()}


def _gap_section(cell, found, names, bench, two_state, kit_two_state):
    """The gap as a bound over one and two states of history, beside the
    gap seen within one occurrence, and the transitions that set it.
    two_state is None where make history has not run the cell's bench."""
    lines = ["### Gap over the histories", "",
             "The gap that the specification rows judge is the one-state bound. For each "
             "transition it is the later output's largest delay less the other output's "
             "smallest, over every occurrence in the sequence, and the bound is the largest "
             "of these over the transitions. It covers every pairing of S and CO that one "
             "state of history can give, so it is never below the gap seen within one "
             "occurrence. Both outputs also depend on the state two steps back, so `make "
             "history` runs the same bench over a sequence of "
             f"{len(decks.two_state(bench).bench.walk)} states in which every run of four "
             "states appears once, and takes the same bound there.", "",
             "| Figure | " + " | ".join(f"{cell.NAME}, {name}" for name in names)
             + " | " + " | ".join(f"kit adder, {name}" for name in names) + " | Run |",
             "|---|" + "---|" * (2 * len(names) + 1)]
    for key, label in (("gap_ps", "One-state bound (ps)"),
                       ("gap_seen_ps", "Largest gap seen within one occurrence (ps)")):
        values = [f"{figure(found, bench, name, key):.1f}" for name in names]
        values += [f"{figure(found, 'fa64_kit', name, key):.1f}" for name in names]
        lines.append(f"| {label} | " + " | ".join(values) + " | `make benches` of this "
                     "build |")
    for key, label in (("gap_ps", "Two-state bound (ps)"),
                       ("gap_seen_ps", "Largest gap seen within one occurrence, two-state "
                                       "sequence (ps)")):
        values = [f"{two_state[name].figures[key]:.1f}" if two_state else "not run"
                  for name in names]
        values += [f"{kit_two_state[name].figures[key]:.1f}" for name in names]
        runs = sorted({report.run.split(",")[0] for report in
                       [*(two_state or {}).values(), *kit_two_state.values()]})
        lines.append(f"| {label} | " + " | ".join(values) + f" | `make history`, "
                     f"{' and '.join(runs)} |")

    lines += ["", f"The transitions of {cell.NAME} with the largest one-state bound, "
              f"{GAP_ROWS} at each corner. Each names the step of the sequence and the state "
              "before it for the occurrence of the later output's largest delay and for that "
              "of the other output's smallest:", "",
              "| Corner | Transition (A B CI) | Bound (ps) | Later output (ps), step, after | "
              "Other output (ps), step, after | Seen (ps) |", "|---|---|---|---|---|---|"]
    for name in names:
        for row in _bench_rows(found, bench, name, "gaps", GAP_ROWS):
            seen = "" if row["seen_ps"] is None else f"{row['seen_ps']:.1f}"
            lines.append(f"| {name} | {row['before']} to {row['after']} | "
                         f"{row['bound_ps']:.1f} | {row['late']} {row['late_ps']:.1f}, "
                         f"{row['late_step']}, {row['late_history']} | {row['early']} "
                         f"{row['early_ps']:.1f}, {row['early_step']}, {row['early_history']} | "
                         f"{seen} |")
    return lines


def _swing_section(found, names, earlier):
    """Weak levels inside ember_fadb_1 and the sum at the end of a ripple chain."""
    lines = ["## Swing", ""]
    if earlier:
        lines += [f"The columns before the re-size come from {earlier.run}.", ""]
    heads = names + ([f"{name}, before the re-size" for name in names] if earlier else [])
    lines += ["| Figure | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    for bench_name, key, label in [
            ("module1", "h_low_pct", "Highest settled H with A and B low (% of VDD)"),
            ("module1", "hb_high_pct", "Lowest settled HB with A and B high (% of VDD)"),
            ("chain4_fadb", "s4_high_pct", "Lowest high of the fourth sum of a chain "
                                           "(% of VDD)"),
            ("chain4_fadb", "s4_low_pct", "Highest low of the fourth sum of a chain "
                                          "(% of VDD)"),
            ("chain4_fadb", "chain_ps", "Largest delay to the fourth sum of a chain (ps)")]:
        values = [f"{figure(found, bench_name, name, key):.1f}" for name in names]
        if earlier:
            values += [f"{earlier.value(bench_name, name, key):.1f}" for name in names]
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return lines + ["", PAST_THE_RAILS]


def _cross_section(found, names, bench):
    """Current from one input driver to another through the cell, per input state."""
    lines = ["## Current between the input drivers", "",
             "A and CI reach source and drain terminals of the core, so a driver can send "
             "current through the cell into another driver. This current does not pass "
             "through the cell's VDD, so Liberty leakage leaves it out. The table gives its "
             "mean over the last nanosecond of a 5 ns hold of each input state, for the way "
             "into the state that gives the most, and H and HB at the end of the hold. They "
             "decay from "
             "their weak levels over hundreds of nanoseconds, so the current falls with them.",
             "",
             "| A B CI | " + " | ".join(f"{name}: between drivers (uA), H and HB (% of VDD)"
                                        for name in names) + " |",
             "|---|" + "---|" * len(names)]
    try:
        states = {name: found[bench][name]["states"] for name in names}
    except KeyError as error:
        raise CharError(f"the bench results lack {bench} at {error}") from error
    for number, entry in enumerate(states[names[0]]):
        values = [f"{states[name][number]['cross_ua']:.3f}, {states[name][number]['h_pct']:.1f}, "
                  f"{states[name][number]['hb_pct']:.1f}" for name in names]
        lines.append(f"| {' '.join(entry['state'])} | " + " | ".join(values) + " |")
    return lines


def _slowest(library, cell, pin, output, table):
    return liberty.nominal(library, cell, pin, output, table, *NOMINAL) * 1000


def _bound_sentence(cell, rows):
    """One sentence on the slow Liberty as a bound at the typical temperature."""
    at, slow = bound.condition()
    margin = f"{bound.SHARE * 100:g} % or {bound.FLOOR_PS:g} ps"
    over = [row for row in rows if row.over]
    if not over:
        return (f"On slow silicon at {at.vdd:g} V and {at.temp:g} C, every arc of {cell.NAME} "
                f"lies within {margin} of the {slow.name} default arc (`make bound` of this "
                "build).")
    top = bound.worst(rows)
    return (f"The {slow.name} Liberty does not bound {cell.NAME} on slow silicon below "
            f"{slow.temp:g} C: at {at.vdd:g} V and {at.temp:g} C, {top.label} takes "
            f"{top.delay:.1f} ps against {top.liberty:.1f} ps, and {len(over)} of its "
            f"{len(rows)} arcs exceed the {slow.name} default arc by more than {margin} "
            "(`make bound` of this build).")


def text(cell, libraries, found, command, bounded=None):
    """The adder's page; bounded holds the rows of make bound, or None for a
    cell that it does not run."""
    if cell.NAME not in PAGES:
        raise CharError(f"no datasheet plan for the adder {cell.NAME}")
    page = PAGES[cell.NAME]
    names = list(libraries)
    inputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "input"]
    outputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "output"]
    own_benches = [f"fa64_{cell.NAME.split('_')[1]}", *page.benches]
    earlier = before_resize().get(cell.NAME)
    runs = "the runs of `make benches`" if bounded is None else \
        "the runs of `make bound` and `make benches`"
    lines = [f"<!-- Written by `{command}` from the Liberty of `make lib` and {runs}; "
             "do not edit. -->", "",
             f"# {cell.NAME}", "",
             f"{cell.TITLE}. It replaces the kit adder netlist that Yosys and ABC make on "
             "sg13g2_stdcell (sg13g2_inv_1, sg13g2_nand2_1, two sg13g2_xnor2_1 and "
             f"sg13g2_o21ai_1). {page.departure}", "",
             *function_and_pins(cell, libraries)]

    area = cell.WIDTH * t.ROW_HEIGHT
    lines += ["", "## Area", "",
              "| Cell | Sites | Area (um2) |", "|---|---|---|",
              f"| {cell.NAME} | {t.sites(cell.WIDTH)} | {area:.2f} |",
              f"| kit adder netlist, five kit cells | | "
              f"{kit_area(*decks.KIT_CELLS, 'sg13g2_xnor2_1'):.2f} |", ""]

    lines += ["## Delays from Liberty", "",
              f"The default arc of each pin is the slowest of its side states, at an input "
              f"slew of {NOMINAL[0] * 1000:.1f} ps (a straight ramp from an ideal source) and "
              f"{NOMINAL[1] * 1000:g} fF on the output.", "",
              "| Arc | " + " | ".join(f"{name}, rise / fall (ps)" for name in names) + " |",
              "|---|" + "---|" * len(names)]
    for pin in inputs:
        for output in outputs:
            values = [f"{_slowest(libraries[name], cell.NAME, pin, output, 'cell_rise'):.1f} / "
                      f"{_slowest(libraries[name], cell.NAME, pin, output, 'cell_fall'):.1f}"
                      for name in names]
            lines.append(f"| {pin} to {output} | " + " | ".join(values) + " |")
    lines += ["", SETTLED_START]
    if bounded is not None:
        lines += ["", _bound_sentence(cell, bounded)]

    bench = own_benches[0]
    lines += ["", "## Delays in context", "",
              "Each input is driven through two ember_inv_1, and each output drives the D "
              "input of an ember_latp_1, held closed, and 2 fF of wiring. A delay runs from "
              "the 50 % crossing of a reference copy of the last input's driver to the last "
              "50 % crossing of the output, so pulses count. The kit adder netlist runs "
              "through the same bench.", "",
              f"{page.memory} The inputs therefore run through a sequence of "
              f"{len(decks.decks()[bench].bench.walk)} states in which every run of three "
              "states appears once, so that every transition follows every state, and each "
              "figure is taken over every occurrence.", "",
              *_figure_table(cell, found, names, bench, "fa64_kit")]
    two_state = two_state_reports(bench, names)
    kit_two_state = {name: history.read_report(history.report_path(REPORTS, "fa64_kit", name))
                     for name in names}
    lines += ["", *_gap_section(cell, found, names, bench, two_state, kit_two_state)]
    if earlier:
        lines += ["", "The same figures before the re-size, from "
                  f"{earlier.run}, beside those of this build (re-sized by the "
                  "sizing loop on extracted netlists):", "",
                  *_earlier_table(earlier, found, names, bench)]
    if page.walk:
        lines += ["", "The same figures over a pattern that takes each transition once, in "
                  "one order, show how much of them only the full history reveals.", "",
                  *_figure_table(cell, found, names, page.walk, "fa64_kit_walk",
                                 history=False)]
    lines += ["", f"The largest history spreads of {cell.NAME}, {SPREADS} at each corner, each "
              "with the state "
              "before the transition that gives its smallest and its largest delay:", "",
              "| Corner | Transition (A B CI) | Output | Smallest (ps), after | "
              "Largest (ps), after | Spread (ps) |", "|---|---|---|---|---|---|"]
    for name in names:
        for row in _bench_rows(found, bench, name, "history", SPREADS):
            lines.append(f"| {name} | {row['before']} to {row['after']} | {row['output']} | "
                         f"{row['least_ps']:.1f}, {row['least_history']} | "
                         f"{row['most_ps']:.1f}, {row['most_history']} | "
                         f"{row['spread_ps']:.1f} |")

    if page.swing:
        lines += ["", *_swing_section(found, names, earlier)]
    if page.cross:
        lines += ["", *_cross_section(found, names, page.cross)]

    lines += ["", *specification(cell, own_benches, found, names, area, two_state)]
    if two_state is None:
        lines += ["", f"`make history` has not run {bench} on this cell yet, so this page "
                  "gives no two-state bound, and the gap rows above are judged by the "
                  "one-state bound alone."]
    compared = "" if bounded is None else \
        ", and the comparison on slow silicon at room temperature from `make bound`"
    lines += ["", "## Source of the figures", "",
              "The pin capacitances and the delays from Liberty come from the files that "
              f"`make lib` writes{compared}. Every other figure comes from `make benches`, "
              "which runs the committed decks in `benches/` in ngspice on the netlists of "
              "`signoff extract`, both for this cell and for the five kit cells. signoff's spec "
              "check runs the same decks again.", ""]
    return "\n".join(lines)
