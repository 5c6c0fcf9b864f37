"""Datasheet page of a full adder"""

import json
import tomllib
from pathlib import Path

from ember import kit, template as t
from ember.benches import decks, history
from ember.char import CharError, liberty
from ember.char.grid import NOMINAL
from ember.views.datasheet import LIMITS, function_and_pins, goals

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PATTERN_FIGURES = [("sum_max_ps", "Largest S delay", "ps"),
                   ("co_max_ps", "Largest CO delay", "ps"),
                   ("gap_ps", "S-to-CO gap, one-state bound", "ps"),
                   ("gap_seen_ps", "Largest S-to-CO gap seen within one occurrence", "ps"),
                   ("jitter_ps", "Jitter, larger spread of one output", "ps"),
                   ("history_ps", "Largest spread of one transition over its histories", "ps"),
                   ("power_uw", "Mean power, cell and last driver stages", "uW")]
# history spreads and gap bounds that the datasheet lists, largest first
SPREADS = 5
GAP_ROWS = 3
REPORTS = Path("reports")

# fa64_fadb on the layout with short internal nets at the widths of the
# schematic loop, before the loop on extracted netlists re-sized the cell:
# the `make benches` run of commit f78b95d
EARLIER = {
    "ember_fadb_1": {
        "run": "the `make benches` run of commit f78b95d, on the re-laid layout at the widths "
               "of the schematic sizing loop",
        "tt": {"sum_max_ps": 469.8, "co_max_ps": 376.3, "gap_seen_ps": 218.7, "jitter_ps": 353.4,
               "history_ps": 202.7, "power_uw": 13.1, "h_low_pct": 35.7, "hb_high_pct": 65.4,
               "s4_high_pct": 100.0, "s4_low_pct": 0.0, "chain_ps": 931.4},
        "ss": {"sum_max_ps": 908.1, "co_max_ps": 625.2, "gap_seen_ps": 350.3, "jitter_ps": 714.2,
               "history_ps": 464.1, "power_uw": 10.5, "h_low_pct": 37.6, "hb_high_pct": 63.0,
               "s4_high_pct": 100.0, "s4_low_pct": 0.0, "chain_ps": 1553.4},
    },
}


def results(path):
    """The figures of `make benches`, by bench and corner."""
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise CharError(f"no bench results at {path}; run make benches ({error.strerror})") \
            from error
    except ValueError as error:
        raise CharError(f"cannot read the bench results {path}: {error}") from error


def figure(found, bench, corner, name):
    try:
        return found[bench][corner]["figures"][name]
    except KeyError as error:
        raise CharError(f"the bench results lack {bench}.{name} at {corner}") from error


def kit_area():
    library = liberty.read(kit.root() / KIT_LIBERTY)
    cells = [*decks.KIT_CELLS, "sg13g2_xnor2_1"]
    return sum(float(library.one("cell", name).attributes["area"]) for name in cells)


def spec_rows(benches):
    """Specification rows whose figure one of the benches measures."""
    rows = []
    for path in LIMITS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row["figure"].split(".")[0] in benches:
                rows.append(row)
    return rows


def verdict(row, value):
    low, high = row.get("min"), row.get("max")
    met = (low is None or value >= low) and (high is None or value <= high)
    return "met" if met else "missed"


def specification(cell, benches, found, names, area, two_state=None):
    """The Specification section: each row that the benches measure, at its
    corners, and the cell's area goals. two_state holds the reports of
    make history by corner, whose gap is judged by the gap rows too."""
    lines = ["## Specification", "",
             "| Row | Figure | Corner | Limit | Measured | |", "|---|---|---|---|---|---|"]
    for row in spec_rows(benches):
        bench_name, key = row["figure"].split(".")
        limit = " and ".join(part for part in (
            f"at least {row['min']}" if "min" in row else "",
            f"at most {row['max']}" if "max" in row else "") if part)
        for name in row.get("corners", names):
            value = figure(found, bench_name, name, key)
            kind = "stretch, " if row.get("stretch") else ""
            lines.append(f"| {row['name']} | {row['figure']} | {name} | {limit} "
                         f"{row.get('unit', '')} | {value:.1f} | {kind}{verdict(row, value)} |")
            if two_state and key == "gap_ps":
                value = two_state[name].figures[key]
                lines.append(f"| {row['name']}, two-state bound | {row['figure']} of "
                             f"`make history` | {name} | {limit} {row.get('unit', '')} | "
                             f"{value:.1f} | {kind}{verdict(row, value)} |")
    for figure_name, (low, high) in sorted(goals(cell.NAME).items()):
        lines.append(f"| goal | {cell.NAME}.{figure_name} | all | at most {high} | "
                     f"{area:.2f} | {verdict({'min': low, 'max': high}, area)} |")
    return lines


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


