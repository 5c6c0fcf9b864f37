"""Characteriser measurements, decks and Liberty"""

from pathlib import Path

import numpy as np
import pytest

from ember.char import CharError, corners, grid, liberty, logic, measure, run, spice
from ember.views import verilog

CASES = Path(__file__).parent / "cases"
VDD = 1.2
NAMES = {"input": "v(a)", "output": "v(y)", "supply": "i(vsupply)", "source": "i(vpin)"}


def case(name, folder):
    """A case file less its comment lines, copied into folder."""
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("* ")]
    path = folder / name
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    return path


def ramp(time, start, length, low, high):
    return np.interp(time, [start, start + length], [low, high])


def wave(output_start, output_length, output_rising, supply=None, end=4e-9):
    """An inverter-like waveform: A rises at 1 ns over 100 ps, Y moves as asked."""
    time = np.linspace(0, end, 4001)
    low, high = (0.0, VDD) if output_rising else (VDD, 0.0)
    return {"time": time, "v(a)": ramp(time, 1e-9, 1e-10, 0.0, VDD),
            "v(y)": ramp(time, output_start, output_length, low, high),
            "i(vsupply)": np.zeros_like(time) if supply is None else supply,
            "i(vpin)": np.zeros_like(time)}


# grid and set-up

def test_grid_holds_the_nominal_point():
    slew, load = grid.NOMINAL
    print(f"nominal point {slew} ns, {load} pF; slews {grid.SLEWS}, loads {grid.LOADS}")
    assert (slew, load) == (0.0966, 0.005)
    assert any((point.slew, point.load) == grid.NOMINAL for point in grid.points())
    assert len(grid.SLEWS) == len(grid.LOADS) == 5


def test_every_window_holds_its_ramp():
    for point in grid.points():
        first, second = point.windows
        assert first[1] == second[0]
        assert first[1] - first[0] > (point.ramp + grid.SETTLE_BASE) * 1e-9
        assert second[1] - second[0] > (point.ramp + grid.SETTLE_BASE) * 1e-9


def test_spiceinit_runs_one_thread():
    text = corners.spiceinit()
    print(text)
    assert "set num_threads=1" in text.splitlines()


def test_every_run_folder_gets_the_spiceinit(tmp_path):
    deck = ("one thread\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
            "echo \"threads = $num_threads\"\n.endc\n.end\n")
    log = spice.run(tmp_path / "run", deck)
    print(log)
    assert (tmp_path / "run" / ".spiceinit").read_text() == corners.spiceinit()
    assert "threads = 1" in log.splitlines()


def test_corners_come_from_the_locked_limits():
    names = [corner.name for corner in corners.load()]
    print(f"corners {names}")
    assert names == ["tt", "ss"]
    assert corners.load(names=["ss"])[0].library == "ember_ss_1p08V_125C"


def test_a_corner_that_the_limits_lack_is_refused():
    with pytest.raises(CharError, match="no corner ff"):
        corners.load(names=["ff"])


def test_garbled_limits_are_refused(tmp_path):
    path = tmp_path / "garbled.limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nvdd = \n")
    with pytest.raises(CharError, match="cannot read the corners"):
        corners.load(path)


def test_a_corner_without_its_supply_is_refused(tmp_path):
    path = tmp_path / "short.limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 25\nlib = [\"a.lib\"]\n")
    with pytest.raises(CharError, match="lacks 'vdd'"):
        corners.load(path)


# crossings

def test_crossing_is_interpolated_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.4, 1.2])
    found = measure.crossing(time, values, 0.6, True, 0.0, 2.0)
    print(f"0.6 crossed at {found}")
    assert found == pytest.approx(1.25)


def test_crossing_just_past_the_end_of_the_waveform_fails():
    time = np.linspace(0.0, 1.0, 101)
    values = np.linspace(0.0, 0.599, 101)
    print(f"the wave ends at {values[-1]} V, just short of 0.6 V")
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing(time, values, 0.6, True, 0.0, 1.0)


def test_crossing_just_past_the_end_of_the_window_fails():
    time = np.linspace(0.0, 2.0, 201)
    values = np.clip(time - 0.405, 0.0, 1.0)
    print("0.6 is crossed at 1.005, the window ends at 1.0")
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, values, 0.6, True, 0.0, 1.0)
    assert measure.crossing(time, values, 0.6, True, 0.0, 1.01) == pytest.approx(1.005)


def test_the_last_crossing_counts():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    found = measure.crossing(time, values, 0.5, True, 0.0, 4.0)
    print(f"rising crossings at 0.5 and 2.5, picked {found}")
    assert found == pytest.approx(2.5)


