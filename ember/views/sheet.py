"""Common parts of the datasheets"""

import json
import tomllib
from pathlib import Path

from ember import kit
from ember.char import CharError, liberty

LIMITS = (Path("signoff/central.limits.toml"), Path("signoff/ember.limits.toml"))
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def goals(cell):
    """Bounds of the specification's [[goal]] rows on a cell's figures."""
    found = {}
    for path in LIMITS:
        for goal in tomllib.loads(path.read_text()).get("goal", []):
            name, _, figure = goal["figure"].partition(".")
            if name == cell:
                found[figure] = (goal.get("min"), goal.get("max"))
    return found


def kit_area(*names):
    """Area of kit cells together, from the kit's typical Liberty."""
    library = liberty.read(kit.root() / KIT_LIBERTY)
    return sum(float(library.one("cell", name).attributes["area"]) for name in names)


def _capacitance(library, cell, pin, edge):
    return float(library.one("cell", cell).one("pin", pin).attributes[f"{edge}_capacitance"])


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
    corners, and the cell's area goals. two_state holds the reports of make
    history by corner, whose gap the gap rows judge too."""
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
