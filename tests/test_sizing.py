"""Sizing loop: pattern, delays, conducting paths and the loop itself"""

from pathlib import Path

import dataclasses
import json

import numpy as np
import pytest

from ember.cells import fadb, fadb_core as core
from ember.char import CharError, corners
from ember.char.measure import MeasureError, read_wrdata
from ember.layout.primitives import SMALLEST_WIDTH
from ember.sizing import SizingError, bench as benches, cache as sizing_cache, loop, paths, \
    pattern, runs, timing
from ember.sizing.plans import fadb as fadb_plan

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.2
STEP = benches.STEP_TIME

# one input A, a buffer Y and a constant Z, which can only pulse
CASE = benches.Bench("sizing_case", "a buffer and a constant", "tests", "sizing_case",
                     ["A", "Y", "Z", "VDD", "VSS"], ["A"], {"A": "A"}, {"Y": "A", "Z": "0"}, [])
# steps of CASE's walk (A 0, 0, 1, 1, 0) in which A moves
RISE, FALL = 2, 4


def case(name, folder):
    """A case file less its comment lines, copied into folder."""
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("* ")]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def wave(y_delays=None, z_pulse=None, y_late=0.0):
    """A waveform of CASE. The reference crosses 50 % 125 ps into each step
    in which A moves, and Y follows it by y_delays[step]; z_pulse is
    (step, start, end) of a pulse of Z, in s after the reference."""
    y_delays = y_delays or {RISE: 80e-12, FALL: 60e-12}
    time = np.linspace(0, len(CASE.walk) * STEP, 20001)
    edges = {RISE: (0.0, VDD), FALL: (VDD, 0.0)}

    def ramp(moments):
        points_t, points_v = [0.0], [0.0]
        for moment, (low, high) in moments:
            points_t += [moment - 25e-12, moment + 25e-12]
            points_v += [low, high]
        return np.interp(time, points_t, points_v)

    reference = {step: step * STEP + 125e-12 for step in edges}
    result = {"time": time,
              "v(ref_a)": ramp([(reference[step], edges[step]) for step in edges]),
              "v(y)": ramp([(reference[step] + y_delays[step] + y_late, edges[step])
                            for step in edges]),
              "v(z)": np.zeros_like(time),
              "i(vdut)": np.full_like(time, -1e-6)}
    if z_pulse:
        step, start, end = z_pulse
        result["v(z)"] = ramp([(reference[step] + start, (0.0, VDD)),
                               (reference[step] + end, (VDD, 0.0))])
    return result


def table_of(rows, outputs=("S", "CO")):
    """A Table from (step number, {output: delay in ps or None})."""
    steps = [timing.Step(number, (0,), (1,), 0.0,
                         {name: None if delay is None else delay * 1e-12
                          for name, delay in delays.items()}, set())
             for number, delays in rows]
    return timing.Table(["A"], list(outputs), steps, 1e-6)


# pattern

@pytest.mark.parametrize("count", [1, 2, 3])
def test_pattern_visits_every_transition_once(count):
    walk = pattern.circuit(count)
    steps = pattern.transitions(walk)
    every = {(before, after) for before in pattern.states(count)
             for after in pattern.states(count)}
    print(f"{count} inputs: {len(steps)} transitions, starting {walk[:4]}")
    assert len(steps) == 4 ** count
    assert sorted(steps) == sorted(every)
    assert walk[0] == walk[-1] == (0,) * count
    assert pattern.circuit(count) == walk


def test_benches_walk_16_and_64_transitions():
    found = {name: len(bench.walk) - 1 for name, bench in benches.benches().items()}
    print(found)
    assert found == {"fadb_module1": 16, "fadb_module2": 16, "fadb_module3": 64,
                     "fadb_cell": 64}


# worst-history walk

def every_change(count):
    every = pattern.states(count)
    return [(before, after) for before in every for after in every if before != after]


