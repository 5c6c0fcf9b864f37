"""Sizing plan of ember_famir_1"""

from pathlib import Path

from ember.cells import famir, mirror
from ember.layout.primitives import SMALLEST_WIDTH
from ember.sizing.plan import Plan, Stage
from ember.sizing.plans.famir_plain import cell_benches

GAP_ROWS = ("famir_gap_tt", "famir_gap_ss")
JITTER_ROWS = ("famir_jitter_tt", "famir_jitter_ss")
# the three inverters from COB to CO, with the gates and the S inverter as
# the loop on the plain mirror left them
STAGE = ("MI3", "MI4", "MI5", "MI6", "MI7", "MI8")
# The first two inverters start from the schematic probe of the library
# architecture (0.3/0.45 um each), held within the widths that the rows
# take; the last starts where the loop left the plain cell's CO inverter.
CHAIN_START = {"MI3": 0.30, "MI4": 0.45, "MI5": 0.30, "MI6": 0.45}
# The stage adds the four figures over their limits. The jitter at ss,
# about 2.9 times its row at the loop's widths, barely moves with the carry
# inverters, so the largest of the four left the step nothing to gain.


def plan():
    """The carry output stage of ember_famir_1 against the gap and jitter
    rows, from the widths that the loop on the plain mirror wrote."""
    every = mirror.entries(famir.DEVICES)
    kinds = {entry[0]: entry[4] for entry in every}
    largest = {name: mirror.LARGEST[kind] for name, kind in kinds.items()}
    start = dict(famir.WIDTHS)
    start.update({name: round(min(max(width, SMALLEST_WIDTH), largest[name]), 2)
                  for name, width in CHAIN_START.items()})
    bench = cell_benches(famir, every, False)
    return Plan(
        cell=famir,
        benches={bench.name: bench},
        extracted={bench.name: cell_benches(famir, every, True)},
        devices=every,
        start=start,
        smallest=round(SMALLEST_WIDTH, 2), step=mirror.STEP,
        largest=largest,
        loops=[],
        stage=Stage("famir_stage", bench.name, STAGE, GAP_ROWS, "S", "CO",
                    jitter_rows=JITTER_ROWS, combine="sum"),
        widths_file=Path(famir.__file__).with_name("famir_widths.py"),
        groups={"GATES": [entry[0] for entry in mirror.entries(mirror.GATES)],
                "OUTPUT": ["MI1", "MI2", "MI7", "MI8"],
                "CHAIN": [entry[0] for entry in mirror.entries(famir.CHAIN_DEVICES)]},
        schematic_widths=dict(famir.WIDTHS),
        suffix="_famir_stage").check()
