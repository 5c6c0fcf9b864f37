"""Bench figures against second simulations and hand calculations"""

import json
from dataclasses import replace
from pathlib import Path

import pytest

from ember.benches import decks, figures, history
from ember.benches.runs import EXTRACTED, netlists, own_deck
from ember.cells import inv
from ember.char import corners, liberty, spice
from ember.char.measure import read_wrdata
from ember.netlist import MODELS
from ember.sizing.bench import DONE, RAMP, WAVE
from ember.sizing.timing import crossings

ROOT = Path(__file__).parent.parent
RESULTS = ROOT / "build" / "benches" / "figures.json"
TYPICAL = corners.load(ROOT / "signoff" / "central.limits.toml", ["tt"])[0]
EDGE = 1e-9


def results():
    assert RESULTS.is_file(), f"no {RESULTS}; run make benches first"
    return json.loads(RESULTS.read_text())


def header():
    return [*corners.model_lines(TYPICAL), f".param vdd={TYPICAL.vdd:g}"]


def run(folder, title, body, control, vectors):
    # the times to the digits of the pattern decks, whose input edges lie a
    # skew apart
    deck = "\n".join([title, *header(), *body, ".control", "set wr_singlescale",
                      "set wr_vecnames", f"set numdgt={decks.WAVE_DIGITS - 1}", *control,
                      f"wrdata wave.txt {' '.join(vectors)}", ".endc", ".end"]) + "\n"
    log = spice.run(folder, deck)
    spice.check_log(log, [])
    return read_wrdata(folder / "wave.txt", vectors)


def step_source(node, before, after):
    low = "{vdd}" if before else "0"
    high = "{vdd}" if after else "0"
    return (f"vsource_{node} source_{node} 0 pwl(0 {low} {EDGE * 1e9:g}n {low} "
            f"{(EDGE + RAMP) * 1e9:g}n {high})")


def alone(folder, before, after):
    """One transition of ember_fadb_1 in the fa64 bench's drivers and loads,
    started from the operating point of its first state."""
    deck = decks.decks()["fa64_fadb"]
    body = [*(f".include {path.resolve()}" for path in netlists(deck)), *decks.supplies()]
    for index, pin in enumerate(decks.INPUTS):
        node = pin.lower()
        body += [step_source(node, before[index], after[index]),
                 *decks.driver(node, node), *decks.reference(node)]
    body += ["xdut a b ci s co vdut 0 ember_fadb_1", *decks.load("s"), *decks.load("co")]
    vectors = ["v(ref_a)", "v(ref_b)", "v(ref_ci)", "v(s)", "v(co)"]
    wave = run(folder, "one transition of ember_fadb_1", body, ["tran 1p 4n"], vectors)
    moved = [f"v(ref_{pin.lower()})" for index, pin in enumerate(decks.INPUTS)
             if before[index] != after[index]]
    level = TYPICAL.vdd / 2
    reference = max(crossings(wave["time"], wave[vector], level, 0, 4e-9)[0] for vector in moved)
    delays = {}
    for output in ("s", "co"):
        found = crossings(wave["time"], wave[f"v({output})"], level, reference, 4e-9)
        delays[output.upper()] = found[-1] - reference if found else None
    return delays


def pattern_delay(before, after):
    for step in results()["fa64_fadb"]["tt"]["steps"]:
        if tuple(step["before"]) == before and tuple(step["after"]) == after:
            return step["delays_s"]
    raise AssertionError(f"the fa64 run has no step {before} to {after}")


def test_one_fa64_delay_against_the_transition_run_alone(tmp_path):
    # H is driven hard in both states, so the step carries no history
    rising, falling = ((1, 0, 1), (1, 0, 0)), ((1, 0, 0), (1, 0, 1))
    found = {}
    for name, (before, after) in (("S rises", rising), ("S falls", falling)):
        own = alone(tmp_path / name.replace(" ", "_"), before, after)
        pattern = pattern_delay(before, after)
        found[name] = (own["S"], pattern["S"])
        print(f"{name} ({before} to {after}): alone {own['S'] * 1e12:.2f} ps, "
              f"in the pattern {pattern['S'] * 1e12:.2f} ps; CO alone "
              f"{own['CO'] * 1e12:.2f} ps, in the pattern {pattern['CO'] * 1e12:.2f} ps")
        assert own["S"] == pytest.approx(pattern["S"], abs=2e-12)
        assert own["CO"] == pytest.approx(pattern["CO"], abs=2e-12)

    # the check is tighter than the gap between the two edges, so a swapped
    # edge cannot pass
    edges = abs(found["S rises"][1] - found["S falls"][1])
    print(f"S rise and fall differ by {edges * 1e12:.1f} ps")
    assert edges > 4e-12


