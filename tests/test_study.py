"""Study of the DB core: labels, extraction check, picks and figures"""

from pathlib import Path

import klayout.db as db
import pytest

from ember import tech
from ember.cells import fadb, fadb_core as core
from ember.char import corners
from ember.sizing import timing
from ember.study import StudyError, benches, extract, figures, layout
from ember.netlist import parse
from ember.views import gds

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
# the core widths at which the study cases were written, those of the
# schematic sizing loop before the re-size on extracted netlists
CASE_WIDTHS = {
    "MD1": 0.31, "MD2": 0.31, "MD3": 0.41, "MD4": 0.31,
    "MD5": 0.31, "MD6": 0.31, "MD7": 0.41, "MD8": 0.41,
    "MB1": 0.31, "MB2": 0.51, "MB3": 0.31, "MB4": 0.31,
    "MM1": 0.31, "MM2": 0.31, "MM3": 0.31, "MM4": 0.31,
}
CASE_CORE = parse(core.NAME, core.PORTS, core.spice_lines(core.devices(), CASE_WIDTHS),
                  core.DIRECTIONS)
INVERTER = ROOT / benches.INVERTER_NETLIST
CELL = ROOT / benches.CELL_NETLIST


@pytest.fixture(scope="module")
def parent():
    """ember_fadb_1 drawn by its generator into a plain klayout.db layout."""
    source = db.Layout()
    source.dbu = 0.001
    gds.build(fadb, source)
    return source


@pytest.fixture(scope="module")
def extracted(parent, tmp_path_factory):
    """The study copy, extracted by the committed Magic script."""
    folder = tmp_path_factory.mktemp("study")
    path = folder / "ember_fadb_core.gds"
    copy = layout.study_layout(parent)
    copy.write(str(path))
    netlist = folder / "ember_fadb_core.spice"
    extract.extract(path, netlist)
    print(f"extracted the study copy into {netlist}")
    return netlist


@pytest.fixture(scope="module")
def typical():
    return corners.load(names=["tt"])[0]


def needs(*paths):
    for path in paths:
        if not Path(path).is_file():
            pytest.fail(f"{path} is missing; run make first")


# labels