def _earlier_table(cell, found, names, bench):
    """The pattern figures before the re-size beside those of this build;
    the earlier run did not take the one-state bound of the gap."""
    earlier = EARLIER[cell.NAME]
    lines = ["| Figure | " + " | ".join(f"re-laid, {name} | re-sized, {name}" for name in names)
             + " |", "|---|" + "---|" * (2 * len(names))]
    for key, label, unit in PATTERN_FIGURES:
        if key == "gap_ps":
            continue
        values = []
        for name in names:
            if name not in earlier or key not in earlier[name]:
                raise CharError(f"no figure {key} at {name} before the re-size of {cell.NAME}")
            values += [f"{earlier[name][key]:.1f}", f"{figure(found, bench, name, key):.1f}"]
        lines.append(f"| {label} ({unit}) | " + " | ".join(values) + " |")
    return lines


def _gap_section(cell, found, names, bench, two_state, kit_two_state):
    """The gap as a bound over one and two states of history, beside the
    gap seen within one occurrence, and the transitions that set it."""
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
        values = [f"{two_state[name].figures[key]:.1f}" for name in names]
        values += [f"{kit_two_state[name].figures[key]:.1f}" for name in names]
        runs = sorted({report.run.split(",")[0] for report in
                       [*two_state.values(), *kit_two_state.values()]})
        lines.append(f"| {label} | " + " | ".join(values) + f" | `make history`, "
                     f"{' and '.join(runs)} |")

    lines += ["", f"The transitions of {cell.NAME} with the largest one-state bound, "
              f"{GAP_ROWS} at each corner. Each names the step of the sequence and the state "
              "before it for the occurrence of the later output's largest delay and for that "
              "of the other output's smallest:", "",
              "| Corner | Transition (A B CI) | Bound (ps) | Later output (ps), step, after | "
              "Other output (ps), step, after | Seen (ps) |", "|---|---|---|---|---|---|"]
    for name in names:
        try:
            rows = found[bench][name]["gaps"][:GAP_ROWS]
        except (KeyError, TypeError) as error:
            raise CharError(f"the bench results lack the gap table of {bench} at "
                            f"{name}") from error
        for row in rows:
            seen = "" if row["seen_ps"] is None else f"{row['seen_ps']:.1f}"
            lines.append(f"| {name} | {row['before']} to {row['after']} | "
                         f"{row['bound_ps']:.1f} | {row['late']} {row['late_ps']:.1f}, "
                         f"{row['late_step']}, {row['late_history']} | {row['early']} "
                         f"{row['early_ps']:.1f}, {row['early_step']}, {row['early_history']} | "
                         f"{seen} |")
    return lines


def _slowest(library, cell, pin, output, table):
    return liberty.nominal(library, cell, pin, output, table, *NOMINAL) * 1000


