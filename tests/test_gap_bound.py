"""The one-state bound of the adder gap on hand-made tables"""

import numpy as np
import pytest

from ember.benches import BenchError, decks, figures
from ember.sizing import SizingError, timing

INPUTS = ["A", "B", "CI"]
TRANSITION = ((0, 0, 0), (1, 1, 0))
OTHER = ((0, 0, 1), (1, 1, 1))


def gap_table(rows):
    """A Table from (transition, history, S in ps or None, CO in ps or None)."""
    steps = []
    for number, (transition, history, sum_delay, carry_delay) in enumerate(rows, start=1):
        delays = {"S": None if sum_delay is None else sum_delay * 1e-12,
                  "CO": None if carry_delay is None else carry_delay * 1e-12}
        steps.append(timing.Step(number, *transition, 0.0, delays, set(), history))
    return timing.Table(INPUTS, ["S", "CO"], steps, 1e-6)


def both_orders(rows):
    """The rows as given and with the occurrences reversed."""
    return [("as given", rows), ("reversed", rows[::-1])]


def show(name, found):
    print(f"{name}: bound {found.gap * 1e12:.1f} ps ({found.bound.late} late), "
          f"seen {found.seen * 1e12:.1f} ps")


def test_peaks_in_different_occurrences_lift_the_bound_above_the_seen_gap():
    rows = [(TRANSITION, (0, 1, 0), 300, 200), (TRANSITION, (1, 0, 1), 250, 100)]
    for name, ordered in both_orders(rows):
        found = timing.figures(gap_table(ordered), "S", "CO")
        show(name, found)
        assert found.gap == pytest.approx(200e-12)
        assert found.seen == pytest.approx(150e-12)
        assert found.bound.late == "S"
        assert found.bound.most.history == (0, 1, 0)
        assert found.bound.least.history == (1, 0, 1)


def test_peaks_in_one_occurrence_give_a_bound_equal_to_the_seen_gap():
    rows = [(TRANSITION, (0, 1, 0), 300, 100), (TRANSITION, (1, 0, 1), 200, 150)]
    for name, ordered in both_orders(rows):
        found = timing.figures(gap_table(ordered), "S", "CO")
        show(name, found)
        assert found.gap == pytest.approx(200e-12)
        assert found.seen == pytest.approx(200e-12)
        assert found.bound.most is found.bound.least is found.seen_step


def test_a_late_carry_sets_the_bound_in_either_order():
    rows = [(TRANSITION, (0, 1, 0), 100, 230), (TRANSITION, (1, 0, 1), 150, 300)]
    for name, ordered in both_orders(rows):
        found = timing.figures(gap_table(ordered), "S", "CO")
        show(name, found)
        assert found.gap == pytest.approx(200e-12)
        assert found.seen == pytest.approx(150e-12)
        assert (found.bound.late, found.bound.early) == ("CO", "S")


def test_the_largest_transition_sets_the_bound_in_either_order():
    small = [(OTHER, (0, 1, 0), 200, 150), (OTHER, (1, 0, 1), 210, 150)]
    large = [(TRANSITION, (0, 1, 0), 300, 100), (TRANSITION, (1, 0, 1), 200, 120)]
    for name, rows in (("small first", small + large), ("large first", large + small)):
        found = timing.figures(gap_table(rows), "S", "CO")
        show(name, found)
        assert found.gap == pytest.approx(200e-12)
        assert (found.bound.before, found.bound.after) == TRANSITION


def test_a_transition_where_one_output_counts_sets_no_bound():
    rows = [(OTHER, (0, 1, 0), 500, None), (OTHER, (1, 0, 1), 90, None),
            (TRANSITION, (0, 1, 0), 200, 150)]
    found = timing.figures(gap_table(rows), "S", "CO")
    show("S alone in one transition", found)
    assert found.gap == pytest.approx(50e-12)
    assert [(gap.before, gap.after) for gap in timing.gaps(gap_table(rows), "S", "CO")] \
        == [TRANSITION]


def test_outputs_that_count_in_different_occurrences_still_bound_the_gap():
    rows = [(OTHER, (0, 1, 0), 400, None), (OTHER, (1, 0, 1), None, 100),
            (TRANSITION, (0, 1, 0), 200, 150)]
    table = gap_table(rows)
    found = timing.figures(table, "S", "CO")
    show("S and CO apart", found)
    assert found.gap == pytest.approx(300e-12)
    assert found.seen == pytest.approx(50e-12)
    apart = figures.gap_rows(table)[0]
    print(apart)
    assert apart["bound_ps"] == pytest.approx(300.0) and apart["seen_ps"] is None
    assert apart["seen_history"] == ""


def test_a_tie_keeps_the_earlier_transition_and_occurrence():
    rows = [(OTHER, (0, 1, 0), 300, 100), (TRANSITION, (0, 1, 0), 300, 100),
            (OTHER, (1, 0, 1), 300, 100)]
    found = timing.figures(gap_table(rows), "S", "CO")
    show("tie", found)
    assert (found.bound.before, found.bound.after) == OTHER
    assert found.bound.most.number == 1 and found.bound.least.number == 1
    assert found.seen_step.number == 1

    # S late and CO late by the same amount: S is named
    even = timing.figures(gap_table([(TRANSITION, (0, 1, 0), 300, 100),
                                     (TRANSITION, (1, 0, 1), 100, 300)]), "S", "CO")
    assert even.gap == pytest.approx(200e-12) and even.bound.late == "S"


def test_a_missing_output_fails():
    table = gap_table([(TRANSITION, (0, 1, 0), 300, 100)])
    table.outputs = ["S"]
    with pytest.raises(SizingError, match="no output CO") as error:
        timing.figures(table, "S", "CO")
    print(error.value)
    table = gap_table([(TRANSITION, (0, 1, 0), 300, 100), (TRANSITION, (1, 0, 1), 300, 100)])
    del table.steps[1].delays["CO"]
    with pytest.raises(SizingError, match="no output CO, step 2") as error:
        timing.figures(table, "S", "CO")
    print(error.value)


def test_outputs_that_never_count_together_fail():
    rows = [(OTHER, (0, 1, 0), 400, None), (OTHER, (1, 0, 1), None, 100)]
    with pytest.raises(SizingError, match="never count in the same occurrence"):
        timing.figures(gap_table(rows), "S", "CO")


def test_a_waveform_without_the_carry_column_fails(tmp_path):
    deck = decks.decks()["fa64_fadb"]
    names = ["time", *(column for column in deck.columns if column != "v(co)")]
    rows = np.column_stack([np.linspace(0.0, deck.stop, 50)] * len(names))
    path = tmp_path / "wave.txt"
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")
    with pytest.raises(BenchError) as error:
        figures.wave_of(path, deck)
    print(error.value)


def test_the_gap_table_names_two_states_before_each_occurrence():
    steps = [timing.Step(5, *TRANSITION, 0.0, {"S": 300e-12, "CO": 200e-12}, set(),
                         (0, 1, 0), (1, 1, 1)),
             timing.Step(9, *TRANSITION, 0.0, {"S": 250e-12, "CO": 100e-12}, set(),
                         (1, 0, 1), (0, 0, 0))]
    table = timing.Table(INPUTS, ["S", "CO"], steps, 1e-6)
    row = figures.gap_rows(table, depth=2)[0]
    print(row)
    assert (row["late_step"], row["late_history"]) == (5, "111 010")
    assert (row["early_step"], row["early_history"]) == (9, "000 101")
    assert (row["seen_step"], row["seen_history"]) == (9, "000 101")
    assert figures.gap_rows(table)[0]["late_history"] == "010"
