"""Sizing on extracted netlists"""

import dataclasses
import shutil
from pathlib import Path

import pytest

from ember.cells import fadb
from ember.char import corners
from ember.layout import placement
from ember.sizing import SizingError, cache as sizing_cache, candidate, loop, plan, runs, \
    timing
from ember.sizing.plans import fadb as fadb_plan

CASES = Path(__file__).parent / "cases"
CDL = (CASES / "sizing_widths.cdl").read_text()
PLAN = fadb_plan.plan()
ORDER = tuple(tuple(entry) for entry in fadb.ORDER)


def case(name):
    return (CASES / name).read_text()


# the width check

def test_the_cdl_flattens_with_the_nets_that_magic_names():
    found = candidate.cdl_devices(CDL, "case", "sizing_widths.cdl")
    print(found)
    assert [entry[:5] for entry in found] == [
        ("MN1", "M", "A", "xi_n1", "nmos"), ("MN2", "xi_n1", "A", "VSS", "nmos"),
        ("MP1", "M", "A", "VDD", "pmos"), ("MN3", "Y", "M", "VSS", "nmos"),
        ("MP3", "Y", "M", "VDD", "pmos")]
    assert [round(entry[5], 3) for entry in found] == [0.31, 0.31, 0.41, 0.5, 0.7]


def test_an_extracted_netlist_with_the_candidates_widths_passes():
    count = candidate.check_widths(case("sizing_widths_good.spice"), CDL, "case", "good")
    assert count == 6


@pytest.mark.parametrize("name, said", [
    ("sizing_widths_wider.spice", r"nmos with gate m between vss and y is 0.500 um wide in the "
                                  r"candidate and 0.600 um"),
    ("sizing_widths_finger.spice", r"pmos with gate m between vdd and y is 0.700 um wide in the "
                                   r"candidate and 0.650 um"),
    ("sizing_widths_longer.spice", r"\[0.13\] um long in the candidate and \[0.15\] um"),
    ("sizing_widths_gate.spice", r"gate a between m and xi_n1 is in the candidate's CDL only; "
                                 r"nmos with gate y between m and xi_n1 is in the extracted"),
    ("sizing_widths_unit.spice", r"410000.000 um in the extracted"),
    ("sizing_widths_ports.spice", r"the ports Y A VDD VSS are not the candidate's A Y VDD VSS"),
])
def test_a_netlist_whose_devices_differ_from_the_candidate_stops(name, said):
    with pytest.raises(SizingError, match=said) as error:
        candidate.check_widths(case(name), CDL, "case", name)
    print(error.value)


@pytest.mark.parametrize("name, said", [
    ("sizing_widths_cut.spice", "no .ends"),
    ("sizing_widths_no_width.spice", "no w="),
])
def test_a_garbled_netlist_stops(name, said):
    with pytest.raises(SizingError, match=said) as error:
        candidate.check_widths(case(name), CDL, "case", name)
    print(error.value)


def test_a_netlist_of_another_cell_or_a_cdl_without_the_cell_stops():
    with pytest.raises(SizingError, match="the netlist is of case, not other"):
        candidate.check_widths(case("sizing_widths_good.spice"),
                               CDL.replace(".SUBCKT case", ".SUBCKT other"), "other", "good")
    with pytest.raises(SizingError, match="no subcircuit case"):
        candidate.check_widths(case("sizing_widths_good.spice"), "", "case", "good")
    with pytest.raises(SizingError, match="has no .ENDS"):
        candidate.cdl_devices(CDL.rsplit(".ENDS", 1)[0], "case", "cut")


def test_the_width_check_on_a_drawn_and_extracted_candidate(tmp_path):
    """signoff extract on a candidate one step wider at MD3 than the cell;
    the extracted netlist passes against the candidate's CDL, and fails
    against the cell's own CDL, one width step off."""
    runner = runs.Extracted(PLAN, tmp_path, sizing_cache.Cache(tmp_path / "cache"))
    sizes = {**PLAN.schematic_widths, "MD3": round(PLAN.schematic_widths["MD3"] + 0.1, 2)}
    layout = runner.layout(sizes, ORDER)
    assert layout.refused is None
    netlist = runner.extracted(layout)
    print(f"extracted {netlist}")
    parent = runner.layout(dict(PLAN.schematic_widths), ORDER)
    other = (parent.folder / f"{fadb.NAME}.cdl").read_text()
    width = PLAN.schematic_widths["MD3"]
    with pytest.raises(SizingError, match=rf"pmos with gate a between b and h is {width:.3f} um "
                                          rf"wide in the candidate and {width + 0.1:.3f} um") \
            as error:
        candidate.check_widths(netlist.read_text(), other, fadb.NAME, str(netlist))
    print(error.value)