def text(cell, libraries, found, command):
    names = list(libraries)
    inputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "input"]
    outputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "output"]
    own_benches = [f"fa64_{cell.NAME.split('_')[1]}", "module1", "chain4_fadb"]
    lines = [f"<!-- Written by `{command}` from the Liberty of `make lib` and the runs of "
             "`make benches`; do not edit. -->", "",
             f"# {cell.NAME}", "",
             f"{cell.TITLE}. It replaces the kit adder netlist that Yosys and ABC make on "
             "sg13g2_stdcell (sg13g2_inv_1, sg13g2_nand2_1, two sg13g2_xnor2_1 and "
             "sg13g2_o21ai_1). The restoring stage, two inverters on each core output, is the "
             "one departure from cell DB of the paper.", "",
             *function_and_pins(cell, libraries)]

    area = cell.WIDTH * t.ROW_HEIGHT
    lines += ["", "## Area", "",
              "| Cell | Sites | Area (um2) |", "|---|---|---|",
              f"| {cell.NAME} | {t.sites(cell.WIDTH)} | {area:.2f} |",
              f"| kit adder netlist, five kit cells | | {kit_area():.2f} |", ""]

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

    bench = own_benches[0]
    lines += ["", "## Delays in context", "",
              "Each input is driven through two ember_inv_1, and each output drives the D "
              "input of an ember_latp_1, held closed, and 2 fF of wiring. A delay runs from "
              "the 50 % crossing of a reference copy of the last input's driver to the last "
              "50 % crossing of the output, so pulses count. The kit adder netlist runs "
              "through the same bench.", "",
              "Some internal nodes of the cell float, so the delay of a transition depends "
              "on the states before it. The inputs therefore run through a sequence of "
              f"{len(decks.decks()[bench].bench.walk)} states in which every run of three "
              "states appears once, so that every transition follows every state, and each "
              "figure is taken over every occurrence.", "",
              *_figure_table(cell, found, names, bench, "fa64_kit")]
    two_state = {name: history.read_report(history.report_path(REPORTS, bench, name))
                 for name in names}
    kit_two_state = {name: history.read_report(history.report_path(REPORTS, "fa64_kit", name))
                     for name in names}
    lines += ["", *_gap_section(cell, found, names, bench, two_state, kit_two_state)]
    if cell.NAME in EARLIER:
        lines += ["", "The same figures before the re-size, from "
                  f"{EARLIER[cell.NAME]['run']}, beside those of this build (re-sized by the "
                  "sizing loop on extracted netlists):", "",
                  *_earlier_table(cell, found, names, bench)]
    lines += ["", "The same figures over a pattern that takes each transition once, in one "
              "order, show how much of them only the full history reveals.", "",
              *_figure_table(cell, found, names, f"{bench}_walk", "fa64_kit_walk", history=False),
              "", f"The largest history spreads of {cell.NAME}, {SPREADS} at each corner, each "
              "with the state "
              "before the transition that gives its smallest and its largest delay:", "",
              "| Corner | Transition (A B CI) | Output | Smallest (ps), after | "
              "Largest (ps), after | Spread (ps) |", "|---|---|---|---|---|---|"]
    for name in names:
        try:
            rows = found[bench][name]["history"][:SPREADS]
        except (KeyError, TypeError) as error:
            raise CharError(f"the bench results lack the history table of {bench} at "
                            f"{name}") from error
        for row in rows:
            lines.append(f"| {name} | {row['before']} to {row['after']} | {row['output']} | "
                         f"{row['least_ps']:.1f}, {row['least_history']} | "
                         f"{row['most_ps']:.1f}, {row['most_history']} | "
                         f"{row['spread_ps']:.1f} |")

    earlier = EARLIER.get(cell.NAME)
    lines += ["", "## Swing", ""]
    if earlier:
        lines += [f"The columns before the re-size come from {earlier['run']}.", ""]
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
            values += [f"{earlier[name][key]:.1f}" for name in names]
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    lines += ["", "## Current between the input drivers", "",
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
        states = {name: found["cross_fadb"][name]["states"] for name in names}
    except KeyError as error:
        raise CharError(f"the bench results lack cross_fadb at {error}") from error
    for number, entry in enumerate(states[names[0]]):
        values = [f"{states[name][number]['cross_ua']:.3f}, {states[name][number]['h_pct']:.1f}, "
                  f"{states[name][number]['hb_pct']:.1f}" for name in names]
        lines.append(f"| {' '.join(entry['state'])} | " + " | ".join(values) + " |")

    lines += ["", *specification(cell, own_benches, found, names, area, two_state)]
    lines += ["", "## Source of the figures", "",
              "The pin capacitances and the delays from Liberty come from the files that "
              "`make lib` writes. Every other figure comes from `make benches`, which runs the "
              "committed decks in `benches/` in ngspice on the netlists of `signoff extract`, "
              "both for this cell and for the five kit cells. signoff's spec check runs the same "
              "decks again.", ""]
    return "\n".join(lines)