def test_a_crossing_in_the_other_direction_does_not_count():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([1.0, 0.0, 0.0])
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing(time, values, 0.5, True, 0.0, 2.0)


# edges

def test_slew_is_taken_between_20_and_80_percent():
    data = wave(1.05e-9, 1e-9, True)
    found = measure.edge(data, NAMES, (0.0, 4e-9), True, True, VDD, 0.0)
    print(f"a 1 ns full ramp gives a transition of {found.transition * 1e9:.4f} ns")
    assert (measure.SLEW_LOW, measure.SLEW_HIGH) == (0.2, 0.8)
    assert found.transition == pytest.approx(0.6e-9, rel=1e-3)


def test_delay_runs_from_the_input_to_the_output_at_half_supply():
    data = wave(1.1e-9, 0.2e-9, False)
    found = measure.edge(data, NAMES, (0.0, 4e-9), True, False, VDD, 0.0)
    print(f"input at half supply at 1.05 ns, output at 1.2 ns: delay {found.delay * 1e12:.2f} ps")
    assert found.delay == pytest.approx(0.15e-9, rel=1e-3)


def test_an_output_measured_on_the_wrong_edge_fails():
    data = wave(1.1e-9, 0.2e-9, False)
    with pytest.raises(measure.MeasureError):
        measure.edge(data, NAMES, (0.0, 4e-9), True, True, VDD, 0.0)


def test_an_output_that_has_not_settled_fails():
    data = wave(3.0e-9, 1.5e-9, False)
    print(f"output at {data['v(y)'][-1]:.3f} V when the window closes")
    with pytest.raises(measure.MeasureError, match="window is too short"):
        measure.edge(data, NAMES, (0.0, 4e-9), True, False, VDD, 0.0)


@pytest.mark.parametrize("left, settled", [(0.019, True), (0.021, False)])
def test_the_settling_limit_is_two_percent(left, settled):
    data = wave(1.1e-9, 0.2e-9, False)
    data["v(y)"] = data["v(y)"] + left * VDD
    print(f"output ends {left:.1%} of the supply from its rail")
    if settled:
        measure.edge(data, NAMES, (0.0, 4e-9), True, False, VDD, 0.0)
    else:
        with pytest.raises(measure.MeasureError, match="window is too short"):
            measure.edge(data, NAMES, (0.0, 4e-9), True, False, VDD, 0.0)


def test_energy_is_the_supply_less_static_power_and_the_load():
    # 100 uA for 1 ns over 1 uA of static current, with 10 fF charged
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time <= 2e-9), 100e-6, 0.0) + 1e-6
    data = wave(1.05e-9, 0.2e-9, True, supply=-current)
    found = measure.edge(data, NAMES, (0.5e-9, 4e-9), True, True, VDD, 10e-15)
    hand = VDD * 100e-6 * 1e-9 - 10e-15 * VDD ** 2
    print(f"energy {found.energy * 1e15:.2f} fJ, by hand {hand * 1e15:.2f} fJ")
    assert found.energy == pytest.approx(hand, rel=2e-3)
    falling = measure.edge(wave(1.05e-9, 0.2e-9, False, supply=-current), NAMES,
                           (0.5e-9, 4e-9), True, False, VDD, 10e-15)
    print(f"with the output falling the load is not taken off: {falling.energy * 1e15:.2f} fJ")
    assert falling.energy == pytest.approx(VDD * 100e-6 * 1e-9, rel=2e-3)


# worst of several

@pytest.mark.parametrize("order", ["first slower", "second slower"])
def test_the_slowest_table_is_picked_in_either_order(order):
    slow = [[3.0, 1.0], [5.0, 7.0]]
    fast = [[2.0, 4.0], [1.0, 6.0]]
    tables = [slow, fast] if order == "first slower" else [fast, slow]
    picked = measure.pick_slowest(tables)
    print(f"{order}: {picked}")
    assert picked == [[3.0, 4.0], [5.0, 7.0]]


def test_no_table_or_unequal_tables_are_refused():
    with pytest.raises(CharError):
        measure.pick_slowest([])
    with pytest.raises(CharError):
        measure.pick_slowest([[[1.0]], [[1.0, 2.0]]])


def fake_edges(delay, points):
    edge = measure.Edge(delay * 1e-9, 0.05e-9, 1e-15, 3e-15 * VDD)
    back = measure.Edge(delay * 1e-9, 0.05e-9, 1e-15, -3e-15 * VDD)
    return [(point, edge, back) for point in points]