# the cache of extracted candidates

def small_table(power=1e-6, delay=100e-12):
    step = timing.Step(1, (0, 0, 0), (1, 0, 0), 0.0, {"S": delay, "CO": None}, set(),
                       (0, 0, 0))
    return timing.Table(["A", "B", "CI"], ["S", "CO"], [step], power)


def test_a_stored_candidate_is_found_again_and_a_change_misses(tmp_path, monkeypatch):
    typical = corners.load(names=["tt"])[0]
    cache = sizing_cache.Cache(tmp_path / "cache")
    runner = runs.Extracted(PLAN, tmp_path, cache)
    bench = runner.bench("fadb_cell")
    sizes = dict(PLAN.schematic_widths)
    layout = runner.layout(sizes, ORDER)
    deck = runs.benches.deck(bench, typical, sizes, runs.COMMAND, extracted=True)
    stored = small_table()
    cache.store(deck, stored, runner._extra(layout))

    def no_tool(layout):
        raise AssertionError(f"a tool ran on {layout.folder}")

    monkeypatch.setattr(runner, "drc", no_tool)
    assert runner.simulate(runs.Job(bench, typical, sizes, ORDER, tmp_path / "hit")) == stored
    assert cache.hits == 1

    # one width step, another order, and new versions of Magic and of signoff
    wider = {**sizes, "MM1": round(sizes["MM1"] + 0.1, 2)}
    flipped = tuple(tuple(entry) for entry in placement.mirror(list(ORDER)))
    assert flipped != ORDER
    for changed in ({"sizes": wider}, {"order": flipped}):
        job = runs.Job(bench, typical, changed.get("sizes", sizes),
                       changed.get("order", ORDER), tmp_path / "miss")
        assert runner.layout(job.sizes, job.order).refused is None
        with pytest.raises(AssertionError, match="a tool ran"):
            runner.simulate(job)
    for tool in ("magic_version", "signoff_version"):
        with monkeypatch.context() as patched:
            patched.setattr(sizing_cache, tool, lambda: "0.0.0 stand-in")
            with pytest.raises(AssertionError, match="a tool ran"):
                runner.simulate(runs.Job(bench, typical, sizes, ORDER, tmp_path / "miss"))
    assert runner.simulate(runs.Job(bench, typical, sizes, ORDER, tmp_path / "hit")) == stored

    # a fresh runner, as the end check uses, never reads the cache
    fresh = runs.Extracted(PLAN, tmp_path / "end", cache, fresh=True)
    monkeypatch.setattr(fresh, "drc", no_tool)
    with pytest.raises(AssertionError, match="a tool ran"):
        fresh.simulate(runs.Job(bench, typical, sizes, ORDER, tmp_path / "fresh"))


def test_a_candidate_that_the_generator_cannot_draw_is_no_fit_and_not_simulated(tmp_path):
    """MM1 wider than the NMOS row, with no second slot for a finger."""
    runner = runs.Extracted(PLAN, tmp_path, sizing_cache.Cache(tmp_path / "cache"))
    typical = corners.load(names=["tt"])[0]
    wide = {**PLAN.schematic_widths, "MM1": 0.81}
    found = runner.simulate(runs.Job(runner.bench("fadb_cell"), typical, wide, ORDER,
                                     tmp_path / "wide"))
    print(found)
    assert isinstance(found, runs.Refused) and found.outcome == "no fit"
    assert "MM1 (w = 0.81 um; the nmos row holds 0.70 um" in found.said
    assert not (tmp_path / "wide").exists()
    assert runner.label(wide, ORDER) == "no fit"


# the tie rule and refused candidates

