"""Liberty bound at slow silicon and room temperature"""

import argparse
import csv
import io
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ember.char import CharError, corners, grid, liberty, run

COMMAND = "python -m ember.char.bound"
CELLS = ("ember_fadb_1",)
DELAYS = {"cell_rise": "rise", "cell_fall": "fall"}
EDGES = {"rise": "rising", "fall": "falling"}

# An arc may exceed the slow Liberty's default arc by this much: the larger
# of the share and the floor, as signoff's arcs check allows between a
# table and ngspice.
SHARE = 0.05
FLOOR_PS = 2.0

# Window after each edge. The slowest sum of ember_fadb_1 needed 1.8 ns
# here and 3.8 ns at -40 C, so the characteriser's own window is too short;
# an output that has not settled within this one is an error, not a figure.
SETTLE_NS = 8.0

COLUMNS = ["pin", "output", "when", "edge", "delay_ps", "liberty_ps", "limit_ps", "over"]


@dataclass(frozen=True)
class Row:
    pin: str
    output: str
    when: str          # side state of the arc, '' for a pin with one arc
    edge: str          # rise or fall of the output
    delay: float       # ps at the condition
    liberty: float     # ps, default arc of the slow Liberty at the nominal point

    @property
    def limit(self):
        return max(self.liberty * (1 + SHARE), self.liberty + FLOOR_PS)

    @property
    def over(self):
        return self.delay > self.limit

    @property
    def excess(self):
        """share by which the delay exceeds the Liberty's"""
        return self.delay / self.liberty - 1

    @property
    def label(self):
        levels = [f"{term[1:]} low" if term.startswith("!") else f"{term} high"
                  for term in self.when.split("&") if term]
        side = f" with {' and '.join(levels)}" if levels else ""
        return f"{self.pin} to {self.output} {EDGES[self.edge]}{side}"


def condition(limits=corners.LIMITS):
    """Process and supply of the slow corner at the typical corner's
    temperature, judged against the slow corner's Liberty."""
    every = corners.load(limits)
    slow = [corner for corner in every if corner.process == "ss"]
    typical = [corner for corner in every if corner.process == "tt"]
    if len(slow) != 1 or len(typical) != 1:
        raise CharError(f"{limits}: {len(slow)} slow and {len(typical)} typical corners, "
                        "not one of each")
    slow, typical = slow[0], typical[0]
    volts = f"{slow.vdd:.2f}".replace(".", "p")
    name = f"{slow.process}_{volts}V_{typical.temp:g}C"
    return corners.Corner(name, slow.process, slow.vdd, typical.temp,
                          f"ember_{name}.lib"), slow


def compare(measured, library):
    """A Row for every arc of a measured liberty.Cell: each side state's
    delay against the default arc of the same pins and edge in a read
    Liberty library, at the nominal point."""
    slew, load = grid.NOMINAL
    timings = [timing for timing in measured.timings if timing.kind == "combinational"]
    groups = {}
    for timing in timings:
        groups.setdefault((timing.pin, timing.output), []).append(timing)
    rows = []
    for (pin, output), group in groups.items():
        sided = [timing for timing in group if timing.when]
        judged = sided or [timing for timing in group if not timing.when]
        for table, edge in DELAYS.items():
            bound = liberty.nominal(library, measured.name, pin, output, table, slew, load)
            for timing in judged:
                values = timing.tables[table]
                if len(values) != 1 or len(values[0]) != 1:
                    raise CharError(f"{measured.name} {pin} to {output}: {table} holds "
                                    f"{len(values)} rows, not the nominal point alone")
                rows.append(Row(pin, output, timing.when, edge, values[0][0] * 1e3,
                                bound * 1e3))
    if not rows:
        raise CharError(f"{measured.name}: no delay arc to compare")
    return rows


def worst(rows):
    """The row with the largest excess over its Liberty delay; the first of
    equal ones."""
    if not rows:
        raise CharError("no row to pick the worst from")
    return max(rows, key=lambda row: row.excess)