@pytest.mark.parametrize("slower", [False, True], ids=["B low slower", "B high slower"])
def test_the_default_arc_is_the_slowest_side_state(slower):
    points = grid.points()
    corner = corners.Corner("tt", "tt", VDD, 25, "lib/x_tt.lib")
    target = run.Target("xor", ["A", "B", "Y", "VDD", "VSS"], ["A", "B"], {"Y": "A^B"}, 1.0,
                        Path("none"))
    arcs = logic.arcs(target.inputs, target.functions)
    results = {}
    for arc in arcs:
        late = arc.side[0][1] == slower
        results[("tt", "xor", arc)] = fake_edges(0.2 if late else 0.1, points)
    results[("tt", "xor", None)] = [1e-11] * 4
    cell = run._cell(corner, target, results, 5, 5)
    default = [timing for timing in cell.timings if timing.pin == "A" and not timing.when]
    print(f"default arc of A: {default[0].sense}, rise {default[0].tables['cell_rise'][0]}")
    assert len(default) == 1
    assert default[0].sense == "non_unate"
    assert default[0].tables["cell_rise"][0][0] == pytest.approx(0.2)
    assert {timing.when for timing in cell.timings if timing.pin == "A"} == {"", "!B", "B"}


# garbled and missing ngspice output

WAVES = ["char_wave_truncated.txt", "char_wave_columns.txt", "char_wave_text.txt",
         "char_wave_nan.txt", "char_wave_time.txt", "char_wave_empty.txt"]


@pytest.mark.parametrize("name", WAVES)
def test_a_garbled_waveform_is_refused(name, tmp_path):
    path = case(name, tmp_path)
    with pytest.raises(measure.MeasureError) as caught:
        measure.read_wrdata(path, list(NAMES.values()))
    print(f"{name}: {caught.value}")


def test_a_missing_waveform_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.read_wrdata(tmp_path / "point_00.txt", list(NAMES.values()))


@pytest.mark.parametrize("name", ["char_log_error.out", "char_log_timestep.out",
                                  "char_log_stopped.out"])
def test_a_failed_or_cut_log_is_refused(name):
    text = (CASES / name).read_text()
    with pytest.raises(CharError) as caught:
        spice.check_log(text, ["point 0 done", "point 1 done"])
    print(f"{name}: {caught.value}")


def test_a_whole_leakage_log_is_read():
    states = logic.states(["A"])
    values = run.parse_leakage((CASES / "char_leakage_good.out").read_text(), states, "inv")
    print(f"leakage {values}")
    assert values == [pytest.approx(4.0945e-11), pytest.approx(5.71007e-11)]


@pytest.mark.parametrize("name", ["char_leakage_missing.out", "char_leakage_garbled.out"])
def test_a_missing_or_garbled_leakage_is_refused(name):
    with pytest.raises(CharError) as caught:
        run.parse_leakage((CASES / name).read_text(), logic.states(["A"]), "inv")
    print(f"{name}: {caught.value}")


def test_a_missing_point_is_named(tmp_path):
    corner = corners.Corner("tt", "tt", VDD, 25, "lib/x_tt.lib")
    target = run.Target("ember_inv_1", ["A", "Y", "VDD", "VSS"], ["A"], {"Y": "!A"}, 1.0,
                        Path("none"))
    arc = logic.arcs(["A"], {"Y": "!A"})[0]
    job = run.Job(corner, target, arc, tmp_path)
    with pytest.raises(CharError) as caught:
        run.measure_points(job, grid.points()[:1])
    print(caught.value)
    assert "ember_inv_1, arc A to Y, no side input, corner tt, slew 0.04 ns, load 1 fF" \
        in str(caught.value)


def broken_job(tmp_path, arc):
    netlist = CASES / "char_broken_cell.spice"
    target = run.target("char_broken_cell", ["A"], {"Y": "!A"}, 1.0, netlist)
    return run.Job(corners.load(names=["tt"])[0], target, arc, tmp_path / "run")


def test_a_failed_run_names_cell_arc_corner_and_point(tmp_path):
    job = broken_job(tmp_path, logic.arcs(["A"], {"Y": "!A"})[0])
    with pytest.raises(CharError) as caught:
        run._arc(job, grid.points())
    print(caught.value)
    message = str(caught.value)
    for part in ("char_broken_cell", "arc A to Y", "corner tt", "slew 0.04 ns, load 1 fF"):
        assert part in message


def test_a_failed_leakage_run_names_cell_and_corner(tmp_path):
    job = broken_job(tmp_path, None)
    with pytest.raises(CharError) as caught:
        run._leakage(job, logic.states(["A"]))
    print(caught.value)
    assert "char_broken_cell, leakage, corner tt" in str(caught.value)


