"""Adder comparison tables"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ember import kit, template as t
from ember.benches import decks, runs
from ember.cells import fadb, famir, famir_plain
from ember.char import CharError
from ember.views.sheet import kit_area, results as read_results

COMMAND = "make adders"
MODULE = "python -m ember.views.adders"
RESULTS = Path("build/benches/figures.json")
OUT = Path("doc/adders_figures.rst")
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss")
# row that names each column's run, which changes with every commit
RUN_ROW = "Run"


class AdderError(CharError):
    pass


@dataclass
class Adder:
    label: str
    bench: str
    parts: list          # (extracted netlist, subckt name, instances)
    area: float          # um2
    sites: int


def kit_parts():
    """(cell, instances) of the kit adder netlist, from the deck's own lines."""
    counts = {}
    for line in decks.KIT_ADDER_LINES:
        words = line.split()
        if words[0].lower().startswith("x"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


def kit_sites(names, lef=None):
    """Sites of kit cells together, from the SIZE of each macro in the kit's LEF."""
    path = Path(lef) if lef else kit.root() / KIT_LEF
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AdderError(f"no kit LEF at {path} ({error.strerror})") from error
    widths, macro = {}, None
    for line in lines:
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro is not None:
            try:
                widths[macro] = float(words[1])
            except (IndexError, ValueError) as error:
                raise AdderError(f"{path}: cannot read the size of {macro}: '{line.strip()}'") \
                    from error
            macro = None
    total = 0
    for name in names:
        if name not in widths:
            raise AdderError(f"{path} has no macro {name}")
        try:
            total += t.sites(widths[name])
        except ValueError as error:
            raise AdderError(f"{path}: {name}: {error}") from error
    return total


def adders(lef=None):
    """The four adders of the comparison, in the order of the columns."""
    parts = kit_parts()
    kit_cells = [name for name, count in parts.items() for _ in range(count)]
    own = [(fadb, "fa64_fadb", runs.EXTRACTED), (famir, "fa64_famir", runs.EXTRACTED),
           (famir_plain, "fa64_famir_plain", runs.REFERENCE_EXTRACTED)]
    found = [Adder(cell.NAME, bench, [(folder / f"{cell.NAME}.spice", cell.NAME, 1)],
                   cell.WIDTH * t.ROW_HEIGHT, t.sites(cell.WIDTH))
             for cell, bench, folder in own]
    found.append(Adder("kit adder netlist", "fa64_kit",
                       [(runs.KIT_EXTRACTED / f"{name}.spice", name, count)
                        for name, count in parts.items()],
                       kit_area(*kit_cells), kit_sites(kit_cells, lef)))
    return found


def transistors(path, name):
    """MOS devices of one subcircuit of an extracted netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AdderError(f"no extracted netlist at {path} ({error.strerror}); run make "
                         "extract") from error

    # join continuation lines before reading the cards
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    inside, count, found = False, 0, False
    for card in cards:
        words = card.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, True
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            models = [word for word in words if word in MODELS]
            if len(models) != 1:
                raise AdderError(f"{path}: the device card '{card.strip()}' names no single "
                                 f"model of {', '.join(MODELS)}")
            count += 1
    if not found:
        raise AdderError(f"{path} holds no subcircuit {name}")
    if count == 0:
        raise AdderError(f"{path}: {name} holds no transistor")
    return count


def run_name(run):
    """The run that made a figure: the make target and the commit."""
    try:
        command, commit = run["command"], run["commit"]
    except (KeyError, TypeError) as error:
        raise AdderError(f"the bench results do not name their run ({error}); run make "
                         "benches") from error
    head, _, dirty = commit.partition("-")
    where = f"commit {head}" + (" with uncommitted changes" if dirty else "")
    return f"``{command}`` of {where}"


def bench_run(found, bench, corner):
    try:
        return found[bench][corner]
    except (KeyError, TypeError) as error:
        raise AdderError(f"the bench results lack {bench} at {corner}; run make benches") \
            from error


def number(run, key, where):
    try:
        value = run["figures"][key]
    except (KeyError, TypeError) as error:
        raise AdderError(f"the bench results lack {where}.{key}") from error
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise AdderError(f"{where}.{key} is {value!r}, not a number")
    return float(value)


def product(run, where):
    """Power-delay product in fJ: the mean power times the later output's
    largest delay, which sets the clock period."""
    power = number(run, "power_uw", where)
    delay = max(number(run, "sum_max_ps", where), number(run, "co_max_ps", where))
    return power * delay * 1e-3


def delay_text(entry, where):
    """An output's delay in one occurrence, with the state before and the step."""
    try:
        return (f"{entry['output']} {float(entry['ps']):.1f} ps after {entry['history']} "
                f"(step {entry['step']})")
    except (KeyError, TypeError, ValueError) as error:
        raise AdderError(f"{where}: cannot read the occurrence {entry!r}") from error


def transition_text(entry, where):
    try:
        return f"{entry['before']} to {entry['after']}"
    except (KeyError, TypeError) as error:
        raise AdderError(f"{where}: cannot read the transition of {entry!r}") from error


def worst(run, where):
    """The transitions that set the largest delays, the gap and the jitter."""
    cases = run.get("worst")
    if not isinstance(cases, dict) or not all(
            isinstance(cases.get(key), dict) for key in ("sum_max", "co_max", "gap", "jitter")):
        raise AdderError(f"the bench results of {where} name no worst cases; run make benches")
    gap, jitter = cases["gap"], cases["jitter"]
    found = {key: f"{transition_text(cases[key], where)}, {delay_text(cases[key], where)}"
             for key in ("sum_max", "co_max")}
    found["gap"] = (f"{transition_text(gap, where)}, {delay_text(gap.get('late'), where)} "
                    f"against {delay_text(gap.get('early'), where)}")
    slowest, fastest = jitter.get("slowest"), jitter.get("fastest")
    found["jitter"] = (f"{transition_text(slowest, where)}, {delay_text(slowest, where)} "
                       f"against {transition_text(fastest, where)}, "
                       f"{delay_text(fastest, where)}")
    return found


ROWS = [("area", "Area (um2)"), ("sites", "Sites"), ("transistors", "Transistors"),
        ("sum_max_ps", "Largest S delay (ps)"), ("co_max_ps", "Largest CO delay (ps)"),
        ("gap_ps", "Gap, one-state bound (ps)"), ("jitter_ps", "Jitter (ps)"),
        ("power_uw", "Power (uW)"), ("pdp", "Power-delay product (fJ)"),
        ("sum_max", "Largest S delay set by"), ("co_max", "Largest CO delay set by"),
        ("gap", "Gap set by"), ("jitter", "Jitter set by"), ("run", RUN_ROW)]


def columns(found, corner, every):
    """One column of cells per adder."""
    table = []
    for adder in every:
        where = f"{adder.bench} at {corner}"
        run = bench_run(found, adder.bench, corner)
        count = sum(transistors(path, name) * instances for path, name, instances in adder.parts)
        cells = {"area": f"{adder.area:.2f}", "sites": str(adder.sites),
                 "transistors": str(count), "pdp": f"{product(run, where):.2f}",
                 "run": run_name(run.get("run"))}
        for key in ("sum_max_ps", "co_max_ps", "gap_ps", "jitter_ps", "power_uw"):
            places = 2 if key == "power_uw" else 1
            cells[key] = f"{number(run, key, where):.{places}f}"
        cells.update(worst(run, where))
        table.append(cells)
    return table


def table_lines(found, corner, every):
    cells = columns(found, corner, every)
    lines = [".. list-table::", "   :header-rows: 1", "   :stub-columns: 1", "",
             "   * - Figure"]
    lines += [f"     - {adder.label}" for adder in every]
    for key, label in ROWS:
        lines.append(f"   * - {label}")
        lines += [f"     - {column[key]}" for column in cells]
    return lines


def text(found, every=None, corners=CORNERS):
    every = every or adders()
    lines = [f".. Written by `{COMMAND}` ({MODULE}) from the results of make benches; do not "
             "edit.", ""]
    for corner in corners:
        lines += [f"Figures at {corner}", "~" * len(f"Figures at {corner}"), "",
                  *table_lines(found, corner, every), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--results", default=str(RESULTS), help=f"bench results ({RESULTS})")
    parser.add_argument("--out", default=str(OUT), help=f"generated tables ({OUT})")
    args = parser.parse_args(argv)
    try:
        written = text(read_results(Path(args.results)))
        Path(args.out).write_text(written)
    except (CharError, kit.KitError, OSError) as error:
        print(f"adders: error: {error}", file=sys.stderr)
        return 1
    print(f"adders: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
