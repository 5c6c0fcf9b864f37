"""Sizing plan of ember_fadb_1"""

from pathlib import Path

from ember.cells import fadb, fadb_core as core
from ember.layout.primitives import SMALLEST_WIDTH
from ember.sizing import bench as benches
from ember.sizing.plan import Loop, Plan, Stage

# module1 alone from the smallest width, then the whole core from there,
# then the restoring stage against the gap rows. The stage starts from the
# best sizes of the schematic probe of the library architecture, held within
# the widths that the layout takes.
STAGE_START = {
    "MS1": 0.50, "MS2": 0.50, "MS3": 0.74, "MS4": 1.12,
    "MS5": 0.20, "MS6": 0.20, "MS7": 0.74, "MS8": 1.12,
}
GAP_ROWS = ("fadb_gap_tt", "fadb_gap_ss")


def plan():
    """What python -m ember.sizing sizes in ember_fadb_1, and on which benches."""
    every = core.devices() + fadb.stage_devices()
    kinds = {entry[0]: entry[4] for entry in every}
    stage = [entry[0] for entry in fadb.stage_devices()]
    largest = {name: (fadb.LARGEST if name in stage else core.LARGEST)[kind]
               for name, kind in kinds.items()}
    start = {name: round(SMALLEST_WIDTH, 2) for name in kinds}
    start.update({name: round(min(max(width, SMALLEST_WIDTH), largest[name]), 2)
                  for name, width in STAGE_START.items()})

    # on the extracted cell, module1 is timed at H and HB inside it with CI
    # held low, and S and CO take the latch input as in the cell bench
    gates = sorted({gate for _, _, gate, _, _ in every} - set(fadb.PORTS))
    source = "ember/cells/fadb.py"
    extracted = {
        "fadb_module1": benches.Bench(
            "fadb_module1_extracted", f"module1 inside the extracted {fadb.NAME}, CI held at 0",
            source, fadb.NAME, list(fadb.PORTS), ["A", "B"], {"A": "A", "B": "B"},
            {"H": "A^B", "HB": "!(A^B)"}, [],
            {gate: f"v(xdut.{gate.lower()})" for gate in gates if gate not in ("H", "HB")},
            held={"CI": 0}, inside={"H": "v(xdut.h)", "HB": "v(xdut.hb)"},
            loaded=("S", "CO")),
        "fadb_cell": benches.Bench(
            "fadb_cell_extracted", f"{fadb.NAME} extracted from its layout", source, fadb.NAME,
            list(fadb.PORTS), list(fadb.INPUTS), {pin: pin for pin in fadb.INPUTS},
            dict(fadb.FUNCTION), [], {gate: f"v(xdut.{gate.lower()})" for gate in gates},
            loaded=fadb.OUTPUTS),
    }
    module1 = tuple(entry[0] for entry in core.devices("module1"))
    return Plan(
        cell=fadb,
        benches=benches.benches(), extracted=extracted, devices=every, start=start,
        smallest=round(SMALLEST_WIDTH, 2), step=core.STEP, largest=largest,
        loops=[Loop("module1", "fadb_module1", module1),
               Loop("fadb", "fadb_cell", tuple(entry[0] for entry in core.devices()),
                    start="module1")],
        stage=Stage("stage", "fadb_cell", tuple(stage), GAP_ROWS, "S", "CO"),
        widths_file=Path(fadb.__file__).with_name("fadb_widths.py"),
        groups={"CORE": [entry[0] for entry in core.devices()], "STAGE": stage},
        schematic_widths={**core.WIDTHS, **fadb.STAGE_WIDTHS}).check()