def history_maps(count):
    """Named history maps: every transition entered from the all-zero
    state, from its own before state, from its after state, and from a
    state that moves with the transition's place in binary order."""
    every = pattern.states(count)
    keys = every_change(count)
    return {"zero": {key: every[0] for key in keys},
            "before": {key: key[0] for key in keys},
            "after": {key: key[1] for key in keys},
            "turning": {key: every[(index * 3) % len(every)]
                        for index, key in enumerate(keys)}}


def check_entered(walk, histories):
    found = set(pattern.words(walk))
    missed = [(history, *key) for key, history in histories.items()
              if (history, *key) not in found]
    assert not missed, f"not entered from their history: {missed[:3]}"


@pytest.mark.parametrize("count", [1, 2, 3])
@pytest.mark.parametrize("name", ["zero", "before", "after", "turning"])
def test_the_history_walk_enters_every_transition_from_its_history(count, name):
    histories = history_maps(count)[name]
    walk = pattern.history_walk(count, histories)
    print(f"{count} inputs, histories {name}: {len(histories)} transitions in {len(walk)} "
          "states")
    check_entered(walk, histories)
    assert walk[:2] == [(0,) * count] * 2
    if count == 3:
        assert len(histories) + 2 <= len(walk) <= 170


def test_the_history_walk_never_changes_and_ignores_the_order_of_its_mapping():
    histories = history_maps(3)["turning"]
    walk = pattern.history_walk(3, histories)
    reordered = dict(reversed(list(histories.items())))
    listed = {key: list(history) for key, history in histories.items()}
    assert pattern.history_walk(3, reordered) == walk
    assert pattern.history_walk(3, listed) == walk
    assert pattern.history_walk(3, histories) == walk


def test_the_history_walk_takes_the_cheapest_transition_then_the_first_in_order():
    every = pattern.states(2)
    zero, low, high, both = every
    far = {key: both for key in every_change(2)}

    # cheaper and later in order: 10 to 11 after 00 goes first
    histories = {**far, (high, both): zero}
    walk = pattern.history_walk(2, histories)
    print(f"cheaper, later: {walk[:5]}")
    assert walk[:4] == [zero, zero, high, both]

    # cheaper and first in order: 00 to 01 after 00 goes first
    histories = {**far, (zero, low): zero}
    walk = pattern.history_walk(2, histories)
    print(f"cheaper, first: {walk[:5]}")
    assert walk[:3] == [zero, zero, low]

    # a tie of three added states goes to 00 to 01
    walk = pattern.history_walk(2, far)
    print(f"tie: {walk[:5]}")
    assert walk[:5] == [zero, zero, both, zero, low]
    check_entered(walk, far)


def test_a_history_map_that_misses_a_transition_is_refused():
    histories = history_maps(3)["zero"]
    del histories[((1, 1, 0), (0, 1, 0))]
    with pytest.raises(SizingError, match="no history for 1 transitions, the first 110 010") \
            as error:
        pattern.history_walk(3, histories)
    print(error.value)
    with pytest.raises(SizingError, match="no history for 56"):
        pattern.history_walk(3, {})


def test_a_history_map_with_a_transition_without_a_change_is_refused():
    histories = {**history_maps(2)["zero"], ((0, 1), (0, 1)): (0, 0)}
    with pytest.raises(SizingError, match="01 01 changes no input") as error:
        pattern.history_walk(2, histories)
    print(error.value)


@pytest.mark.parametrize("key, history", [
    (((0, 1), (1, 1)), (0, 0, 0)),
    (((0, 1, 0), (1, 1)), (0, 0)),
    (((0, 2), (1, 1)), (0, 0)),
    (((0, 1),), (0, 0)),
    ("01 11", (0, 0)),
    (((0, 1), (1, 1)), None),
])
def test_a_garbled_history_map_is_refused(key, history):
    histories = {**history_maps(2)["zero"], key: history}
    with pytest.raises(SizingError) as error:
        pattern.history_walk(2, histories)
    print(error.value)