def liberty_slope(table, slew_row=0):
    """ps per fF of ember_inv_1's default arc between its two lightest loads."""
    library = liberty.read(ROOT / "lib" / Path(TYPICAL.liberty).name)
    timing = library.one("cell", inv.NAME).one("pin", "Y").one("timing")
    found = timing.one(table)
    loads = liberty.numbers(found.attributes["index_2"], table)[0]
    values = liberty.numbers(found.attributes["values"], table)[slew_row]
    return (values[2] - values[0]) / (loads[2] - loads[0])


def test_reference_driver_against_a_hand_calculation_of_5_ff(tmp_path):
    extra = 5e-15
    body = [f".include {(EXTRACTED / 'ember_inv_1.spice').resolve()}",
            "vbench vbench 0 {vdd}",
            "vsource_a source_a 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)",
            *decks.driver("a", "ref", "vbench"), "xload_ref ref refload vbench 0 ember_inv_1",
            *decks.driver("a", "pin", "vbench"), "xload_pin pin pinload vbench 0 ember_inv_1",
            f"cextra pin 0 {extra * 1e15:g}f"]
    wave = run(tmp_path, "reference driver against a loaded pin", body, ["tran 1p 5n"],
               ["v(ref)", "v(pin)"])
    level = TYPICAL.vdd / 2
    shifts = []
    for start, end, table in ((0, 2.5e-9, "cell_rise"), (2.5e-9, 5e-9, "cell_fall")):
        reference = crossings(wave["time"], wave["v(ref)"], level, start, end)
        pin = crossings(wave["time"], wave["v(pin)"], level, start, end)
        shift = pin[-1] - reference[-1]
        # hand: the inverter's delay per fF from its Liberty, times 5 fF
        hand = liberty_slope(table) * extra * 1e15 * 1e-12
        print(f"{table}: the loaded pin crosses {shift * 1e12:.2f} ps after the reference; "
              f"hand {liberty_slope(table):.3f} ps/fF x 5 fF = {hand * 1e12:.2f} ps")
        assert shift == pytest.approx(hand, rel=0.25)
        shifts.append(shift)
    assert all(shift > 0 for shift in shifts)


def entry_step(entry):
    """Step number of the worst entry into a state of the cross_fadb walk."""
    walk = decks.decks()["cross_fadb"].bench.walk
    for number in range(1, len(walk)):
        if ("".join(map(str, walk[number - 1])) == entry["from"]
                and "".join(map(str, walk[number])) == entry["state"]):
            return number
    raise AssertionError(f"the walk never steps from {entry['from']} to {entry['state']}")


