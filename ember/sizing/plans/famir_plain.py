"""Sizing plan of the 28-transistor mirror adder"""

from pathlib import Path

from ember.cells import famir, famir_plain, mirror
from ember.layout.primitives import SMALLEST_WIDTH
from ember.sizing.bench import Bench
from ember.sizing.plan import Loop, Plan

SOURCE = "ember/cells/mirror.py"


def cell_benches(cell, devices, extracted):
    """The cell bench over A, B and CI, on the schematic or the extracted netlist."""
    gates = sorted({gate for _, _, gate, _, _ in devices} - set(cell.PORTS))
    probes = {gate: f"v(xdut.{gate.lower()})" for gate in gates}
    name = cell.NAME.removeprefix("ember_").removesuffix("_1") + "_cell"
    title = f"{cell.NAME} extracted from its layout" if extracted else cell.NAME
    return Bench(f"{name}_extracted" if extracted else name, title, SOURCE, cell.NAME,
                 list(cell.PORTS), list(cell.INPUTS), {pin: pin for pin in cell.INPUTS},
                 dict(cell.FUNCTION), [] if extracted else devices, probes,
                 loaded=cell.OUTPUTS)


def plan():
    """The paper's loop on the plain mirror adder, every device from the
    smallest contacted width, on its extracted layout."""
    every = mirror.entries(famir_plain.DEVICES)
    names = [entry[0] for entry in every]
    kinds = {entry[0]: entry[4] for entry in every}
    bench = cell_benches(famir_plain, every, False)
    chain = [entry[0] for entry in mirror.entries(famir.CHAIN_DEVICES)]
    return Plan(
        cell=famir_plain,
        benches={bench.name: bench},
        extracted={bench.name: cell_benches(famir_plain, every, True)},
        devices=every,
        start={name: round(SMALLEST_WIDTH, 2) for name in names},
        smallest=round(SMALLEST_WIDTH, 2), step=mirror.STEP,
        largest={name: mirror.LARGEST[kind] for name, kind in kinds.items()},
        loops=[Loop("famir", bench.name, tuple(names))],
        stage=None,
        widths_file=Path(famir.__file__).with_name("famir_widths.py"),
        groups={"GATES": [entry[0] for entry in mirror.entries(mirror.GATES)],
                "OUTPUT": ["MI1", "MI2", "MI7", "MI8"], "CHAIN": chain},
        schematic_widths=dict(famir_plain.WIDTHS),
        held={name: famir.WIDTHS[name] for name in chain},
        suffix="_famir").check()