def test_a_whole_run_gives_a_walk_that_enters_each_transition_from_its_worst():
    sequence = pattern.de_bruijn(1)
    steps, worst = [], {}
    for number, (history, before, after) in enumerate(pattern.words(sequence), start=2):
        if before == after:
            continue
        delay = 50.0 + 10 * history[0] + number
        steps.append(timing.Step(number, before, after, 0.0, {"S": delay * 1e-12, "CO": None},
                                 set(), history))
        if (before, after) not in worst or delay > worst[(before, after)][1]:
            worst[(before, after)] = (history, delay)
    table = timing.Table(["A"], ["S", "CO"], steps, 1e-6)
    histories = loop.worst_histories(table)
    print(f"{len(steps)} occurrences, worst histories {histories}")
    assert histories == {key: history for key, (history, _) in worst.items()}
    check_entered(pattern.history_walk(1, histories), histories)


def occurrences(rows):
    """A Table of one input from (history, {output: delay in ps or None}),
    every row a rise from 0 to 1."""
    steps = [timing.Step(number, (0,), (1,), 0.0,
                         {name: None if delay is None else delay * 1e-12
                          for name, delay in delays.items()}, set(), history)
             for number, (history, delays) in enumerate(rows, start=2)]
    return timing.Table(["A"], ["S", "CO"], steps, 1e-6)


def test_the_worst_history_has_the_largest_delay_of_either_output_in_either_order():
    late_carry = ((1,), {"S": 90.0, "CO": 130.0})
    late_sum = ((0,), {"S": 120.0, "CO": 40.0})
    for rows in ([late_carry, late_sum], [late_sum, late_carry]):
        found = loop.worst_histories(occurrences(rows))
        print(f"histories {[row[0] for row in rows]}: worst {found}")
        assert found == {((0,), (1,)): (1,)}


def test_a_tie_of_worst_histories_goes_to_the_earlier_occurrence():
    for first, second in (((0,), (1,)), ((1,), (0,))):
        rows = [(first, {"S": 100.0, "CO": 70.0}), (second, {"S": 60.0, "CO": 100.0})]
        found = loop.worst_histories(occurrences(rows))
        print(f"tie between {first} and {second}: {found}")
        assert found == {((0,), (1,)): first}


def test_an_occurrence_without_a_crossing_ranks_below_every_crossing():
    for rows in ([((0,), {"S": None, "CO": None}), ((1,), {"S": 5.0, "CO": None})],
                 [((1,), {"S": 5.0, "CO": None}), ((0,), {"S": None, "CO": None})]):
        assert loop.worst_histories(occurrences(rows)) == {((0,), (1,)): (1,)}
    rows = [((1,), {"S": None, "CO": None}), ((0,), {"S": None, "CO": None})]
    assert loop.worst_histories(occurrences(rows)) == {((0,), (1,)): (1,)}


def test_worst_histories_refuse_a_run_without_history_or_transitions():
    with pytest.raises(SizingError, match="has no state before it") as error:
        loop.worst_histories(occurrences([(None, {"S": 50.0, "CO": 60.0})]))
    print(error.value)
    with pytest.raises(SizingError, match="holds no transition"):
        loop.worst_histories(occurrences([]))


# picking the worst transition

def test_worst_is_the_largest_delay_in_either_order():
    for rows in ([(1, {"S": 100.0, "CO": 50.0}), (2, {"S": 120.0, "CO": 90.0})],
                 [(1, {"S": 120.0, "CO": 90.0}), (2, {"S": 100.0, "CO": 50.0})]):
        step, output, delay = timing.worst(table_of(rows))
        print(f"step {step.number}, {output}, {delay * 1e12:.1f} ps")
        assert (output, round(delay * 1e12, 6)) == ("S", 120.0)
        assert step.delays["S"] == delay
    step, output, _ = timing.worst(table_of([(1, {"S": 10.0, "CO": 30.0})]))
    assert output == "CO"