def test_every_port_label_lies_on_its_own_net(parent):
    copy = layout.study_layout(parent)
    layout.check_labels(copy)
    metal = layout.core_metal()
    for net, (name, x, y) in layout.port_points().items():
        print(f"{net}: {name} at ({x:.3f}, {y:.3f})")
        inside = [box for box in metal[name][net]
                  if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        assert inside, f"{net} has no {name} at its label"
        drawn = db.Region(copy.cell(layout.CELL).begin_shapes_rec(
            copy.layer(*tech.OWN_MAP[name])))
        assert drawn.interacting(db.Region(db.Box(
            db.Point(round(x * 1000), round(y * 1000)),
            db.Point(round(x * 1000) + 1, round(y * 1000) + 1)))).count() > 0


def test_label_on_another_net_is_refused(parent):
    copy = layout.study_layout(parent)
    cell = copy.cell(layout.CELL)
    index = copy.layer(*tech.OWN_MAP["Metal2pin"])
    texts = [shape for shape in cell.shapes(index).each() if shape.text_string == "H"]
    _, x, y = layout.port_points()["HB"]
    texts[0].text_pos = db.Vector(round(x * 1000), round(y * 1000))
    print("moved the H label onto the HB track")
    with pytest.raises(StudyError, match="label H"):
        layout.check_labels(copy)


def test_core_ports_only_in_the_copy(parent):
    copy = layout.study_layout(parent)
    assert [cell.name for cell in copy.top_cells()] == [layout.CELL]


# extracted-netlist check

def read_case(name):
    return extract.read((CASES / name).read_text(), source=name)


def test_good_case_passes():
    found = read_case("study_core_good.spice")
    names = extract.check(found, CASE_CORE)
    print(f"internal nets {names}")
    assert len(found.netlist.devices) == 16


@pytest.mark.parametrize("name, device", [("study_core_missing.spice", "MD7"),
                                          ("study_core_width.spice", "MB2")])
def test_device_missing_or_wrong_width_is_refused(name, device):
    found = read_case(name)
    with pytest.raises(StudyError, match=rf"device {device} ") as error:
        extract.check(found, CASE_CORE)
    print(error.value)


@pytest.mark.parametrize("name, words", [("study_core_garbled.spice", "cannot read"),
                                         ("study_core_truncated.spice", "truncated")])
def test_garbled_or_truncated_netlist_fails(name, words):
    with pytest.raises(StudyError, match=words) as error:
        read_case(name)
    print(error.value)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(StudyError, match="no study layout"):
        extract.magic(tmp_path / "absent.gds", "ember_fadb_core", tmp_path / "out.spice")


def test_extraction_holds_every_device(extracted):
    found = extract.read(extracted.read_text(), source=str(extracted))
    print(f"{len(found.netlist.devices)} devices, {len(found.capacitors)} capacitors")
    extract.check(found)
    assert sum(value for *_, value in found.capacitors) > 1e-15


# picks

@pytest.mark.parametrize("levels", [(0.4, 0.6), (0.6, 0.4)])
def test_weakest_picks_in_both_orders(levels):
    entries = [(level, index) for index, level in enumerate(levels)]
    assert figures.weakest(entries, high=True)[0] == 0.4
    assert figures.weakest(entries, high=False)[0] == 0.6
    assert figures.weakest([(0.5, "first"), (0.5, "second")], high=True)[1] == "first"


def table(delays):
    steps = [timing.Step(number, (0,), (1,), 0.0, {"S": delay}, set())
             for number, delay in enumerate(delays, start=1)]
    return timing.Table(["A"], ["S"], steps, 0.0)


@pytest.mark.parametrize("delays", [(100e-12, None, 300e-12), (300e-12, None, 100e-12)])
def test_slowest_and_fastest_in_both_orders(delays):
    found = table(delays)
    assert figures.slowest(found, "S").delays["S"] == 300e-12
    assert figures.fastest(found, "S").delays["S"] == 100e-12
    tie = table((200e-12, 200e-12))
    assert figures.slowest(tie, "S").number == 1 and figures.fastest(tie, "S").number == 1


def test_jitter_takes_the_larger_spread():
    steps = [timing.Step(1, (0,), (1,), 0.0, {"S": 100e-12, "CO": 50e-12}, set()),
             timing.Step(2, (1,), (0,), 0.0, {"S": 150e-12, "CO": 250e-12}, set())]
    found = timing.Table(["A"], ["S", "CO"], steps, 0.0)
    spreads = {output: figures.slowest(found, output).delays[output]
               - figures.fastest(found, output).delays[output] for output in ("S", "CO")}
    assert spreads == pytest.approx({"S": 50e-12, "CO": 200e-12})


# figures against a second simulation with ideal inputs

def test_weak_low_of_h_matches_ideal_inputs(extracted, typical, tmp_path):
    needs(INVERTER)
    states = [(1, 0, 1), (0, 0, 1)]
    run = benches.simulate(benches.core_bench(states, extracted), typical, tmp_path / "bench")
    bench_level = run.level("v(h)", 1)
    wave = figures.ideal_run(typical, [extracted], "ember_fadb_core", states,
                             ["v(h)", "v(si)"], tmp_path / "ideal")
    ideal_level = figures.level_at(wave, "v(h)", 1)
    print(f"H after 101 to 001: {bench_level:.3f} V with drivers, {ideal_level:.3f} V ideal")
    assert 0.2 * typical.vdd < bench_level < 0.5 * typical.vdd
    assert bench_level == pytest.approx(ideal_level, abs=0.03 * typical.vdd)

    # module1: H falls through the pMOS pair in both runs
    delay = figures.probe_delays(run, "v(h)")[-1][0]
    ideal = figures.ideal_crossing(wave, "v(h)", 1, typical.vdd)
    print(f"H delay {delay * 1e12:.1f} ps with drivers, {ideal * 1e12:.1f} ps ideal")
    assert delay == pytest.approx(ideal, rel=0.3, abs=15e-12)


def test_chain_step_matches_the_same_step_alone(extracted, typical, tmp_path):
    needs(INVERTER)
    before, after = (0, 0, 1), (0, 1, 1)
    long = benches.simulate(benches.chain_bench(False, [(1, 0, 0), before, after], extracted),
                            typical, tmp_path / "long")
    alone = benches.simulate(benches.chain_bench(False, [before, after], extracted),
                             typical, tmp_path / "alone")
    delays = [run.table.steps[-1].delays for run in (long, alone)]
    print(f"S4 {delays[0]['S4'] * 1e12:.1f} ps after 100, {delays[1]['S4'] * 1e12:.1f} ps alone; "
          f"S1 {delays[0]['S1'] * 1e12:.1f} ps")
    assert delays[0]["S4"] == pytest.approx(delays[1]["S4"], rel=0.05)
    assert delays[0]["S4"] > 2 * delays[0]["S1"]


@pytest.mark.xfail(strict=True, reason="on the short-net layout of ember_fadb_1 (010 to 110, "
                   "tt), HB's last crossing comes after SI's behind the drivers but 8 ps "
                   "before it with ideal inputs, so the two runs cut the delay at different "
                   "nets (xor 138.0 / pass 98.9 ps against 202.7 / 8.0 ps); the cut jumps "
                   "where HB and SI cross together, so the ideal-input deck is no second "
                   "measure of these parts")
def test_jitter_parts_match_ideal_inputs(typical, tmp_path):
    needs(INVERTER, CELL)
    states = [(0, 0, 0), (0, 1, 0), (1, 1, 0)]
    run = benches.simulate(benches.cell_bench(states, CELL), typical, tmp_path / "bench")
    cut = figures.split(run, run.table.steps[-1], "S")
    assert sum(cut.parts.values()) == pytest.approx(cut.delay, abs=1e-15)
    probes = ["v(xdut.h)", "v(xdut.hb)", "v(xdut.si)", "v(s)"]
    wave = figures.ideal_run(typical, [INVERTER, CELL], "ember_fadb_1", states, probes,
                             tmp_path / "ideal", loads=[("s", 4e-15), ("co", 4e-15)])
    moments = {net: figures.ideal_crossing(wave, vector, 2, typical.vdd)
               for net, vector in zip(("H", "HB", "SI", "S"), probes)}
    print(f"ideal crossings {moments}")
    ideal = figures.cut(0.0, {net: moments[net] for net in ("H", "HB", "SI")}, "SI",
                        moments["S"])
    for part, value in cut.parts.items():
        print(f"{part}: {value * 1e12:.1f} ps with drivers, {ideal[part] * 1e12:.1f} ps ideal")
    assert cut.parts["pass"] == pytest.approx(ideal["pass"], rel=0.2, abs=10e-12)
    assert cut.parts["stage"] == pytest.approx(ideal["stage"], rel=0.2, abs=10e-12)
    assert cut.parts["xor"] == pytest.approx(ideal["xor"], rel=0.3, abs=15e-12)


def history_runs(typical, folder):
    needs(INVERTER, CELL)
    together, single = [(1, 1, 0), (0, 0, 0), (1, 0, 0)], [(0, 1, 0), (0, 0, 0), (1, 0, 0)]
    runs = [benches.simulate(benches.cell_bench(states, CELL), typical, folder / name)
            for name, states in (("together", together), ("single", single))]
    wave = figures.ideal_run(typical, [INVERTER, CELL], "ember_fadb_1", together,
                             ["v(xdut.h)", "v(s)"], folder / "ideal",
                             loads=[("s", 4e-15), ("co", 4e-15)])
    return runs, wave


def test_history_level_of_h_matches_ideal_inputs(typical, tmp_path):
    runs, wave = history_runs(typical, tmp_path)
    levels = [run.level("v(xdut.h)", 1) for run in runs]
    ideal = figures.level_at(wave, "v(xdut.h)", 1)
    print(f"H in 000: {levels[0]:.3f} V after 110 ({ideal:.3f} V ideal), "
          f"{levels[1]:.3f} V after 010")
    assert levels[0] < 0 < levels[1]
    assert levels[0] == pytest.approx(ideal, abs=0.05)


@pytest.mark.xfail(strict=True, reason="after A and B fall together, S of 000 to 100 follows "
                   "about 100 ps later behind the two-inverter driver than behind an ideal "
                   "ramp at tt, because the A driver lifts H from below 0 V through MD4 "
                   "(DR-15); the ideal-input deck is no second measure of this delay")
def test_history_delay_matches_ideal_inputs(typical, tmp_path):
    runs, wave = history_runs(typical, tmp_path)
    delays = [run.table.steps[-1].delays["S"] for run in runs]
    ideal_delay = figures.ideal_crossing(wave, "v(s)", 2, typical.vdd)
    print(f"S after 000 to 100: {delays[0] * 1e12:.1f} ps after 110 "
          f"({ideal_delay * 1e12:.1f} ps ideal), {delays[1] * 1e12:.1f} ps after 010")
    assert delays[0] == pytest.approx(ideal_delay, rel=0.2, abs=15e-12)