def test_cross_current_against_the_driver_rails(tmp_path):
    # the same pattern with each driver's last inverter on rails of its own
    # and no sense source at the pins: a pin's current is what the driver's
    # supply delivers less what its ground takes
    deck = decks.decks()["cross_fadb"]
    entry = next(entry for entry in results()["cross_fadb"]["tt"]["states"]
                 if entry["state"] == "001")
    body = [*(f".include {path.resolve()}" for path in netlists(deck)),
            "vcell vcell 0 {vdd}", "vbench vbench 0 {vdd}"]
    for pin in decks.INPUTS:
        node = pin.lower()
        body += [decks.source(pin, deck.bench, deck.step),
                 f"xdrive1_{node} source_{node} middle_{node} vbench 0 {inv.NAME}",
                 f"xdrive2_{node} middle_{node} {node} high_{node} low_{node} {inv.NAME}",
                 f"vhigh_{node} high_{node} 0 {{vdd}}", f"vlow_{node} low_{node} 0 0"]
    body += ["xdut a b ci s co vcell 0 ember_fadb_1", *decks.load("s"), *decks.load("co")]
    vectors = [f"i(v{rail}_{pin.lower()})" for pin in decks.INPUTS for rail in ("high", "low")]
    stop = len(deck.bench.walk) * deck.step
    wave = run(tmp_path, "cross_fadb with the drivers on rails of their own", body,
               [f"tran 5p {stop * 1e9:g}n 0 5p"], vectors)

    end = (entry_step(entry) + 1) * deck.step
    start = end - figures.CURRENT_WINDOW
    pins = []
    for pin in decks.INPUTS:
        node = pin.lower()
        delivered = -figures.average(wave, f"i(vhigh_{node})", start, end)
        taken = figures.average(wave, f"i(vlow_{node})", start, end)
        pins.append(delivered - taken)
        print(f"{pin}: supply {delivered * 1e6:.3f} uA, ground {taken * 1e6:.3f} uA, pin "
              f"{pins[-1] * 1e6:.3f} uA; at the sense source {entry[f'pin_{node}_ua']:.3f} uA")
        assert pins[-1] * 1e6 == pytest.approx(entry[f"pin_{node}_ua"], rel=0.05, abs=0.01)
    between = figures.between(pins) * 1e6
    print(f"between drivers: {between:.3f} uA from the rails, {entry['cross_ua']:.3f} uA "
          "in the bench")
    assert between == pytest.approx(entry["cross_ua"], rel=0.05)
    assert entry["pin_ci_ua"] > 0 > entry["pin_a_ua"]


def test_cross_current_against_the_pass_device_alone(tmp_path):
    # A = B = 0 and CI = 1: H at its weak low half opens MM1 between CI and
    # COI, which carries most of the current; the rest leaks through MM2
    state = next(entry for entry in results()["cross_fadb"]["tt"]["states"]
                 if entry["state"] == "001")
    vdd = TYPICAL.vdd
    gate, drain, source = (state["h_pct"] * vdd / 100, state["ci_pct"] * vdd / 100,
                           state["coi_pct"] * vdd / 100)
    width = decks.fadb.core.WIDTHS["MM1"]
    body = [f"vgate gate 0 {gate:.6g}", f"vdrain drain 0 {drain:.6g}",
            f"vsource source 0 {source:.6g}",
            f"xmm1 drain gate source 0 {MODELS['nmos']} w={width:.2f}u l={decks.LENGTH:.2f}u"]
    deck = "\n".join(["MM1 alone at the bench's node voltages", *header(), *body, ".control",
                      "op", "let id = -i(vdrain)", "echo \"id = $&id\"", ".endc", ".end"]) + "\n"
    log = spice.run(tmp_path, deck)
    spice.check_log(log, [])
    current = next(float(line.split("=")[1]) for line in log.splitlines()
                   if line.startswith("id = "))
    print(f"H {gate:.3f} V, CI {drain:.3f} V, COI {source:.3f} V: MM1 alone "
          f"{current * 1e6:.3f} uA, CI pin in the bench {state['pin_ci_ua']:.3f} uA")
    assert current * 1e6 == pytest.approx(state["pin_ci_ua"], rel=0.2)


# how long the short run holds the word's first state before its first change
HOLD = 0.5e-9
# an occurrence is checked only where another history moves its delay this much
HISTORY_SPREAD = 50e-12


def occurrence_with_spread(steps):
    """(step, output, first step) of the earliest occurrence whose delay
    differs by more than HISTORY_SPREAD from the first occurrence of its
    transition, so that the word it ends is preceded by changing states."""
    first = {}
    for step in sorted(steps, key=lambda step: step["number"]):
        for output, delay in sorted(step["delays_s"].items()):
            if delay is None:
                continue
            key = (tuple(step["before"]), tuple(step["after"]), output)
            if key not in first:
                first[key] = step
                continue
            if abs(delay - first[key]["delays_s"][output]) > HISTORY_SPREAD:
                return step, output, first[key]
    raise AssertionError("no transition moves by more than 50 ps with its history")