def test_a_tie_goes_to_the_earlier_step_then_the_earlier_output():
    step, output, _ = timing.worst(table_of([(3, {"S": 50.0, "CO": 80.0}),
                                             (5, {"S": 80.0, "CO": 80.0})]))
    print(f"tie across steps: step {step.number} {output}")
    assert (step.number, output) == (3, "CO")
    step, output, _ = timing.worst(table_of([(5, {"S": 80.0, "CO": 80.0})]))
    print(f"tie within a step: {output}")
    assert output == "S"


def test_a_step_without_a_crossing_adds_nothing():
    table = table_of([(1, {"S": None, "CO": None}), (2, {"S": 40.0, "CO": None})])
    step, output, delay = timing.worst(table)
    assert (step.number, output) == (2, "S")
    assert table.counted("CO") == []
    with pytest.raises(SizingError, match="no output crosses"):
        timing.worst(table_of([(1, {"S": None, "CO": None})]))


def test_gap_and_jitter_use_only_the_transitions_that_count():
    table = table_of([(1, {"S": 100.0, "CO": 70.0}), (2, {"S": 150.0, "CO": None}),
                      (3, {"S": 90.0, "CO": 110.0})])
    figures = timing.figures(table, "S", "CO")
    print(f"gap {figures.gap * 1e12:.1f} ps, seen {figures.seen * 1e12:.1f} ps, "
          f"jitter {figures.jitter * 1e12:.1f} ps")
    # the bound pairs S of step 2, where CO does not count, with CO of step 1
    assert figures.gap == pytest.approx(80e-12)
    assert figures.seen == pytest.approx(30e-12)
    assert figures.jitter == pytest.approx(60e-12)
    assert figures.maxima == pytest.approx({"S": 150e-12, "CO": 110e-12})


# delays from waveforms

def test_delays_run_from_the_reference_to_the_output():
    table = timing.measure(wave(), CASE, VDD)
    found = {step.number: step.delays for step in table.steps}
    print(found, f"power {table.power * 1e6:.3f} uW")
    assert sorted(found) == [RISE, FALL]
    assert found[RISE]["Y"] == pytest.approx(80e-12, abs=0.1e-12)
    assert found[FALL]["Y"] == pytest.approx(60e-12, abs=0.1e-12)
    assert found[RISE]["Z"] is None and found[FALL]["Z"] is None
    assert table.power == pytest.approx(1.2e-6)


def test_a_pulse_counts_to_its_last_crossing():
    table = timing.measure(wave(z_pulse=(FALL, 30e-12, 140e-12)), CASE, VDD)
    delays = {step.number: step.delays for step in table.steps}
    print(delays)
    assert delays[FALL]["Z"] == pytest.approx(140e-12, abs=0.1e-12)
    assert delays[RISE]["Z"] is None
    step, output, delay = timing.worst(table)
    assert (step.number, output) == (FALL, "Z")


def test_a_crossing_before_the_reference_does_not_count():
    table = timing.measure(wave(z_pulse=(RISE, -100e-12, -50e-12)), CASE, VDD)
    assert all(step.delays["Z"] is None for step in table.steps)


def test_a_step_that_is_too_short_stops_the_run():
    late = wave(y_late=STEP)
    with pytest.raises(SizingError, match=r"step 2 \(A = 1\): Y ends at .* too short") as error:
        timing.measure(late, CASE, VDD)
    print(error.value)


def test_an_output_with_the_wrong_logic_stops_the_run():
    wrong = wave()
    wrong["v(y)"] = VDD - wrong["v(y)"]
    with pytest.raises(SizingError, match="step 0 .* the logic is wrong"):
        timing.measure(wrong, CASE, VDD)


def test_a_garbled_waveform_is_an_error(tmp_path):
    path = case("sizing_wave_garbled.txt", tmp_path)
    with pytest.raises(MeasureError, match="line 4") as error:
        read_wrdata(path, benches.columns(CASE))
    print(error.value)


def test_a_truncated_waveform_is_an_error(tmp_path):
    path = case("sizing_wave_truncated.txt", tmp_path)
    data = read_wrdata(path, benches.columns(CASE))
    with pytest.raises(MeasureError, match="truncated") as error:
        timing.measure(data, CASE, VDD)
    print(error.value)