def test_characterisation_stops_on_a_failed_run(tmp_path):
    netlist = CASES / "char_broken_cell.spice"
    target = run.target("char_broken_cell", ["A"], {"Y": "!A"}, 1.0, netlist)
    with pytest.raises(CharError, match="char_broken_cell"):
        run.characterise([target], corners.load(names=["tt"]), tmp_path)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(CharError, match="run signoff extract first"):
        run.target("ember_inv_1", ["A"], {"Y": "!A"}, 1.0, tmp_path / "ember_inv_1.spice")


# functions

@pytest.mark.parametrize("function, values, expected", [
    ("!A", {"A": True}, False),
    ("A+B*C", {"A": False, "B": True, "C": False}, False),
    ("A*B^C", {"A": True, "B": True, "C": True}, False),
    ("(A*B)+(!A*C)", {"A": False, "B": False, "C": True}, True),
])
def test_functions_keep_liberty_precedence(function, values, expected):
    names = sorted(values)
    print(f"{function} at {values}")
    assert logic.Function(function, names)(values) is expected


@pytest.mark.parametrize("function", ["A+", "(A*B", "A$B", "A*D"])
def test_a_bad_function_is_refused(function):
    with pytest.raises(CharError):
        logic.Function(function, ["A", "B"])


def test_the_inverter_has_one_negative_arc():
    found = logic.arcs(["A"], {"Y": "!A"})
    print(found)
    assert [(arc.pin, arc.output, arc.sense, arc.when) for arc in found] == \
        [("A", "Y", "negative_unate", "")]


# Liberty and the Verilog path delays

def small_cell(rise, fall):
    rows = [[rise] * 5 for _ in range(5)]
    falls = [[fall] * 5 for _ in range(5)]
    tables = {"cell_rise": rows, "rise_transition": rows, "cell_fall": falls,
              "fall_transition": falls}
    power = {"rise_power": rows, "fall_power": falls}
    return liberty.Cell("ember_inv_1", 4.8384, {"A": (0.003, 0.003)}, {"Y": "!A"},
                        [liberty.Timing("A", "Y", "negative_unate", "", tables, power)],
                        [("!A", 40.0), ("A", 57.0)])


@pytest.mark.parametrize("rise, fall", [(0.06, 0.05), (0.05, 0.06)])
def test_verilog_delays_are_the_nominal_rise_and_fall(rise, fall):
    from ember.cells import inv

    corner = corners.Corner("tt", "tt", VDD, 25, "lib/ember_tt_1p20V_25C.lib")
    cell = small_cell(rise, fall)
    row, column = grid.SLEWS.index(grid.NOMINAL[0]), grid.LOADS.index(grid.NOMINAL[1])
    cell.timings[0].tables["cell_rise"][row][column] = rise
    cell.timings[0].tables["cell_fall"][row][column] = fall
    parsed = liberty.parse(liberty.text(corner, [cell], "test library"))
    text = verilog.text(inv, parsed)
    print(text)
    assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in text


def test_liberty_holds_the_kit_conventions():
    corner = corners.Corner("tt", "tt", VDD, 25, "lib/ember_tt_1p20V_25C.lib")
    parsed = liberty.parse(liberty.text(corner, [small_cell(0.06, 0.05)], "test library"))
    attributes = parsed.attributes
    print({key: value for key, value in attributes.items() if "threshold" in key})
    for edge in ("rise", "fall"):
        assert attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert attributes[f"slew_upper_threshold_pct_{edge}"] == "80"
        assert attributes[f"input_threshold_pct_{edge}"] == "50"
        assert attributes[f"output_threshold_pct_{edge}"] == "50"
    assert attributes["time_unit"] == "1ns"
    assert attributes["capacitive_load_unit"] == ["1", "pf"]
    assert attributes["leakage_power_unit"] == "1pW"
    assert parsed.arguments == ["ember_tt_1p20V_25C"]


def test_a_point_off_the_grid_is_refused():
    corner = corners.Corner("tt", "tt", VDD, 25, "lib/ember_tt_1p20V_25C.lib")
    parsed = liberty.parse(liberty.text(corner, [small_cell(0.06, 0.05)], "test library"))
    with pytest.raises(CharError, match="not on the grid"):
        liberty.nominal(parsed, "ember_inv_1", "A", "Y", "cell_rise", 0.1, 0.005)


def test_a_garbled_liberty_is_refused():
    with pytest.raises(CharError, match="not closed"):
        liberty.read(CASES / "char_liberty_open.lib")