def raw_last_point(path):
    """Node voltages at the last time point of an ASCII raw file."""
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1:3] for index in range(count)]
    values = lines[lines.index("Values:") + 1:]
    numbers = [float(line.split()[-1]) for line in values if line.strip()]
    last = numbers[-count:]
    return {name: value for (name, kind), value in zip(names, last) if kind == "voltage"}


def word_sources(history, before, after, step):
    lines = []
    for index, pin in enumerate(decks.INPUTS):
        node = pin.lower()
        levels = [history[index], before[index], after[index]]
        points = [(0.0, levels[0])]
        for moment, (old, new) in ((HOLD, levels[:2]), (HOLD + step, levels[1:])):
            points += [(moment, old), (moment + RAMP, new)]
        words = " ".join(f"{moment * 1e9:g}n {'{vdd}' if level else '0'}"
                         for moment, level in points)
        lines.append(f"vsource_{node} source_{node} 0 pwl({words})")
    return lines


def test_one_occurrence_against_a_short_run_of_its_word(tmp_path):
    deck = decks.decks()["fa64_fadb"]
    step, output, other = occurrence_with_spread(results()["fa64_fadb"]["tt"]["steps"])
    number = step["number"]
    history, before, after = (tuple(step["history"]), tuple(step["before"]),
                              tuple(step["after"]))
    print(f"step {number}: {output} from {before} to {after} after {history}, "
          f"{step['delays_s'][output] * 1e12:.2f} ps; after {tuple(other['history'])} in step "
          f"{other['number']}, {other['delays_s'][output] * 1e12:.2f} ps")

    # the sequence up to HOLD before the end of the history state, keeping
    # every node voltage of its last points
    snapshot = (number - 1) * deck.step - HOLD
    includes = [f".include {path.resolve()}" for path in netlists(deck)]
    prefix = "\n".join([f"fa64_fadb up to {snapshot * 1e9:g} ns", *header(), *includes,
                        *deck.body, ".control", "set filetype=ascii",
                        f"tran 5p {snapshot * 1e9:g}n {snapshot * 1e9 - 0.02:g}n 5p",
                        "write state.raw", ".endc", ".end"]) + "\n"
    spice.check_log(spice.run(tmp_path / "prefix", prefix), [])
    voltages = raw_last_point(tmp_path / "prefix" / "state.raw")
    forced = {"vdut", "vbench", *(f"source_{pin.lower()}" for pin in decks.INPUTS)}
    conditions = [f".ic v({name})={value:.9g}" for name, value in sorted(voltages.items())
                  if name not in forced]
    print(f"{len(conditions)} node voltages carried over at {snapshot * 1e9:g} ns")
    assert any("xdut.h" in line for line in conditions)

    # the word alone: its history state from those voltages, then its two steps
    body = [line for line in deck.body if not line.startswith(("vsource_", "+"))]
    short = "\n".join(["fa64_fadb, one word", *header(), *includes, *body,
                       *word_sources(history, before, after, deck.step), *conditions,
                       ".control", "set wr_singlescale", "set wr_vecnames",
                       f"tran 5p {(HOLD + 2 * deck.step) * 1e9:g}n 0 5p",
                       f"wrdata wave.txt {' '.join(deck.columns)}", ".endc", ".end"]) + "\n"
    spice.check_log(spice.run(tmp_path / "word", short), [])
    wave = read_wrdata(tmp_path / "word" / "wave.txt", deck.columns)

    level = TYPICAL.vdd / 2
    start, end = HOLD + deck.step, HOLD + 2 * deck.step
    moved = [f"v(ref_{pin.lower()})" for index, pin in enumerate(decks.INPUTS)
             if before[index] != after[index]]
    reference = max(crossings(wave["time"], wave[vector], level, start, end)[0]
                    for vector in moved)
    found = crossings(wave["time"], wave[f"v({output.lower()})"], level, reference, end)
    delay = found[-1] - reference
    print(f"short run {delay * 1e12:.2f} ps, in the sequence "
          f"{step['delays_s'][output] * 1e12:.2f} ps")
    assert delay == pytest.approx(step["delays_s"][output], abs=1e-12)
    assert abs(delay - other["delays_s"][output]) > HISTORY_SPREAD - 1e-12


