"""Adder benches: decks, gap and jitter, pulses, and the figures' sources"""

import json
import os
from pathlib import Path

import numpy as np
import pytest

from ember.benches import BenchError, agree, decks, figures, post
from ember.char.measure import MeasureError, read_wrdata
from ember.sizing import timing
from ember.sizing.bench import WAVE

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.2
DECK = decks.decks()["fa64_fadb"]
STEP = DECK.step
# the reference crosses 50 % this long into each step, and outputs follow
REFERENCE = 100e-12
SUM, CARRY = 200e-12, 150e-12
LIMITS = [ROOT / "signoff" / "central.limits.toml", ROOT / "signoff" / "ember.limits.toml"]


def transitions(deck=DECK):
    """(step number, before, after) of every step of a deck's walk."""
    walk = deck.bench.walk
    return [(number, walk[number - 1], walk[number]) for number in range(1, len(walk))]


def step_of(before, after):
    return next(number for number, old, new in transitions()
                if old == before and new == after)


def outputs(state, deck=DECK):
    values = deck.bench.values(state)
    return {name: int(values[name]) for name in deck.bench.outputs}


def synthetic(delays=None, pulses=None, bumps=None, deck=DECK, probes=None):
    """A waveform of a pattern deck. Each input's reference crosses 50 %
    REFERENCE into its step, and each output that changes follows by
    delays[(step, output)] (SUM, or CARRY for CO, by default). pulses[step]
    holds (ps, S, CO) points that replace both outputs in a step; bumps[(step,
    output)] is the height of a pulse that stays below 50 %; probes[vector]
    holds one level (V) per state, reached 1 ns into its step."""
    delays, pulses, bumps, probes = delays or {}, pulses or {}, bumps or {}, probes or {}
    step = deck.step
    time = np.arange(0.0, deck.stop + 1e-12, 2e-12)
    walk = deck.bench.walk
    wave = {"time": time}

    def ramp(points):
        moments, levels = zip(*points)
        return np.interp(time, moments, levels)

    for pin in deck.bench.inputs:
        index = deck.bench.inputs.index(pin)
        points = [(0.0, walk[0][index] * VDD)]
        for number, old, new in transitions(deck):
            if old[index] != new[index]:
                moment = number * step + REFERENCE
                points += [(moment - 25e-12, old[index] * VDD), (moment + 25e-12, new[index] * VDD)]
        wave[f"v(ref_{pin.lower()})"] = ramp(points)

    for output in deck.bench.outputs:
        points = [(0.0, outputs(walk[0], deck)[output] * VDD)]
        for number, old, new in transitions(deck):
            start = number * step + REFERENCE
            low, high = outputs(old, deck)[output], outputs(new, deck)[output]
            if number in pulses:
                column = 1 if output == "S" else 2
                points += [(start + row[0] * 1e-12, row[column] * VDD) for row in pulses[number]]
            elif low != high:
                default = CARRY if output == "CO" else SUM
                moment = start + delays.get((number, output), default)
                points += [(moment - 15e-12, low * VDD), (moment + 15e-12, high * VDD)]
            elif (number, output) in bumps:
                height = bumps[(number, output)]
                level = low * VDD
                points += [(start + 50e-12, level), (start + 80e-12, abs(level - height)),
                           (start + 110e-12, level)]
        wave[f"v({output.lower()})"] = ramp(points)

    for vector, levels in probes.items():
        points = [(0.0, levels[0])]
        for number in range(1, len(walk)):
            points += [(number * step, levels[number - 1]), (number * step + 1e-9, levels[number])]
        wave[vector] = ramp(points)
    wave["i(vdut)"] = np.full_like(time, -10e-6)
    return wave


def pulse_case():
    rows = []
    for line in (CASES / "fa64_pulse_step.txt").read_text().splitlines():
        if line.startswith("*") or line.startswith("time"):
            continue
        rows.append(tuple(float(word) for word in line.split()))
    return rows


# decks

def test_committed_decks_match_the_generator():
    for name, deck in decks.decks().items():
        path = ROOT / "benches" / f"{name}.sp"
        print(f"{path.relative_to(ROOT)}")
        assert path.read_text() == decks.text(deck), f"{path.name} is stale; run {decks.COMMAND}"