def text(name, rows, said):
    """The report of one cell: comment lines, then one row per arc and edge."""
    out = io.StringIO()
    out.write(f"# Written by `{COMMAND}`; do not edit.\n")
    for line in said:
        out.write(f"# {line}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row.pin, row.output, row.when, row.edge, f"{row.delay:.1f}",
                         f"{row.liberty:.1f}", f"{row.limit:.1f}", int(row.over)])
    return out.getvalue()


def read(path):
    """Rows of a written report; a missing, empty or garbled one is an error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharError(f"no bound report at {path}: {error.strerror}") from error
    body = [line for line in lines if not line.startswith("#")]
    if not body or body[0].split(",") != COLUMNS:
        raise CharError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, entry in enumerate(csv.DictReader(body), start=2):
        try:
            row = Row(entry["pin"], entry["output"], entry["when"], entry["edge"],
                      float(entry["delay_ps"]), float(entry["liberty_ps"]))
            over = int(entry["over"])
        except (KeyError, TypeError, ValueError) as error:
            raise CharError(f"{path}, row {number}: cannot read {entry}") from error
        if row.edge not in DELAYS.values() or row.liberty <= 0 or row.delay <= 0:
            raise CharError(f"{path}, row {number}: edge {row.edge!r}, delays {row.delay} "
                            f"and {row.liberty} ps")
        if over != int(row.over):
            raise CharError(f"{path}, row {number}: marked over={over}, but {row.delay} ps "
                            f"against a limit of {row.limit:.1f} ps")
        rows.append(row)
    if not rows:
        raise CharError(f"{path}: no rows")
    return rows


def report_path(out, name):
    return Path(out) / "bound" / f"{name}.csv"


def measure(names, out, limits=corners.LIMITS):
    """Characterise the cells at the nominal point at the condition and
    compare them with the slow Liberty of the build; writes a report per
    cell and returns {name: rows}."""
    at, slow = condition(limits)
    path = Path(out) / "lib" / Path(slow.liberty).name
    library = liberty.read(path)
    known = {target.name: target for target in run.library_targets()}
    unknown = sorted(set(names) - set(known))
    if unknown:
        raise CharError(f"no library cell {', '.join(unknown)}")
    targets = [known[name] for name in names]
    for target in targets:
        if target.latch or target.physical:
            raise CharError(f"{target.name}: only logic cells are compared")
        target.settle = SETTLE_NS
    measured = run.characterise(targets, [at], Path(out) / "bound", slews=(grid.NOMINAL[0],),
                                loads=(grid.NOMINAL[1],))
    found = {}
    for cell in measured[at.name]:
        rows = compare(cell, library)
        said = [f"{cell.name} at {at.process}, {at.vdd:g} V, {at.temp:g} C, each arc from a "
                f"settled state at a slew of {grid.NOMINAL[0] * 1e3:g} ps and "
                f"{grid.NOMINAL[1] * 1e3:g} fF",
                f"against the default arcs of {path.name} at the same point; limit the larger "
                f"of {SHARE:.0%} and {FLOOR_PS:g} ps over them"]
        report = report_path(out, cell.name)
        report.write_text(text(cell.name, rows, said))
        found[cell.name] = rows
        print(f"bound: {report}")
    return found


def summary(name, rows):
    over = [row for row in rows if row.over]
    top = worst(rows)
    return (f"{name}: {len(over)} of {len(rows)} arcs over the slow Liberty; worst "
            f"{top.label}, {top.delay:.1f} ps against {top.liberty:.1f} ps "
            f"({top.excess:+.1%})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="logic cells to compare")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        found = measure(args.cells, args.out)
    except CharError as error:
        print(f"bound: error: {error}", file=sys.stderr)
        return 1
    for name, rows in found.items():
        print(f"bound: {summary(name, rows)}")
    print(f"bound: done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