def test_a_reference_without_its_crossing_is_an_error():
    flat = wave()
    flat["v(ref_a)"] = np.zeros_like(flat["time"])
    flat["v(y)"] = np.zeros_like(flat["time"])
    flat["v(y)"][(flat["time"] > 2.5 * STEP) & (flat["time"] < 4.5 * STEP)] = VDD
    with pytest.raises(MeasureError, match="reference driver of A crosses 50 % 0 times"):
        timing.measure(flat, CASE, VDD)


# conducting paths

def test_multiplexer_passes_ci_while_h_is_high():
    levels = {"H": 1, "HB": 0, "A": 0, "CI": 1}
    values = paths.evaluate(core.devices("module3"), levels)
    found = paths.path(core.devices("module3"), {**levels, "H": 0, "HB": 1}, levels, "COI")
    print(f"COI = {values['COI']}, path {found}")
    assert values["COI"] == 1
    assert found == ["MM1", "MM2"]


def test_a_changed_h_brings_in_the_module1_devices_that_drive_it():
    before, after = {"A": 0, "B": 0, "CI": 1}, {"A": 0, "B": 1, "CI": 1}
    found = paths.path(core.devices(), before, after, "COI")
    print(f"A B CI 001 to 011: {found}")
    assert found == ["MD3", "MD6", "MM1", "MM2"]
    still = paths.path(core.devices(), {"A": 0, "B": 1, "CI": 0}, after, "COI")
    print(f"A B CI 010 to 011: {still}")
    assert still == ["MM1", "MM2"]


def test_a_pulse_follows_the_nets_that_moved():
    devices = core.devices() + fadb.stage_devices()
    before, after = {"A": 1, "B": 0, "CI": 1}, {"A": 0, "B": 0, "CI": 0}
    still = paths.path(devices, before, after, "S")
    moved = paths.path(devices, before, after, "S", moved={"SB", "SI", "H", "HB"})
    print(f"S pulses from 101 to 000: {still}, then {moved}")
    assert still == ["MS3"]
    assert {"MS2", "MS3", "MB1", "MB2", "MD3", "MD4"} <= set(moved)


def test_the_cell_evaluates_to_its_function():
    devices = core.devices() + fadb.stage_devices()
    for state in pattern.states(3):
        levels = dict(zip(["A", "B", "CI"], state))
        values = paths.evaluate(devices, levels)
        a, b, ci = state
        assert values["S"] == a ^ b ^ ci
        assert values["CO"] == int(a + b + ci >= 2)


# benches and the loop

def test_committed_benches_match_the_generator():
    typical = corners.load(names=["tt"])[0]
    for name, bench in benches.benches().items():
        path = ROOT / "benches" / f"{name}.sp"
        print(f"{path.relative_to(ROOT)}")
        assert path.read_text() == benches.deck(bench, typical, benches.widths(),
                                                portable=True), \
            f"{path.name} is stale; run {benches.COMMAND}"


PLAN = fadb_plan.plan()


def test_the_gap_rows_come_from_the_locked_limits():
    limits = loop.gap_limits(PLAN.stage.rows)
    print({name: value * 1e12 for name, value in limits.items()})
    assert limits == pytest.approx({"tt": 60e-12, "ss": 95e-12})


def test_stage_candidates_keep_within_the_caps():
    sizes = {**core.WIDTHS, **{name: PLAN.start[name] for name in PLAN.stage.sized}}
    found = dict(loop.stage_candidates(PLAN, PLAN.stage, sizes))
    print(sorted(found))
    kinds = {entry[0]: entry[4] for entry in fadb.stage_devices()}
    for label, widths in found.items():
        moved = [name for name in kinds if widths[name] != sizes[name]]
        assert moved == [label[:-1]]
        width = widths[moved[0]]
        assert width == pytest.approx(sizes[moved[0]] + (core.STEP if label[-1] == "+"
                                                         else -core.STEP))
        assert SMALLEST_WIDTH - 1e-9 <= width <= fadb.LARGEST[kinds[moved[0]]] + 1e-9
    assert "MS5-" not in found and "MS1+" in found


