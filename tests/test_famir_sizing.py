"""Sizing plans and paths of the mirror adders"""

from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from ember.cells import famir, famir_plain, mirror
from ember.sizing import SizingError, loop, paths, timing
from ember.sizing.__main__ import cell_plan
from ember.sizing.plan import widths_text

CASES = Path(__file__).parent / "cases"


def test_the_carry_path_of_a_rising_ci_is_the_hand_worked_one():
    # A, B, CI from 0, 1, 0 to 0, 1, 1: COB falls through MC3 (CI) and MC2
    # (B), since MC1 (A) and the A-B stack are off; C1 rises through MI4,
    # C2 falls through MI5 and CO rises through MI8
    devices = mirror.entries(famir.DEVICES)
    before, after = {"A": 0, "B": 1, "CI": 0}, {"A": 0, "B": 1, "CI": 1}
    found = paths.path(devices, before, after, "CO")
    print(f"ember_famir_1, CO: {' '.join(found)}")
    assert found == ["MC2", "MC3", "MI8", "MI4", "MI5"]

    plain = paths.path(mirror.entries(famir_plain.DEVICES), before, after, "CO")
    print(f"ember_famir_plain, CO: {' '.join(plain)}")
    assert plain == ["MC2", "MC3", "MI8"]


def test_the_sum_path_waits_for_cob():
    # A, B, CI from 0, 1, 0 to 0, 1, 1: S falls, SB rises through MS11 (on
    # the falling COB) and the parallel pMOS MS8 (A), as B and CI are high
    devices = mirror.entries(famir.DEVICES)
    found = paths.path(devices, {"A": 0, "B": 1, "CI": 0}, {"A": 0, "B": 1, "CI": 1}, "S")
    print(f"ember_famir_1, S: {' '.join(found)}")
    assert found == ["MC2", "MC3", "MS8", "MS11", "MI1"]


def test_make_size_finds_both_mirror_plans():
    plain, matched = cell_plan(famir_plain.NAME), cell_plan(famir.NAME)
    print(f"{plain.cell.NAME}: loops {[part.name for part in plain.loops]}, held "
          f"{sorted(plain.held)}; {matched.cell.NAME}: stage {matched.stage.sized}")
    assert [part.name for part in plain.loops] == ["famir"]
    assert len(plain.loops[0].sized) == 28 and plain.stage is None
    assert sorted(plain.held) == ["MI3", "MI4", "MI5", "MI6"]
    assert matched.loops == [] and matched.stage.jitter_rows == ("famir_jitter_tt",
                                                                 "famir_jitter_ss")
    assert plain.widths_file == matched.widths_file


def test_a_held_width_of_a_sized_device_is_refused():
    plain = cell_plan(famir_plain.NAME)
    with pytest.raises(SizingError, match="held width is of a device that the plan sizes"):
        replace(plain, held={**plain.held, "MI1": 0.31}, groups={
            **plain.groups, "CHAIN": [*plain.groups["CHAIN"], "MI1"]}).check()


def test_a_held_width_outside_the_groups_is_refused():
    plain = cell_plan(famir_plain.NAME)
    with pytest.raises(SizingError, match="not every device and held width"):
        replace(plain, held={**plain.held, "MX9": 0.31}).check()


def test_the_widths_file_keeps_the_held_widths():
    plain = cell_plan(famir_plain.NAME)
    sizes = {name: 0.41 for name in plain.start}
    text = widths_text(plain, sizes, "python -m ember.sizing", ["a note"])
    found = {}
    exec(compile(text, "widths", "exec"), found)
    print(f"CHAIN = {found['CHAIN']}")
    assert found["CHAIN"] == plain.held
    assert set(found["GATES"].values()) == {0.41}


def test_the_stage_limits_are_the_locked_rows():
    limits = loop.stage_limits(cell_plan(famir.NAME).stage)
    print({name: [value * 1e12 for value in pair] for name, pair in limits.items()})
    assert limits == {"tt": pytest.approx((60e-12, 75e-12)),
                      "ss": pytest.approx((95e-12, 115e-12))}