@pytest.mark.parametrize("names", [("MD3", "MD4"), ("MD4", "MD3")])
def test_a_tie_goes_to_the_device_name_that_sorts_first(names):
    trials = {name: small_table() for name in names}
    assert loop.least(trials) == "MD3"


@pytest.mark.parametrize("names", [("MD3", "MD4"), ("MD4", "MD3")])
def test_the_lower_product_wins_in_either_order(names):
    trials = {names[0]: small_table(power=2e-6), names[1]: small_table(power=1e-6)}
    assert loop.least(trials) == names[1]


def test_a_refused_candidate_takes_no_part():
    trials = {"MD3": runs.Refused("no fit", "needs 29 sites"), "MD4": small_table(power=3e-6),
              "MD5": runs.Refused("no draw", "M1.b")}
    assert loop.least(trials) == "MD4"
    assert loop.least({"MD3": runs.Refused("no fit", "x")}) is None
    assert loop.trial_text("MD3", trials["MD3"]) == "MD3:no fit"


# the end check

def test_the_end_check_passes_a_local_optimum_within_agreement():
    assert loop.verdict(1.0, 1.0099, {"MD1+": 1.0, "MD1-": 1.2,
                                      "MD2+": runs.Refused("no fit", "x")}) == []


def test_a_neighbour_that_lowers_the_product_fails_the_end_check():
    problems = loop.verdict(1.0, 1.0, {"MD1+": 1.2, "MD2-": 0.999})
    print(problems)
    assert problems == ["the neighbour MD2- lowers the figure to 0.999 from 1"]


def test_a_final_figure_just_past_the_agreement_fails_in_either_sense():
    for trajectory in (1.0102, 0.9898):
        problems = loop.verdict(1.0, trajectory, {})
        print(problems)
        assert len(problems) == 1 and "apart" in problems[0]
    assert loop.verdict(0.0, 1.0, {}) != []


class Stub:
    """A runner whose Tables come from a map of widths to power."""
    netlist = "stub"

    def __init__(self, powers):
        self.powers = powers
        self.jobs = []

    def bench(self, name):
        return PLAN.extracted[name]

    def label(self, sizes, order):
        return "stub"

    def simulate(self, job):
        self.jobs.append(job)
        changed = sorted(name for name in job.sizes if job.sizes[name] != FINAL[name])
        key = changed[0] + ("+" if job.sizes[changed[0]] > FINAL[changed[0]] else "-") \
            if changed else "final"
        if key not in self.powers:
            return runs.Refused("no fit", f"{key} does not fit")
        return small_table(power=self.powers[key])

    def run_all(self, jobs):
        return [self.simulate(job) for job in jobs]


FINAL = dict(PLAN.schematic_widths)


def run_end(powers, monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "walk", lambda bench, table: dataclasses.replace(
        bench, sequence=((0, 0, 0), (1, 0, 0))))
    part = PLAN.loops[0]
    last = loop.Iteration(0, FINAL, ORDER, "stub", small_table(power=1e-6), None, [], {}, "",
                          walk=((0, 0, 0), (1, 0, 0)))
    typical = corners.load(names=["tt"])[0]
    return loop.end_loop(PLAN, part, Stub(powers), typical, FINAL, ORDER, last, tmp_path)


def test_the_end_loop_runs_every_neighbour_and_fails_on_a_lower_one(monkeypatch, tmp_path):
    moves = [label for label, _ in loop.one_step(PLAN, PLAN.loops[0].sized, FINAL)]
    print(moves)
    assert len(moves) == 2 * len(PLAN.loops[0].sized) - sum(
        FINAL[name] <= PLAN.smallest for name in PLAN.loops[0].sized)
    higher = {label: 1.5e-6 for label in moves}
    found = run_end({"final": 1e-6, **higher}, monkeypatch, tmp_path)
    assert found.problems == [] and set(found.neighbours) == set(moves)
    lower = {**higher, moves[-1]: 0.9e-6}
    found = run_end({"final": 1e-6, **lower}, monkeypatch, tmp_path)
    print(found.problems)
    assert len(found.problems) == 1 and moves[-1] in found.problems[0]