def test_decks_load_no_models_and_feed_cells_from_vdd():
    for name, deck in decks.decks().items():
        text = decks.text(deck).lower()
        print(f"{name}: {len(text.splitlines())} lines")
        assert ".lib" not in text and ".temp" not in text
        assert "{vdd}" in text


def test_adder_outputs_drive_a_closed_latch_off_the_measured_supply():
    assert decks.latp.PORTS == ["D", "GATE", "Q", "VDD", "VSS"]
    # S and CO, or every sum and the last carry of the chain
    expected = {"module1": 2, "fa64_fadb": 2, "fa64_famir": 2, "fa64_famir_plain": 2,
                "fa64_kit": 2, "chain4_fadb": 5, "cross_fadb": 2}
    for name, count in expected.items():
        deck = decks.decks()[name]
        latches = [line.split() for line in deck.body if line.startswith("xload_")]
        print(f"{name}: {len(latches)} latches on {', '.join(words[1] for words in latches)}")
        assert decks.latp.NAME in deck.cells
        assert len(latches) == count
        for words in latches:
            assert words[2:] == ["0", f"latch_q_{words[1]}", "vbench", "0", decks.latp.NAME]
            assert f"cwire_{words[1]} {words[1]} 0 2f" in deck.body


def test_the_mirror_benches_take_their_adders_from_the_right_folders(tmp_path, monkeypatch):
    every = decks.decks()
    famir, plain = every["fa64_famir"], every["fa64_famir_plain"]
    assert "ember_famir_1" in famir.cells and famir.reference == ()
    assert "ember_famir_plain" not in plain.cells and plain.reference == ("ember_famir_plain",)
    for deck in (famir, plain):
        assert deck.order == DECK.order and deck.bench.walk == DECK.bench.walk
        assert [line for line in deck.body if not line.startswith("xdut ")] == \
            [line for line in DECK.body if not line.startswith("xdut ")]

    # the reference adder comes from its own folder, and its absence fails
    from ember.benches import runs as runner
    monkeypatch.chdir(tmp_path)
    for path in ("build/extracted/ember_inv_1.spice", "build/extracted/ember_latp_1.spice"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("* netlist\n")
    with pytest.raises(BenchError, match="reference/extracted/ember_famir_plain.spice"):
        runner.netlists(plain)
    (tmp_path / runner.REFERENCE_EXTRACTED).mkdir(parents=True)
    (tmp_path / runner.REFERENCE_EXTRACTED / "ember_famir_plain.spice").write_text("* netlist\n")
    print([str(path) for path in runner.netlists(plain)])
    assert runner.REFERENCE_EXTRACTED / "ember_famir_plain.spice" in runner.netlists(plain)


def test_the_chain_sum_follows_the_ripple():
    deck = decks.decks()["chain4_fadb"]
    for state in deck.bench.walk:
        a, b, ci = state
        carry = ci
        for _ in range(decks.CHAIN_STAGES - 1):
            carry = int(a + b + carry >= 2)
        assert deck.bench.values(state)["S4"] == bool(a ^ b ^ carry)


# gap, jitter and the largest delays

def test_equal_delays_give_the_sum_less_carry_gap_and_no_jitter():
    found, table = figures.fa64(synthetic(), DECK, VDD)
    print(found)
    assert found["gap_ps"] == pytest.approx(50.0, abs=0.1)
    assert found["jitter_ps"] == pytest.approx(0.0, abs=0.1)
    assert found["sum_max_ps"] == pytest.approx(200.0, abs=0.1)
    assert found["power_uw"] == pytest.approx(12.0)
    assert found["history_ps"] == pytest.approx(0.0, abs=0.1)
    # 513 steps, less the 65 in which no input changes
    assert len(table.steps) == 448


def test_the_gap_is_the_largest_magnitude_in_either_order():
    both = [number for number, old, new in transitions()
            if outputs(old) != outputs(new) and all(
                outputs(old)[name] != outputs(new)[name] for name in ("S", "CO"))]
    first, second = both[0], both[1]
    cases = [{(first, "S"): 300e-12, (first, "CO"): 100e-12,
              (second, "S"): 100e-12, (second, "CO"): 350e-12},
             {(first, "S"): 100e-12, (first, "CO"): 350e-12,
              (second, "S"): 300e-12, (second, "CO"): 100e-12}]
    for delays in cases:
        found, _ = figures.fa64(synthetic(delays), DECK, VDD)
        print(f"steps {first} and {second}: gap {found['gap_ps']:.1f} ps, "
              f"jitter {found['jitter_ps']:.1f} ps")
        assert found["gap_ps"] == pytest.approx(250.0, abs=0.1)
        assert found["jitter_ps"] == pytest.approx(250.0, abs=0.1)


def test_the_jitter_is_the_larger_spread_in_either_order():
    lone_sum = [number for number, old, new in transitions()
                if outputs(old)["S"] != outputs(new)["S"]
                and outputs(old)["CO"] == outputs(new)["CO"]]
    lone_carry = [number for number, old, new in transitions()
                  if outputs(old)["CO"] != outputs(new)["CO"]
                  and outputs(old)["S"] == outputs(new)["S"]]
    print(f"S alone in {len(lone_sum)} steps, CO alone in {len(lone_carry)}")
    for sum_late, carry_late in ((500e-12, 300e-12), (300e-12, 500e-12)):
        delays = {(lone_sum[0], "S"): sum_late, (lone_carry[0], "CO"): carry_late}
        found, _ = figures.fa64(synthetic(delays), DECK, VDD)
        expected = max(sum_late - SUM, carry_late - CARRY) * 1e12
        print(f"S {sum_late * 1e12:.0f} ps, CO {carry_late * 1e12:.0f} ps: "
              f"jitter {found['jitter_ps']:.1f} ps")
        assert found["jitter_ps"] == pytest.approx(expected, abs=0.1)
        # one output alone moves no gap
        assert found["gap_ps"] == pytest.approx(50.0, abs=0.1)


def test_a_step_with_no_crossing_counts_for_neither_output():
    quiet = [number for number, old, new in transitions()
             if old != new and outputs(old) == outputs(new)]
    print(f"{len(quiet)} steps move inputs but no output")
    bumps = {(quiet[0], "S"): 0.4 * VDD, (quiet[0], "CO"): 0.4 * VDD}
    found, table = figures.fa64(synthetic(bumps=bumps), DECK, VDD)
    step = next(step for step in table.steps if step.number == quiet[0])
    assert step.delays == {"S": None, "CO": None}
    assert found["jitter_ps"] == pytest.approx(0.0, abs=0.1)


def test_a_sum_pulse_in_the_carry_step_sets_the_gap():
    number = step_of((1, 0, 1), (0, 0, 0))
    found, table = figures.fa64(synthetic(pulses={number: pulse_case()}), DECK, VDD)
    step = next(step for step in table.steps if step.number == number)
    print(f"step {number}: S {step.delays['S'] * 1e12:.1f} ps, CO {step.delays['CO'] * 1e12:.1f} ps, "
          f"gap {found['gap_ps']:.1f} ps, seen {found['gap_seen_ps']:.1f} ps")
    assert step.delays["S"] == pytest.approx(345e-12, abs=0.5e-12)
    assert step.delays["CO"] == pytest.approx(155e-12, abs=0.5e-12)
    assert found["gap_seen_ps"] == pytest.approx(190.0, abs=0.5)
    # the bound pairs the pulse with CO of the other occurrences, at 150 ps
    assert found["gap_ps"] == pytest.approx(195.0, abs=0.5)
    assert found["sum_max_ps"] == pytest.approx(345.0, abs=0.5)


# history spreads

def occurrences(before, after):
    return [number for number, old, new in transitions() if (old, new) == (before, after)]


@pytest.mark.parametrize("first_late", [True, False])
def test_the_history_spread_takes_the_largest_and_smallest_in_either_order(first_late):
    # S alone changes from 000 to 001, entered from eight states
    numbers = occurrences((0, 0, 0), (0, 0, 1))
    first, second = numbers[2], numbers[5]
    late, early = (first, second) if first_late else (second, first)
    found, table = figures.fa64(synthetic({(late, "S"): 330e-12, (early, "S"): 90e-12}),
                                DECK, VDD)
    rows = figures.history_rows(table)
    top = rows[0]
    steps = {step.number: step for step in table.steps}
    print(f"occurrences {numbers}; late {late}, early {early}: {top}")
    assert found["history_ps"] == pytest.approx(240.0, abs=0.1)
    assert (top["before"], top["after"], top["output"]) == ("000", "001", "S")
    assert top["occurrences"] == 8
    assert top["most_ps"] == pytest.approx(330.0, abs=0.1)
    assert top["least_ps"] == pytest.approx(90.0, abs=0.1)
    assert top["most_history"] == figures.state_text(steps[late].history)
    assert top["least_history"] == figures.state_text(steps[early].history)
    assert top["most_history"] != top["least_history"]
    # the jitter over every occurrence sees the same two
    assert found["jitter_ps"] == pytest.approx(240.0, abs=0.1)


def spread_table(rows):
    """A Table of one transition from (history, S delay in ps or None)."""
    steps = [timing.Step(number, (0, 0, 0), (0, 0, 1), 0.0,
                         {"S": None if delay is None else delay * 1e-12, "CO": None}, set(),
                         history)
             for number, (history, delay) in enumerate(rows, start=1)]
    return timing.Table(list(decks.INPUTS), ["S", "CO"], steps, 1e-6)


def test_a_history_without_a_crossing_counts_for_nothing():
    table = spread_table([((0, 1, 0), 120.0), ((1, 1, 0), None), ((1, 0, 1), 150.0),
                          ((0, 0, 1), None)])
    found = timing.spreads(table)
    print([(spread.output, spread.counted, spread.size) for spread in found])
    assert len(found) == 1
    assert found[0].counted == 2
    assert found[0].size == pytest.approx(30e-12)
    assert (found[0].least.history, found[0].most.history) == ((0, 1, 0), (1, 0, 1))

    # one crossing history alone has no spread, and an output that never
    # crosses has no row
    lone = timing.spreads(spread_table([((0, 1, 0), None), ((1, 1, 0), 80.0)]))
    assert [(spread.output, spread.counted, spread.size) for spread in lone] == [("S", 1, 0.0)]


def test_a_tie_in_the_history_spread_keeps_the_earlier_occurrence():
    table = spread_table([((0, 1, 0), 100.0), ((1, 1, 0), 100.0), ((1, 0, 1), 60.0),
                          ((0, 1, 1), 60.0)])
    spread = timing.spreads(table)[0]
    assert (spread.most.history, spread.least.history) == ((0, 1, 0), (1, 0, 1))


def test_a_garbled_waveform_fails(tmp_path):
    wave = synthetic()
    names = ["time", *DECK.columns]
    rows = np.column_stack([wave[name] for name in names])[::50]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace(lines[middle].split()[3], "0.6x", 1)
    path = tmp_path / WAVE
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((BenchError, MeasureError)) as error:
        figures.wave_of(path, DECK)
    print(error.value)


def test_the_history_table_lists_every_transition_and_output(tmp_path):
    _, table = figures.fa64(synthetic(), DECK, VDD)
    rows = figures.history_rows(table)
    path = tmp_path / figures.HISTORY
    figures.write_history(path, rows)
    lines = path.read_text().splitlines()
    print(lines[:3])
    # S and CO each change in 32 of the 56 transitions, each after all 8 states
    assert len(rows) == 64
    assert all(row["occurrences"] == 8 for row in rows)
    assert lines[0].split(",") == figures.HISTORY_COLUMNS
    assert len(lines) == 65


def test_an_output_that_never_crosses_where_it_must_fails():
    wave = synthetic()
    wave["v(co)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="CO ends at .* not 1"):
        figures.fa64(wave, DECK, VDD)


def test_a_truncated_waveform_file_fails(tmp_path):
    wave = synthetic()
    names = ["time", *DECK.columns]
    rows = np.column_stack([wave[name] for name in names])[::50]
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row)
                                              for row in rows) + "\n"
    whole = tmp_path / "whole.txt"
    whole.write_text(text)
    assert read_wrdata(whole, DECK.columns)["time"][-1] == pytest.approx(DECK.stop, rel=1e-3)

    # cut in the middle of a line, and after a whole line
    for name, cut in (("mid_line.txt", len(text) // 2), ("whole_lines.txt",
                                                         text.rfind("\n", 0, len(text) // 2) + 1)):
        path = tmp_path / name
        path.write_text(text[:cut])
        with pytest.raises((BenchError, MeasureError)) as error:
            figures.wave_of(path, DECK)
        print(f"{name}: {error.value}")


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        figures.wave_of(tmp_path / WAVE, DECK)


def test_post_prints_figures_and_refuses_a_missing_run(tmp_path, monkeypatch, capsys):
    wave = synthetic()
    names = ["time", *DECK.columns]
    rows = np.column_stack([wave[name] for name in names])
    np.savetxt(tmp_path / WAVE, rows, header=" ".join(names), comments="", fmt="%.9e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["fa64_fadb"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "gap_ps = 50" in printed and "jitter_ps = " in printed
    assert "history_ps = " in printed
    table = (tmp_path / figures.HISTORY).read_text().splitlines()
    assert table[0].split(",") == figures.HISTORY_COLUMNS and len(table) == 65

    (tmp_path / WAVE).unlink()
    assert post.main(["fa64_fadb"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["fa64_fadb"]) == 2
    assert post.main(["nosuchbench"]) == 2


# chain and module1 levels

def test_settled_levels_take_the_last_sample_before_the_moment():
    wave = {"time": np.array([0.0, 1.0, 2.0]), "v(x)": np.array([0.1, 0.2, 0.3])}
    assert figures.settled(wave, "v(x)", 1.5) == pytest.approx(0.2)
    assert figures.settled(wave, "v(x)", 2.0) == pytest.approx(0.3)
    with pytest.raises(BenchError):
        figures.settled(wave, "v(x)", -1.0)


def weak_levels(deck, first, second):
    """H and HB at every state of module1's walk: H at 0.3 V and HB at 0.9 V
    where A and B agree, but first and second at the first two states that
    hold A and B low, and VDD less them where both are high."""
    lows = [number for number, state in enumerate(deck.bench.walk) if state[:2] == (0, 0)]
    highs = [number for number, state in enumerate(deck.bench.walk) if state[:2] == (1, 1)]
    h = [0.0 if state[0] == state[1] else VDD for state in deck.bench.walk]
    hb = [VDD - level for level in h]
    for number in lows:
        h[number] = 0.3
    for number in highs:
        hb[number] = 0.9
    h[lows[0]], h[lows[1]] = first, second
    hb[highs[0]], hb[highs[1]] = VDD - first, VDD - second
    return {"v(xdut.h)": h, "v(xdut.hb)": hb}


@pytest.mark.parametrize("first, second", [(0.5, 0.4), (0.4, 0.5)])
def test_module1_takes_the_highest_low_and_the_lowest_high(first, second):
    deck = decks.decks()["module1"]
    wave = synthetic(deck=deck, probes=weak_levels(deck, first, second))
    found, _ = figures.module1(wave, deck, VDD)
    print(f"H at {first} and {second} V: {found}")
    assert found["h_low_pct"] == pytest.approx(0.5 / VDD * 100, abs=0.01)
    assert found["hb_high_pct"] == pytest.approx((VDD - 0.5) / VDD * 100, abs=0.01)


@pytest.mark.parametrize("slow_first", [True, False])
def test_the_chain_takes_the_largest_delay_and_the_worst_levels(slow_first):
    deck = decks.decks()["chain4_fadb"]
    moving = [number for number, old, new in transitions(deck)
              if outputs(old, deck)["S4"] != outputs(new, deck)["S4"]]
    early, late = (900e-12, 100e-12) if slow_first else (100e-12, 900e-12)
    wave = synthetic({(moving[0], "S4"): early, (moving[-1], "S4"): late}, deck=deck)

    # lift two lows by unequal amounts at the ends of their steps
    lows = [number for number, state in enumerate(deck.bench.walk)
            if not deck.bench.values(state)["S4"]][1:3]
    lifts = (0.05, 0.08) if slow_first else (0.08, 0.05)
    for number, lift in zip(lows, lifts):
        end = np.searchsorted(wave["time"], (number + 1) * deck.step, side="right")
        wave["v(s4)"][end - 20:end] += lift
    found, _ = figures.chain(wave, deck, VDD)
    print(f"steps {moving[0]} and {moving[-1]}, lows at {lows}: {found}")
    assert found["chain_ps"] == pytest.approx(900.0, abs=0.1)
    assert found["s4_low_pct"] == pytest.approx(0.08 / VDD * 100, abs=0.01)
    assert found["s4_high_pct"] == pytest.approx(100.0, abs=0.01)


# current between the drivers

@pytest.mark.parametrize("pins, expected", [
    ([1.0, -0.6, -0.4], 1.0), ([-0.6, 1.0, -0.4], 1.0),
    ([1.0, -0.3, 0.0], 0.3), ([0.3, -1.0, 0.0], 0.3),
    ([0.2, 0.1, 0.0], 0.0), ([-0.2, -0.1, 0.0], 0.0)])
def test_current_between_drivers_is_the_smaller_of_in_and_out(pins, expected):
    print(f"pins {pins}: {figures.between(pins)}")
    assert figures.between(pins) == pytest.approx(expected)


# agreement of two runs

@pytest.mark.parametrize("own, theirs, agrees", [
    (100.0, 104.9, True), (100.0, 105.1, False), (105.1, 100.0, False),
    (20.0, 21.9, True), (20.0, 22.1, False), (22.1, 20.0, False),
    (400.0, 420.0, True), (400.0, 421.0, False)])
def test_jitter_agreement_is_five_percent_or_two_ps(own, theirs, agrees):
    limit = agree.tolerance(own, theirs)
    print(f"{own} against {theirs}: within {limit:.2f} ps")
    assert agree.agrees(own, theirs) is agrees


def test_agreement_refuses_a_missing_or_garbled_report(tmp_path):
    with pytest.raises(BenchError, match="no report"):
        agree.signoff_figures(tmp_path / "report.json", "fa64_fadb.jitter_ps", LIMITS)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"verdict\": \"OPEN\", ")
    with pytest.raises(BenchError, match="cannot read"):
        agree.signoff_figures(garbled, "fa64_fadb.jitter_ps", LIMITS)
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"verdict": "OPEN", "figures": {"spec.fadb_jitter_tt": 1.0}}))
    with pytest.raises(BenchError, match="spec.fadb_jitter_ss"):
        agree.signoff_figures(empty, "fa64_fadb.jitter_ps", LIMITS)
    listed = tmp_path / "listed.json"
    listed.write_text(json.dumps({"figures": [1.0]}))
    with pytest.raises(BenchError, match="no figures"):
        agree.signoff_figures(listed, "fa64_fadb.jitter_ps", LIMITS)


def test_signoff_figures_come_from_the_one_corner_rows():
    rows = agree.rows("fa64_fadb.jitter_ps", LIMITS)
    print(rows)
    assert rows == {"tt": "fadb_jitter_tt", "ss": "fadb_jitter_ss"}
    with pytest.raises(BenchError, match="no specification row"):
        agree.rows("fa64_fadb.no_such_figure", LIMITS)


def test_bench_results_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(BenchError, match="no bench results"):
        agree.own_figures(tmp_path / "figures.json", "fa64_fadb", "jitter_ps")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(BenchError, match="cannot read"):
        agree.own_figures(garbled, "fa64_fadb", "jitter_ps")


def test_the_runner_needs_extracted_netlists(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    from ember.benches import runs as runner
    with pytest.raises(BenchError, match="no extracted netlist"):
        runner.netlists(DECK)


def test_wave_vectors_name_every_column():
    for deck in decks.decks().values():
        print(f"{deck.name}: {deck.columns}")
        assert len(set(deck.columns)) == len(deck.columns)
        assert os.path.basename(WAVE) in decks.text(deck)


def test_committed_benches_reach_the_kit_through_pdk_root():
    decks_with_models = []
    for path in sorted((ROOT / "benches").glob("*.sp")):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() in (".lib", ".include", ".inc"):
                assert words[1].startswith("$PDK_ROOT/"), f"{path.name}: {line}"
                decks_with_models.append(path.name)
            assert str(os.environ.get("PDK_ROOT", "/opt/pdk")) not in line, f"{path.name}: {line}"
    # the sizing benches name the models; the sign-off benches leave them to signoff
    assert "fadb_cell.sp" in decks_with_models


# saved vectors

def saving_problem(text):
    """What is wrong with a deck's save line, or None: one save before the
    one tran, naming exactly the vectors that wrdata writes."""
    lines = text.splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    saves = [number for number, line in enumerate(control) if line.startswith("save ")]
    written = [line.split()[2:] for line in control if line.startswith("wrdata ")]
    runs = [number for number, line in enumerate(control) if line.startswith("tran ")]
    if len(saves) != 1 or len(written) != 1 or len(runs) != 1:
        return f"{len(saves)} save, {len(written)} wrdata and {len(runs)} tran lines"
    if control[saves[0]].split()[1:] != written[0]:
        return f"saves {control[saves[0]].split()[1:]} but writes {written[0]}"
    if saves[0] > runs[0]:
        return "the save line follows tran"
    return None


def test_pattern_decks_save_only_the_vectors_they_write():
    every = {name: decks.text(deck) for name, deck in decks.decks().items() if deck.bench}
    every.update({f"{name}, two-state": decks.text(decks.two_state(name))
                  for name in decks.TWO_STATE})
    every["fa64_fadb, committed"] = (ROOT / "benches" / "fa64_fadb.sp").read_text()
    for name, text in every.items():
        problem = saving_problem(text)
        print(f"{name}: {problem or 'saves what it writes'}")
        assert problem is None


def test_a_deck_that_saves_more_or_late_is_caught():
    text = decks.text(DECK)
    saved = next(line for line in text.splitlines() if line.startswith("save "))
    run = next(line for line in text.splitlines() if line.startswith("tran "))
    cases = {"every node": text.replace(saved, "save all"),
             "one more": text.replace(saved, saved + " v(xdut.h)"),
             "no save": text.replace(saved + "\n", ""),
             "after tran": text.replace(saved + "\n" + run, run + "\n" + saved)}
    for name, changed in cases.items():
        problem = saving_problem(changed)
        print(f"{name}: {problem}")
        assert problem is not None


# edges of the input sources

def shared_edges(text):
    """Instants at which two or more pwl sources put a point, from the
    deck text; a time it cannot read fails."""
    owners, current = {}, None
    for line in text.splitlines():
        if line.startswith("vsource_"):
            current, line = line.split()[0], line.split("pwl(", 1)[1]
        elif not line.startswith("+") or current is None:
            current = None
            continue
        words = line.lstrip("+ ").rstrip(")").split()
        for time in words[::2]:
            if not time.endswith("p"):
                raise ValueError(f"{current}: the time '{time}' is not in ps")
            instant = round(float(time[:-1]) * 1000)
            if instant:
                owners.setdefault(instant, set()).add(current)
    return sorted(instant for instant, sources in owners.items() if len(sources) > 1)


def test_no_two_input_sources_share_an_edge():
    every = {name: decks.text(deck) for name, deck in decks.decks().items() if deck.bench}
    every.update({f"{name}, two-state": decks.text(decks.two_state(name))
                  for name in decks.TWO_STATE})
    for name, text in every.items():
        shared = shared_edges(text)
        print(f"{name}: {len(shared)} shared instants")
        assert shared == []


def test_a_shared_edge_or_an_unread_time_is_caught():
    lines = ["vsource_a source_a 0 pwl(0p 0 2000p 0 2100p {vdd}",
             "+ 4000p {vdd} 4100p 0)",
             "vsource_b source_b 0 pwl(0p 0 2000.001p 0 2100.001p {vdd})"]
    assert shared_edges("\n".join(lines)) == []
    # one femtosecond earlier on B meets A's first edge
    assert shared_edges("\n".join(lines).replace("2000.001p", "2000p")) == [2000000]
    # a shared instant on a continuation line
    assert shared_edges("\n".join(lines).replace("2100.001p", "4100p")) == [4100000]
    with pytest.raises(ValueError):
        shared_edges("\n".join(lines).replace("2000.001p", "2.000001n"))


@pytest.mark.parametrize("time, text", [(0.0, "0p"), (24.1e-9, "24100p"), (1e-15, "0.001p"),
                                        (8198.1e-9 + 2e-15, "8198100.002p")])
def test_source_times_keep_their_femtoseconds(time, text):
    assert decks.femtoseconds(time) == text


def test_each_input_is_one_skew_behind_the_one_before():
    text = decks.text(DECK)
    first = {line.split()[0]: line.split("pwl(", 1)[1].split()[2]
             for line in text.splitlines() if line.startswith("vsource_")}
    print(first)
    edges = [float(first[f"vsource_{pin}"][:-1]) * 1e-12 for pin in ("a", "b", "ci")]
    # each input's first edge lies on a step boundary plus its index times the skew
    for index, edge in enumerate(edges):
        offset = edge - round(edge / DECK.step) * DECK.step
        assert abs(offset - index * decks.SKEW) < 1e-18


def digits_problem(text, stop):
    """What keeps a deck's waveform file from telling apart two time points
    a tenth of the skew apart at its stop time, or None. ngspice writes
    numdgt digits after the point of each number."""
    found = [line.split("=")[1] for line in text.splitlines() if line.startswith("set numdgt=")]
    if len(found) != 1:
        return f"{len(found)} numdgt lines"
    resolution = stop * 10.0 ** -int(found[0])
    if resolution >= decks.SKEW / 10:
        return f"{resolution:.1e} s at {stop * 1e9:g} ns, not below {decks.SKEW / 10:.0e} s"
    return None


def test_wave_times_resolve_the_skew_to_the_end_of_each_run():
    every = {name: deck for name, deck in decks.decks().items() if deck.bench}
    every.update({f"{name}, two-state": decks.two_state(name) for name in decks.TWO_STATE})
    for name, deck in every.items():
        problem = digits_problem(decks.text(deck), deck.stop)
        print(f"{name}: {problem or 'resolves the skew'}")
        assert problem is None


def test_too_few_wave_digits_are_caught():
    deck = decks.two_state("fa64_kit")
    text = decks.text(deck)
    # 8.2 us at 10^-11 is 8.2e-17 s, inside a tenth of a femtosecond; at
    # 10^-10 it is 8.2e-16 s, past it
    assert digits_problem(text.replace("set numdgt=12", "set numdgt=11"), deck.stop) is None
    for changed in (text.replace("set numdgt=12", "set numdgt=10"),
                    text.replace("set numdgt=12\n", "")):
        problem = digits_problem(changed, deck.stop)
        print(problem)
        assert problem is not None


# the runner

def test_the_whole_sequences_start_first_and_each_run_names_its_commit(tmp_path, monkeypatch):
    from ember.benches import __main__ as runner
    started = []

    def run_one(deck, corner, out):
        started.append(deck.name)
        return {"figures": {}}

    monkeypatch.setattr(runner, "run_one", run_one)
    monkeypatch.setattr(runner, "workers", lambda: 1)
    (tmp_path / "benches").mkdir()
    names = ["module1", "fa64_famir", "latch_latp", "fa64_kit"]
    found = runner.run_all(tmp_path, names, ["tt"])
    print(started)
    assert started == ["fa64_famir", "fa64_kit", "module1", "latch_latp"]
    assert list(found) == names
    written = json.loads((tmp_path / "benches" / runner.RESULTS).read_text())
    for name in names:
        run = written[name]["tt"]["run"]
        assert run["command"] == "make benches" and len(run["commit"].split("-")[0]) == 7


def test_a_run_outside_a_checkout_cannot_name_its_commit(tmp_path, monkeypatch):
    from ember.benches import runs as runner
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(BenchError, match="cannot name the commit") as error:
        runner.commit()
    print(error.value)