def _objective(monkeypatch, stage, gaps, jitters):
    """The stage objective of made-up figures: gap and jitter in ps by corner."""
    made = {name: SimpleNamespace(gap=gaps[name] * 1e-12, jitter=jitters[name] * 1e-12)
            for name in gaps}
    monkeypatch.setattr(timing, "figures", lambda table, first, second: made[table])
    limits = {"tt": (60e-12, 75e-12), "ss": (95e-12, 115e-12)}
    if not stage.jitter_rows:
        limits = {name: (gap, None) for name, (gap, _) in limits.items()}
    return loop._stage_state(stage, {}, {name: name for name in gaps}, limits).objective


@pytest.mark.parametrize("gaps, jitters, expected", [
    ({"tt": 30, "ss": 50}, {"tt": 150, "ss": 115}, 2.0),      # jitter at tt sets it
    ({"tt": 30, "ss": 50}, {"tt": 75, "ss": 230}, 2.0),       # jitter at ss sets it
    ({"tt": 120, "ss": 50}, {"tt": 75, "ss": 115}, 2.0),      # gap at tt sets it
    ({"tt": 30, "ss": 190}, {"tt": 75, "ss": 115}, 2.0),      # gap at ss sets it
])
def test_the_stage_objective_is_the_largest_ratio(monkeypatch, gaps, jitters, expected):
    stage = replace(cell_plan(famir.NAME).stage, combine="largest")
    found = _objective(monkeypatch, stage, gaps, jitters)
    print(f"gaps {gaps}, jitters {jitters}: objective {found:.4f}")
    assert found == pytest.approx(expected)


def test_the_mirror_stage_adds_the_ratios(monkeypatch):
    stage = cell_plan(famir.NAME).stage
    found = _objective(monkeypatch, stage, {"tt": 30, "ss": 95}, {"tt": 150, "ss": 57.5})
    print(f"{stage.combine}: objective {found:.4f}")
    assert stage.combine == "sum"
    assert found == pytest.approx(0.5 + 1.0 + 2.0 + 0.5)


def test_a_step_on_the_gap_lowers_the_sum_but_not_the_largest(monkeypatch):
    stage = cell_plan(famir.NAME).stage
    before = ({"tt": 84, "ss": 142}, {"tt": 205, "ss": 333})
    after = ({"tt": 70, "ss": 120}, {"tt": 205, "ss": 333})
    sums = [_objective(monkeypatch, stage, *point) for point in (before, after)]
    largest = [_objective(monkeypatch, replace(stage, combine="largest"), *point)
               for point in (before, after)]
    print(f"sum {sums[0]:.4f} to {sums[1]:.4f}, largest {largest[0]:.4f} to {largest[1]:.4f}")
    assert sums[1] < sums[0] and largest[1] == largest[0]


def test_an_unknown_way_to_combine_is_refused(monkeypatch):
    stage = replace(cell_plan(famir.NAME).stage, combine="median")
    with pytest.raises(SizingError, match="no way to combine figures named 'median'"):
        _objective(monkeypatch, stage, {"tt": 30, "ss": 50}, {"tt": 75, "ss": 115})


def test_a_stage_without_jitter_rows_judges_the_gap_alone(monkeypatch):
    stage = replace(cell_plan(famir.NAME).stage, jitter_rows=(), combine="largest")
    found = _objective(monkeypatch, stage, {"tt": 30, "ss": 47.5}, {"tt": 300, "ss": 460})
    print(f"objective {found:.4f}")
    assert found == pytest.approx(0.5)


def test_jitter_rows_at_other_corners_are_refused():
    stage = replace(cell_plan(famir.NAME).stage, jitter_rows=("famir_jitter_tt",))
    with pytest.raises(SizingError, match="not at the corners of the gap rows"):
        loop.stage_limits(stage)


def test_a_missing_jitter_row_is_refused():
    stage = replace(cell_plan(famir.NAME).stage, jitter_rows=("famir_jitter_tt", "nokit_row"))
    with pytest.raises(SizingError, match="holds no row nokit_row"):
        loop.stage_limits(stage)
