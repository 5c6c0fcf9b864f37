"""Sizing plan of a cell"""

from dataclasses import dataclass, field
from pathlib import Path

from ember.sizing import SizingError

# first line of a generated widths file
HEADER = "# Written by `{command}` (make size); do not edit."


@dataclass(frozen=True)
class Loop:
    """One run of the paper's loop: widen, a step at a time, a device on the
    worst path of a bench."""
    name: str            # the report is reports/sizing_NAME.csv
    bench: str           # name of the bench in Plan.benches
    sized: tuple         # devices that the loop may widen
    start: str = "smallest"   # 'smallest' or the name of the loop it starts from


@dataclass(frozen=True)
class Stage:
    """The step that sizes the output stage against the gap rows at every
    corner, one step wider or narrower at a time."""
    name: str
    bench: str
    sized: tuple
    rows: tuple          # names of the gap rows, one for each corner
    first: str           # output whose delay less the second's is the gap
    second: str
    jitter_rows: tuple = ()   # jitter rows, one for each corner, judged beside the gap rows
    combine: str = "largest"  # of the figures over their limits: 'largest' or 'sum'


@dataclass
class Plan:
    cell: object         # the drawn cell's module: NAME, PORTS, ORDER, layout_plan
    benches: dict        # name: Bench on the cell's schematic
    extracted: dict      # name: Bench on the cell's extracted netlist
    devices: list        # (name, drain, gate, source, kind) of every device, flattened
    start: dict          # widths where a loop from the smallest size starts
    smallest: float      # um
    step: float          # um
    largest: dict        # device: widest that the generator draws, um
    loops: list
    stage: Stage | None  # None for a cell whose loops are all it has
    widths_file: Path    # generated file of the final widths, which the cell source reads
    groups: dict         # name of a dictionary in the widths file: its devices
    schematic_widths: dict = field(default_factory=dict)   # the widths the sources hold
    held: dict = field(default_factory=dict)   # widths of the file that the plan keeps as they are
    suffix: str = ""     # of the end check's report, reports/sizing_endSUFFIX.csv

    def kind(self, name):
        for entry in self.devices:
            if entry[0] == name:
                return entry[4]
        raise SizingError(f"{self.cell.NAME} has no device {name}")

    def check(self):
        """Refuse a plan whose parts disagree."""
        names = [entry[0] for entry in self.devices]
        if len(set(names)) != len(names):
            raise SizingError(f"{self.cell.NAME}: a device is listed twice")
        grouped = [name for group in self.groups.values() for name in group]
        if sorted(grouped) != sorted(names + list(self.held)):
            raise SizingError(f"{self.cell.NAME}: the widths file's groups hold "
                              f"{', '.join(sorted(grouped))}, not every device and held width")
        if set(self.held) & set(names):
            raise SizingError(f"{self.cell.NAME}: a held width is of a device that the plan "
                              f"sizes")
        for part in [*self.loops, *([self.stage] if self.stage else [])]:
            unknown = sorted(set(part.sized) - set(names))
            if unknown:
                raise SizingError(f"{part.name} sizes {', '.join(unknown)}, which "
                                  f"{self.cell.NAME} does not hold")
            if part.bench not in self.benches or part.bench not in self.extracted:
                raise SizingError(f"{part.name} runs {part.bench}, which the plan lacks")
        missing = sorted(set(names) - set(self.start) | set(names) - set(self.largest))
        if missing:
            raise SizingError(f"{self.cell.NAME}: no start or largest width for "
                              f"{', '.join(missing)}")
        return self


def widths_text(plan, sizes, command, notes):
    """The generated widths file: a dictionary of widths in um for each group."""
    lines = [HEADER.format(command=command),
             f'"""Widths of {plan.cell.NAME} in um, from the sizing loop"""', ""]
    lines += [f"# {note}" for note in notes]
    sizes = {**plan.held, **sizes}
    for group, names in plan.groups.items():
        lines += ["", f"{group} = {{"]
        row = []
        for name in names:
            row.append(f'"{name}": {sizes[name]:.2f},')
            if len(row) == 4:
                lines.append("    " + " ".join(row))
                row = []
        if row:
            lines.append("    " + " ".join(row))
        lines.append("}")
    return "\n".join(lines) + "\n"
