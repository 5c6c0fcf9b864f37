"""Sizing plans, found the way make size finds them"""

from pathlib import Path

import pytest

from ember.cells import fadb, fadb_core as core, fadb_widths
from ember.sizing import SizingError
from ember.sizing.__main__ import CELL, cell_plan


def test_make_size_finds_the_plan_of_the_adder():
    plan = cell_plan(CELL)
    print(f"{CELL}: plan of {plan.cell.__name__}, loops "
          f"{', '.join(loop.name for loop in plan.loops)}, stage {plan.stage.name}, "
          f"{len(plan.devices)} devices")
    assert plan.cell is fadb
    assert [(loop.name, loop.bench, loop.start) for loop in plan.loops] == [
        ("module1", "fadb_module1", "smallest"), ("fadb", "fadb_cell", "module1")]
    assert plan.stage.rows == ("fadb_gap_tt", "fadb_gap_ss")
    assert sorted(plan.benches) == ["fadb_cell", "fadb_module1", "fadb_module2", "fadb_module3"]
    assert sorted(plan.extracted) == ["fadb_cell", "fadb_module1"]
    assert plan.widths_file == Path(fadb.__file__).with_name("fadb_widths.py")


def test_the_plan_holds_the_widths_that_the_cell_draws():
    plan = cell_plan(CELL)
    for group, names in plan.groups.items():
        print(f"{group}: {len(names)} devices")
        assert getattr(fadb_widths, group) == {name: plan.schematic_widths[name]
                                               for name in names}
    assert plan.schematic_widths == {**core.WIDTHS, **fadb.STAGE_WIDTHS}


def test_a_cell_without_a_plan_is_refused():
    with pytest.raises(SizingError, match="ember_inv_1 has no sizing plan"):
        cell_plan("ember_inv_1")


def test_an_unknown_cell_is_refused():
    with pytest.raises(SizingError, match="no cell named 'nokit_fa_1'"):
        cell_plan("nokit_fa_1")