# cache of runs

def module1_deck(corner="tt", sequence=None, sizes=None):
    bench = benches.benches()["fadb_module1"]
    if sequence is not None:
        bench = dataclasses.replace(bench, sequence=tuple(sequence))
    return benches.deck(bench, corners.load(names=[corner])[0], sizes or benches.widths())


def stored(tmp_path, deck):
    cache = sizing_cache.Cache(tmp_path / "cache")
    table = occurrences([((0,), {"S": 80.0, "CO": None}), ((1,), {"S": 95.5, "CO": 60.25})])
    path = cache.store(deck, table)
    print(f"stored {path.name}")
    return cache, table, path


def test_the_same_deck_hits_the_cache(tmp_path):
    deck = module1_deck()
    cache, table, _ = stored(tmp_path, deck)
    again = sizing_cache.Cache(tmp_path / "cache")
    assert again.load(deck) == table
    assert (again.hits, again.runs, cache.runs) == (1, 0, 1)


def test_a_changed_pattern_misses_the_cache(tmp_path):
    cache, _, _ = stored(tmp_path, module1_deck())
    complete = pattern.de_bruijn(2)
    assert cache.load(module1_deck(sequence=complete)) is None
    cache.store(module1_deck(sequence=complete), occurrences([]))
    walk = pattern.history_walk(2, history_maps(2)["zero"])
    assert cache.load(module1_deck(sequence=walk)) is None
    assert cache.load(module1_deck(sequence=complete)) is not None


def test_a_changed_corner_or_width_misses_the_cache(tmp_path):
    cache, _, _ = stored(tmp_path, module1_deck())
    assert cache.load(module1_deck(corner="ss")) is None
    wider = {**benches.widths(), "MD3": round(benches.widths()["MD3"] + core.STEP, 2)}
    assert cache.load(module1_deck(sizes=wider)) is None
    assert cache.hits == 0


def test_a_changed_tool_misses_the_cache(tmp_path, monkeypatch):
    models = tmp_path / "models"
    models.mkdir()
    (models / "corner.lib").write_text(".lib mos_tt\n.include part.lib\n.endl mos_tt\n")
    (models / "part.lib").write_text("* first\n")
    deck = f"probe\n.lib {models / 'corner.lib'} mos_tt\n.end\n"
    cache, _, _ = stored(tmp_path, deck)
    assert cache.load(deck) is not None
    (models / "part.lib").write_text("* second, longer\n")
    assert cache.load(deck) is None
    (models / "part.lib").write_text("* first\n")
    assert cache.load(deck) is not None
    monkeypatch.setattr(sizing_cache, "ngspice_version", lambda: "ngspice-0 : a stand-in")
    assert cache.load(deck) is None


def test_a_deck_whose_models_cannot_be_read_is_refused(tmp_path):
    cache = sizing_cache.Cache(tmp_path / "cache")
    for deck, reason in ((f"probe\n.lib {tmp_path / 'none.lib'} mos_tt\n.end\n", "none.lib"),
                         ("probe\n.end\n", "no model library")):
        with pytest.raises(SizingError, match=reason) as error:
            cache.load(deck)
        print(error.value)