# the two-state bound of make history against short runs of its occurrences

# states run before the transition of an occurrence, from the operating point
# of the first; deeper history is taken to have faded by then
LEAD = 8
# allowed difference of one delay, well below a factor of two or the gap
# between the two edges of an output
SHORT_RUN_PS = 5.0


def short_run(folder, deck, number):
    """The delays of step number of a pattern deck, from a run of the
    LEAD + 2 states that end with its transition."""
    states = deck.bench.walk[number - 1 - LEAD:number + 1]
    bench = replace(deck.bench, sequence=tuple(states))
    subckt = decks.ADDERS[deck.name][0]
    body = decks.pattern_body(bench, deck.step, subckt, "a b ci s co vdut 0")
    short = decks.Deck(f"{deck.name}_short", f"steps {number - LEAD} to {number} of "
                       f"{deck.name}", bench, deck.step, deck.cells, body,
                       decks.transient(bench, decks.columns(bench), deck.step, decks.MAX_STEP),
                       deck.kit, reference=deck.reference)
    spice.check_log(spice.run(folder, own_deck(short, TYPICAL)), [DONE])
    table = figures.table(figures.wave_of(folder / WAVE, short), short, TYPICAL.vdd)
    return next(step for step in table.steps if step.number == LEAD + 1).delays


def test_the_two_state_bound_against_short_runs_of_its_occurrences(tmp_path):
    report = history.read_report(history.report_path(ROOT / "reports", "fa64_fadb", "tt"))
    top = report.gaps[0]
    deck = decks.two_state("fa64_fadb")
    late = short_run(tmp_path / "late", deck, int(top["late_step"]))[top["late"]] * 1e12
    early = short_run(tmp_path / "early", deck, int(top["early_step"]))[top["early"]] * 1e12
    print(f"{top['before']} to {top['after']}: {top['late']} {late:.2f} ps short, "
          f"{top['late_ps']} ps in the sequence; {top['early']} {early:.2f} ps short, "
          f"{top['early_ps']} ps in the sequence; bound {late - early:.2f} ps short, "
          f"{top['bound_ps']} ps reported")
    assert late == pytest.approx(float(top["late_ps"]), abs=SHORT_RUN_PS)
    assert early == pytest.approx(float(top["early_ps"]), abs=SHORT_RUN_PS)
    assert late - early == pytest.approx(float(top["bound_ps"]), abs=2 * SHORT_RUN_PS)


def test_the_slowest_mirror_sum_against_a_short_run_of_its_transition(tmp_path):
    # the occurrence that sets fa64_famir's largest S delay, run again from
    # the operating point LEAD states before it
    deck = decks.decks()["fa64_famir"]
    run = results()["fa64_famir"]["tt"]
    slowest = run["worst"]["sum_max"]
    number = slowest["step"]
    pattern = next(step for step in run["steps"] if step["number"] == number)
    own = short_run(tmp_path, deck, number)
    for output in ("S", "CO"):
        found, expected = own[output], pattern["delays_s"][output]

        # an output that does not cross in the sequence must not cross here
        if expected is None:
            print(f"step {number}: {output} does not cross in the sequence; short run "
                  f"{'none' if found is None else f'{found * 1e12:.2f} ps'}")
            assert found is None
            continue
        print(f"step {number}, {slowest['before']} to {slowest['after']} after "
              f"{slowest['history']}: {output} {found * 1e12:.2f} ps short, "
              f"{expected * 1e12:.2f} ps in the sequence")
        assert found == pytest.approx(expected, abs=SHORT_RUN_PS * 1e-12)

    # the reverse transition moves S the other way; the check must tell the
    # two edges apart and catch a factor of two
    reverse = [step["delays_s"]["S"] for step in run["steps"]
               if (step["before"], step["after"]) == (pattern["after"], pattern["before"])
               and step["delays_s"]["S"] is not None]
    closest = min(abs(delay - own["S"]) for delay in reverse)
    print(f"the other edge of S comes closest at {closest * 1e12:.1f} ps")
    assert closest > 2 * SHORT_RUN_PS * 1e-12
    assert own["S"] / 2 > 2 * SHORT_RUN_PS * 1e-12