def test_a_present_point_that_is_refused_stops_the_end_check(monkeypatch, tmp_path):
    with pytest.raises(SizingError, match="the present point is no fit"):
        run_end({}, monkeypatch, tmp_path)


# the widths file

def test_the_widths_file_names_its_generator_and_reads_back(tmp_path):
    text = plan.widths_text(PLAN, FINAL, runs.COMMAND, ["a note"])
    print(text)
    assert text.splitlines()[0] == "# Written by `python -m ember.sizing` (make size); do not edit."
    found = {}
    exec(compile(text, "widths", "exec"), found)
    assert {**found["CORE"], **found["STAGE"]} == FINAL


def test_the_committed_widths_file_is_the_generators():
    text = PLAN.widths_file.read_text()
    assert text.splitlines()[0].startswith("# Written by `python -m ember.sizing`")
    notes = [line[2:] for line in text.splitlines()[3:] if line.startswith("# ")]
    assert text == plan.widths_text(PLAN, FINAL, runs.COMMAND, notes)


def test_the_plan_refuses_a_loop_of_a_device_that_the_cell_lacks():
    broken = dataclasses.replace(PLAN, loops=[plan.Loop("module1", "fadb_module1", ("MX9",))])
    with pytest.raises(SizingError, match="MX9"):
        broken.check()


def test_candidates_never_share_a_folder(tmp_path):
    runner = runs.Extracted(PLAN, tmp_path, sizing_cache.Cache(tmp_path / "cache"))
    first = runner.layout(FINAL, ORDER)
    second = runner.layout({**FINAL, "MM1": 0.41}, ORDER)
    assert first.folder != second.folder
    assert runner.layout(dict(FINAL), ORDER) is first
    assert (first.folder / f"{fadb.NAME}.gds").is_file()
    shutil.rmtree(tmp_path / runs.LAYOUTS)



# the stage step

class GapStub(Stub):
    """A runner whose gap falls by 10 ps for each step that MS3 is narrower
    than FINAL, down to its smallest width."""

    def simulate(self, job):
        self.jobs.append(job)
        gap = 100 + 100 * (job.sizes["MS3"] - FINAL["MS3"])
        steps = [timing.Step(1, (0, 0, 0), (1, 1, 0), 0.0, {"S": (200 + gap) * 1e-12,
                                                              "CO": 200e-12}, set(), (0, 0, 0))]
        return timing.Table(["A", "B", "CI"], ["S", "CO"], steps, 1e-6)


def test_the_stage_step_judges_every_candidate_on_the_whole_sequence(tmp_path):
    runner = GapStub({})
    both = corners.load(names=["tt", "ss"])
    sizes, _, found = loop.stage_step(PLAN, PLAN.stage, runner, both, FINAL, ORDER, tmp_path,
                                      say=print)
    complete = len(loop.whole(PLAN.extracted["fadb_cell"]).walk)
    assert {len(job.bench.walk) for job in runner.jobs} == {complete}
    print([state.kept for _, state in found])
    narrowest = round(max(PLAN.smallest, FINAL["MS3"] - 0.1 * (len(found) - 1)), 2)
    assert sizes["MS3"] == pytest.approx(narrowest)
    assert [state.kept for _, state in found][:-1] == ["MS3-"] * (len(found) - 1)
    assert found[-1][1].kept == ""


def test_a_kept_order_is_written_and_reads_back(tmp_path, monkeypatch):
    from ember.sizing import __main__ as command

    path = tmp_path / "order.py"
    monkeypatch.setattr(placement, "order_path", lambda cell: path)
    mirrored = tuple(tuple(entry) for entry in placement.mirror(list(ORDER)))
    command.write_order(PLAN, FINAL, mirrored)
    text = path.read_text()
    print(text)
    assert text.splitlines()[0] == "# Written by `python -m ember.sizing` (make size); do not edit."
    found = {}
    exec(compile(text, "order", "exec"), found)
    assert tuple(tuple(entry) for entry in found["ORDER"]) == mirrored


def test_measure_refuses_a_bench_the_plan_lacks(tmp_path):
    from ember.sizing import __main__ as command

    with pytest.raises(SizingError, match="no bench fadb_module9"):
        command.measure_one(PLAN, "fadb_module9", "tt", tmp_path)