def test_a_garbled_cache_entry_stops_the_run(tmp_path):
    deck = module1_deck()
    cache, _, path = stored(tmp_path, deck)
    text = path.read_text()

    # a cut entry, an edited delay and an entry of another deck
    entry = json.loads(text)
    entry["table"]["steps"][1]["delays"]["S"] = 9.5e-11
    other = json.loads(text)
    other["key"]["deck"] = sizing_cache.digest("another deck")
    for garbled, reason in ((text[:len(text) // 2], "garbled"),
                            (json.dumps(entry), "check digest"),
                            (json.dumps(other), "key does not match"),
                            ("", "garbled")):
        path.write_text(garbled)
        with pytest.raises(SizingError, match=reason) as error:
            cache.load(deck)
        print(error.value)
    assert cache.hits == 0


# the loops

@pytest.fixture(scope="module")
def shared_cache(tmp_path_factory):
    return sizing_cache.Cache(tmp_path_factory.mktemp("sizing") / "cache")


def module1_start():
    return dict(PLAN.start)


def core_names(module=None):
    return [entry[0] for entry in core.devices(module)]


def test_two_iterations_of_the_module1_loop(tmp_path, shared_cache):
    typical = corners.load(names=["tt"])[0]
    start = module1_start()
    part = PLAN.loops[0]
    runner = runs.Schematic(PLAN, shared_cache)
    _, _, found = loop.pdp_loop(PLAN, part, runner, typical, start, (), tmp_path, limit=2)
    for item in found[:2]:
        # the walk enters every transition from the whole run's worst state
        assert len(item.whole.steps) == 48
        histories = loop.worst_histories(item.whole)
        check_entered(list(item.walk), histories)
        order = [(step.before, step.after) for step in item.table.steps]
        assert [step.history for step in item.table.steps][1:] == \
            [item.walk[step.number - 2] for step in item.table.steps][1:]
        print(f"iteration {item.number}: whole run {len(pattern.de_bruijn(2))} states, "
              f"walk {len(item.walk)} states")

        step, output, delay = item.worst
        every = [(value, step_.number, name) for step_ in item.table.steps
                 for name, value in step_.delays.items() if value is not None]
        assert delay == max(every)[0] == item.table.largest()
        assert step.delays[output] == delay
        assert item.trials, "the iteration measured no candidate"
        assert all(loop.simulated(table) for table in item.trials.values())
        for table in item.trials.values():
            assert [(step_.before, step_.after) for step_ in table.steps] == order
        products = {name: loop.pdp(table) for name, table in item.trials.items()}
        print(f"iteration {item.number}: worst {output} {delay * 1e12:.1f} ps, "
              f"PDP {loop.pdp(item.table) * 1e15:.4f} fJ, candidates "
              f"{ {name: round(value * 1e15, 4) for name, value in products.items()} }, "
              f"kept {item.kept or 'none'}")
        lowest = min(products, key=products.get)
        if item.kept:
            assert item.kept == lowest
            assert products[lowest] < loop.pdp(item.table)
        else:
            assert products[lowest] >= loop.pdp(item.table)
    assert found[0].kept
    assert found[1].sizes[found[0].kept] == pytest.approx(start[found[0].kept] + core.STEP)

    # a second run takes every result from the cache
    again = sizing_cache.Cache(shared_cache.folder)
    _, _, repeated = loop.pdp_loop(PLAN, part, runs.Schematic(PLAN, again), typical, start, (),
                                   tmp_path / "again", limit=2)
    print(f"second run: {again.runs} ngspice runs, {again.hits} from the cache")
    assert again.runs == 0 and again.hits > 0
    assert [(item.sizes, item.kept, item.walk) for item in repeated] == \
        [(item.sizes, item.kept, item.walk) for item in found]
    assert all(first.table == second.table for first, second in zip(found, repeated))


def test_a_failed_candidate_stops_the_loop_and_names_itself(tmp_path, monkeypatch):
    typical = corners.load(names=["tt"])[0]
    run_deck = runs.run_deck

    def failing(bench_, corner, folder, deck):
        if Path(folder).name == "MD4":
            raise CharError(f"ngspice exited with 1; see {Path(folder) / 'run.log'}")
        return run_deck(bench_, corner, folder, deck)

    monkeypatch.setattr(runs, "run_deck", failing)
    said = []
    runner = runs.Schematic(PLAN, sizing_cache.Cache(tmp_path / "cache"))
    with pytest.raises(SizingError, match=r"iteration_01/MD4: ngspice exited") as error:
        loop.pdp_loop(PLAN, PLAN.loops[0], runner, typical, module1_start(), (), tmp_path,
                      limit=2, say=said.append)
    print(error.value)
    assert len(said) == 1
