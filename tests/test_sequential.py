"""Latch characterisation: search, tables, Liberty and Verilog"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ember.char import CharError, corners, grid, liberty, run, search, sequential, spice
from ember.views import verilog

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "char_latp_schematic.spice"
COMMITTED = Path(__file__).parent.parent / "verilog" / "ember_latp_1.v"
GROUP = {"state": "IQ", "inverted": "IQN", "enable": "GATE", "data_in": "D"}
VDD = 1.2


# bisection

def test_the_bisection_stops_after_twelve_steps():
    boundary = 0.0123
    found = search.boundary(lambda value: value >= boundary, 0.0, 0.1, -2.0, 2.0)
    bracket = [value for value, _ in found.trials[:2]]
    width = abs(bracket[0] - bracket[1])
    print(f"bracket {bracket}, {found.runs} runs, result {found.value:.6f}")
    assert found.runs == 2 + search.STEPS
    assert boundary <= found.value <= boundary + width / 2 ** search.STEPS


@pytest.mark.parametrize("steps, inside", [(12, True), (11, False)])
def test_a_boundary_just_inside_the_last_step_is_resolved(steps, inside):
    # the bracket [-0.1, 0.1] shrinks to 0.2 / 4096 ns in twelve steps; the
    # boundary sits 0.6 of one such step below a twelfth-step midpoint
    resolution = 0.2 / 2 ** search.STEPS
    boundary = -0.1 + 1000.4 * resolution
    found = search.boundary(lambda value: value >= boundary, 0.0, 0.1, -2.0, 2.0, steps)
    error = found.value - boundary
    print(f"{steps} steps: {error / resolution:.2f} resolutions above the boundary")
    assert error >= 0
    assert (error <= resolution) is inside


@pytest.mark.parametrize("boundary, inside", [(1.999, True), (2.001, False),
                                              (-1.999, True), (-2.001, False)])
def test_a_boundary_just_past_the_search_range_fails(boundary, inside):
    print(f"boundary {boundary} ns in a range of -2 to 2 ns")
    if inside:
        found = search.boundary(lambda value: value >= boundary, 0.0, 0.1, -2.0, 2.0)
        assert found.value - boundary < 0.001
    else:
        with pytest.raises(search.OutOfRange, match="search range"):
            search.boundary(lambda value: value >= boundary, 0.0, 0.1, -2.0, 2.0)


def test_the_search_starts_from_its_guess():
    found = search.boundary(lambda value: value >= 0.31, 0.3, 0.025, -2.0, 2.0)
    print(f"first trials {found.trials[:3]}")
    assert [value for value, _ in found.trials[:2]] == [pytest.approx(0.325),
                                                        pytest.approx(0.275)]
    assert found.runs == 2 + search.STEPS


class FakeSession:
    """Answers trial commands as a latch whose boundary is a fixed number of ns."""

    def __init__(self, constraint, boundary):
        self.constraint, self.boundary, self.count = constraint, boundary, 0

    def command(self, lines):
        self.count += 1
        times = {name: float(value) for name, value in
                 re.findall(r"^alterparam (t[gd]\d)=(\S+)n$", "\n".join(lines), re.M)}
        levels = {name: float(value) for name, value in
                  re.findall(r"^alterparam (v[gd]\d)=(\S+)$", "\n".join(lines), re.M)}
        gate = [(times[f"tg{n}"], levels[f"vg{n}"]) for n in range(sequential.GATE_POINTS)]
        data = [(times[f"td{n}"], levels[f"vd{n}"]) for n in range(sequential.DATA_POINTS)]
        gate_mid = next(a + (b - a) / 2 for (a, u), (b, v) in zip(gate, gate[1:])
                        if u > VDD / 2 >= v)
        data_mid = next(a + (b - a) / 2 for (a, u), (b, v) in zip(data, data[1:]) if u != v)
        value = gate_mid - data_mid if self.constraint.kind == "setup" else data_mid - gate_mid
        new = VDD if self.constraint.rising else 0.0
        old = VDD - new
        if self.constraint.kind == "hold":
            level = old if value >= self.boundary else new
        else:
            level = new if value >= self.boundary else old
        return f"judged {level} {level} {level} {level}\n"


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_table_is_searched_point_by_point(kind):
    constraint = sequential.Constraint(kind, True)
    latch = sequential.Latch("GATE", "D", "Q", "IQ", "IQN")
    corner = corners.Corner("tt", "tt", VDD, 25, "lib/x_tt.lib")
    session = FakeSession(constraint, 0.0421)
    table, runs = sequential.search_table(session, latch, constraint, corner, "latch")
    print(f"{kind}: {table}, {runs} runs")
    assert runs == session.count
    for row in table:
        for value in row:
            assert 0.0421 <= value <= 0.0421 + 0.001


def test_a_boundary_outside_the_range_names_cell_corner_and_point():
    constraint = sequential.Constraint("setup", False)
    latch = sequential.Latch("GATE", "D", "Q", "IQ", "IQN")
    corner = corners.Corner("ss", "ss", VDD, 125, "lib/x_ss.lib")
    with pytest.raises(CharError) as caught:
        sequential.search_table(FakeSession(constraint, 2.5), latch, constraint, corner,
                                "ember_latp_1, setup of D falling to GATE falling, corner ss")
    print(caught.value)
    message = str(caught.value)
    for part in ("ember_latp_1", "corner ss", "D slew 0.04 ns, GATE slew 0.04 ns",
                 "search range"):
        assert part in message


# waveforms of one trial

@pytest.mark.parametrize("kind, value", [("setup", 0.05), ("setup", -0.03), ("hold", 0.02),
                                         ("hold", -0.1)])
def test_the_data_edge_sits_the_trial_value_from_the_gate_edge(kind, value):
    constraint = sequential.Constraint(kind, True)
    gate, data, stop, tail = sequential.waveforms(constraint, value, 0.2, 0.04, VDD)
    gate_mid = (gate[1][0] + gate[2][0]) / 2
    data_mid = (data[1][0] + data[2][0]) / 2
    print(f"{kind} {value}: GATE at {gate_mid:.4f}, D at {data_mid:.4f}, stop {stop:.3f}")
    assert (gate_mid - data_mid if kind == "setup" else data_mid - gate_mid) == \
        pytest.approx(value)
    assert gate[1][1] == VDD and gate[2][1] == 0.0
    assert min(gate[1][0], data[1][0]) == pytest.approx(sequential.START)
    assert tail == pytest.approx(stop - sequential.TAIL)


@pytest.mark.parametrize("width", [0.05, 0.4])
def test_a_pulse_keeps_its_width_at_half_supply(width):
    constraint = sequential.Constraint("pulse", False)
    gate = sequential.waveforms(constraint, width, 0.2, 0.2, VDD)[0]
    times = [time for time, _ in gate]
    levels = [level for _, level in gate]
    samples = np.linspace(sequential.PULSE_START, times[-1], 200001)
    wave = np.interp(samples, times, levels)
    high = samples[wave >= VDD / 2]
    print(f"width {width} ns: high from {high[0]:.4f} to {high[-1]:.4f} ns")
    assert high[-1] - high[0] == pytest.approx(width, abs=1e-4)


@pytest.mark.parametrize("kind, rising, levels, passed", [
    ("setup", True, (1.15, 1.19, 0.0, 1.19), True),
    ("setup", True, (1.0, 1.19, 0.0, 1.19), False),
    ("setup", False, (0.0, 0.11, 0.0, 1.2), True),
    ("hold", True, (0.0, 0.0, 0.0, 0.11), True),
    ("hold", True, (0.0, 0.0, 0.0, 0.13), False),
    ("hold", False, (1.2, 1.2, 1.07, 1.2), False),
    ("pulse", False, (0.0, 0.2, 0.0, 1.2), False),
])
def test_the_pass_criterion_is_ten_percent_of_the_supply(kind, rising, levels, passed):
    constraint = sequential.Constraint(kind, rising)
    print(f"{constraint.label}: Q levels {levels}")
    assert sequential.judge(constraint, levels, VDD) is passed


@pytest.mark.parametrize("text", ["", "judged 1.2 1.2 0.0\n", "judged 1.2 x 0 1\n",
                                  "judged 1 1 1 1\njudged 1 1 1 1\n"])
def test_a_missing_or_garbled_judged_line_is_refused(text):
    with pytest.raises(CharError) as caught:
        sequential.read_judged(text)
    print(f"{text!r}: {caught.value}")


# latch description

def test_a_latch_needs_its_state_on_one_output():
    with pytest.raises(CharError, match="0 outputs have the function 'IQ'"):
        sequential.Latch.of("latch", GROUP, {"Q": "D"})
    with pytest.raises(CharError, match="lacks 'enable'"):
        sequential.Latch.of("latch", {"state": "IQ", "data_in": "D"}, {"Q": "IQ"})


def test_leakage_states_hold_q():
    states = sequential.leakage_states(sequential.Latch.of("latch", GROUP, {"Q": "IQ"}))
    whens = ["&".join(pin if level else f"!{pin}" for pin, level in state) for state in states]
    print(whens)
    assert whens == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q",
                     "D&GATE&Q"]


def test_a_garbled_kit_latch_group_is_refused(tmp_path):
    with pytest.raises(CharError, match="the latch's enable and data are both D"):
        run.target("ember_latp_1", ["D", "GATE"], {"Q": "IQ"}, 1.0, SCHEMATIC,
                   storage={**GROUP, "enable": "D"})
    with pytest.raises(CharError, match="inputs must be D and GATE"):
        run.target("ember_latp_1", ["D"], {"Q": "IQ"}, 1.0, SCHEMATIC, storage=GROUP)


def test_a_missing_gate_waveform_names_the_point(tmp_path):
    latch = sequential.Latch.of("ember_latp_1", GROUP, {"Q": "IQ"})
    points = grid.points()[:1]
    with pytest.raises(CharError) as caught:
        sequential.measure_gate(tmp_path, "ember_latp_1, arc GATE to Q, corner tt", latch,
                                points, VDD)
    print(caught.value)
    assert "ember_latp_1, arc GATE to Q, corner tt, slew 0.04 ns, load 1 fF" in str(caught.value)
    assert "no waveform" in str(caught.value)


def test_a_garbled_gate_waveform_is_refused(tmp_path):
    latch = sequential.Latch.of("ember_latp_1", GROUP, {"Q": "IQ"})
    point = grid.points()[0]
    stop = sequential.gate_times(point)["stop"]
    (tmp_path / spice.data_name(0)).write_text(
        "time v(gate) v(q) i(vsupply) i(vgate)\n"
        f"0 0 0 0 0\n{stop * 1e-9 / 2:.6e} 1.2 0 0 0\n{stop * 1e-9:.6e} 1.2 0 0\n")
    with pytest.raises(CharError, match="line 4: 4 values, expected 5"):
        sequential.measure_gate(tmp_path, "latch", latch, [point], VDD)


# worst of two stored values

def fake_results(corner, first, second):
    results = {}
    for constraint in sequential.CONSTRAINTS:
        value = 0.05
        if constraint.kind == "pulse":
            value = first if constraint.rising else second
            results[("tt", "latch", constraint)] = [[value, value + 0.1, value + 0.2]]
        else:
            results[("tt", "latch", constraint)] = [[value] * 3 for _ in range(3)]
    return results


@pytest.mark.parametrize("first, second", [(0.09, 0.07), (0.07, 0.09)])
def test_the_pulse_width_is_the_worse_stored_value(first, second):
    corner = corners.Corner("tt", "tt", VDD, 25, "lib/x_tt.lib")
    target = run.Target("latch", ["D", "GATE", "Q", "VDD", "VSS"], ["D", "GATE"], {"Q": "IQ"},
                        1.0, Path("none"), latch=sequential.Latch.of("latch", GROUP, {"Q": "IQ"}))
    found = run._constraints(corner, target, fake_results(corner, first, second))
    pulse = next(item for item in found if item.kind == "min_pulse_width")
    print(f"D rising {first}, D falling {second}: {pulse.tables}")
    assert pulse.tables["rise_constraint"][0] == pytest.approx([0.09, 0.19, 0.29])
    assert (pulse.pin, pulse.related) == ("GATE", "GATE")


# Liberty and Verilog of a latch

def latch_cell(setup=0.03, hold=-0.02, width=0.12):
    rows = [[0.2] * 5 for _ in range(5)]
    tables = {name: rows for name in liberty.TIMING_TABLES}
    power = {name: rows for name in liberty.POWER_TABLES}
    slews = sequential.CONSTRAINT_SLEWS
    square = lambda middle: [[middle - 0.01, middle, middle + 0.01] for _ in range(3)]
    constraints = [
        liberty.Constraint("D", "GATE", "setup_falling",
                           {"rise_constraint": square(setup), "fall_constraint": square(setup + 0.1)},
                           (slews, slews)),
        liberty.Constraint("D", "GATE", "hold_falling",
                           {"rise_constraint": square(hold), "fall_constraint": square(hold - 0.1)},
                           (slews, slews)),
        liberty.Constraint("GATE", "GATE", "min_pulse_width",
                           {"rise_constraint": [[width - 0.05, width, width + 0.1]]}, (slews,))]
    timings = [liberty.Timing("D", "Q", "positive_unate", "", tables, power),
               liberty.Timing("GATE", "Q", "non_unate", "", tables, power, kind="rising_edge")]
    return liberty.Cell("ember_latp_1", 27.0, {"D": (0.003, 0.003), "GATE": (0.002, 0.002)},
                        {"Q": "IQ"}, timings, [("!D&!GATE&!Q", 30.0)], latch=GROUP,
                        constraints=constraints)


def written(cell):
    corner = corners.Corner("tt", "tt", VDD, 25, "lib/ember_tt_1p20V_25C.lib")
    text = liberty.text(corner, [cell], "test library")
    return text, liberty.parse(text)


def test_liberty_holds_the_latch_group_and_its_constraints():
    text, parsed = written(latch_cell())
    cell = parsed.one("cell", "ember_latp_1")
    group = cell.one("latch")
    print(f"latch {group.arguments} {group.attributes}")
    assert group.arguments == ["IQ", "IQN"]
    assert group.attributes == {"enable": "GATE", "data_in": "D"}
    assert cell.one("pin", "GATE").attributes["clock"] == "true"
    assert "clock" not in cell.one("pin", "D").attributes

    kinds = {timing.attributes["timing_type"]: timing
             for timing in cell.one("pin", "D").find("timing")}
    assert set(kinds) == {"setup_falling", "hold_falling"}
    setup = kinds["setup_falling"].one("rise_constraint")
    assert setup.arguments == [liberty.CONSTRAINT_TEMPLATE]
    assert liberty.numbers(setup.attributes["index_1"], "setup")[0] == [0.04, 0.2, 0.8]
    assert liberty.numbers(setup.attributes["values"], "setup")[1] == \
        pytest.approx([0.02, 0.03, 0.04])

    pulse = cell.one("pin", "GATE").one("timing")
    assert pulse.attributes["timing_type"] == "min_pulse_width"
    table = pulse.one("rise_constraint")
    assert "index_2" not in table.attributes
    assert liberty.numbers(table.attributes["values"], "pulse") == \
        [pytest.approx([0.07, 0.12, 0.22])]

    gate = [timing for timing in cell.one("pin", "Q").find("timing")
            if timing.attributes["related_pin"] == "GATE"]
    assert gate[0].attributes["timing_type"] == "rising_edge"
    template = [group for group in parsed.find("lu_table_template")
                if group.arguments == [liberty.CONSTRAINT_TEMPLATE]][0]
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    assert template.attributes["variable_2"] == "related_pin_transition"


def test_verilog_of_a_latch_takes_the_middle_of_each_table():
    from ember.cells import latp

    _, parsed = written(latch_cell(setup=-0.006, hold=0.017, width=0.174))
    text = verilog.text(latp, parsed)
    print(text)
    assert "  always @(D or GATE)\n    if (GATE)\n      IQ = D;\n" in text
    assert "assign Q = IQ;" in text
    assert "(posedge GATE => (Q +: D)) = (0.200, 0.200);" in text
    assert "(D => Q) = (0.200, 0.200);" in text
    assert "$setuphold (negedge GATE, posedge D, -0.006, 0.017, notifier);" in text
    assert "$setuphold (negedge GATE, negedge D, 0.094, -0.083, notifier);" in text
    assert "$width (posedge GATE, 0.174, 0, notifier);" in text
    assert "  always @(notifier)\n    IQ = 1'bx;\n" in text


def test_verilog_of_a_latch_without_its_tables_is_refused():
    from ember.cells import latp
    from ember.netlist import NetlistError

    cell = latch_cell()
    cell.constraints = cell.constraints[:2]
    _, parsed = written(cell)
    with pytest.raises(NetlistError, match="min_pulse_width"):
        verilog.text(latp, parsed)


@pytest.mark.parametrize("source", ["written", "committed"])
def test_icarus_runs_the_latch_model(source, tmp_path):
    from ember.cells import latp

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the latch model cannot be run")
    if source == "committed":
        model = COMMITTED
        if not model.is_file():
            pytest.fail(f"{model} is missing; the characteriser (make lib) writes it")
    else:
        _, parsed = written(latch_cell())
        model = tmp_path / "ember_latp_1.v"
        model.write_text(verilog.text(latp, parsed))
    print(f"{source} model {model}")
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg D, GATE;
  wire Q;
  ember_latp_1 dut (.D(D), .GATE(GATE), .Q(Q));
  initial begin
    D = 0; GATE = 1; #5 $display("open D=0 Q=%b", Q);
    D = 1; #5 $display("open D=1 Q=%b", Q);
    GATE = 0; #5 D = 0; #5 $display("closed D=0 Q=%b", Q);
    GATE = 1; #0.1 $display("opening Q=%b", Q);
    #5 $display("open D=0 Q=%b", Q);
  end
endmodule
""")
    command = ["iverilog", "-g2012", "-gspecify", "-s", "bench", "-o", str(tmp_path / "bench.vvp"),
               str(bench), str(model)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    print(compiled.stderr)
    assert compiled.returncode == 0, compiled.stderr
    # Icarus parses timing checks but does not run them, and says so per line
    for line in compiled.stderr.splitlines():
        assert line.rstrip().endswith("warning: Timing checks are not supported."), line
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True,
                         text=True)
    print(ran.stdout)
    assert ran.stdout.splitlines() == ["open D=0 Q=0", "open D=1 Q=1", "closed D=0 Q=1",
                                       "opening Q=1", "open D=0 Q=0"]


# setup against a direct sweep

SWEEP = [round(-0.1 + 0.005 * step, 4) for step in range(71)]


def sweep_deck(rising, data_slew, gate_slew):
    """Its own deck: GATE falls at 1 ns, D moves at every setup of the sweep
    and Q is read 1 ns after GATE."""
    corner = corners.load(names=["tt"])[0]
    old, new = (0, 1.2) if rising else (1.2, 0)
    data_ramp, gate_ramp = data_slew / 0.6, gate_slew / 0.6
    lines = ["setup of ember_latp_1 by a direct sweep", *corners.model_lines(corner),
             f".include {SCHEMATIC.resolve()}",
             f".param tdata=0.9n",
             "vsupply vdd 0 1.2",
             f"vgate gate 0 pwl(0 1.2 {1 - gate_ramp / 2:.6g}n 1.2 {1 + gate_ramp / 2:.6g}n 0)",
             f"vdata d 0 pwl(0 {old} {{tdata-{data_ramp / 2:.6g}n}} {old} "
             f"{{tdata+{data_ramp / 2:.6g}n}} {new})",
             "xlatch d gate q vdd 0 ember_latp_1",
             "cload q 0 5f",
             ".control"]
    for setup in SWEEP:
        lines += [f"alterparam tdata={1 - setup:.6g}n", "reset", "tran 1p 2n",
                  "meas tran q find v(q) at=2n", f"echo \"setup {setup} q $&q\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("rising", [True, False], ids=["D rising", "D falling"])
def test_setup_agrees_with_a_direct_sweep(rising, tmp_path):
    corner = corners.load(names=["tt"])[0]
    data_slew, gate_slew = 0.2, 0.04

    # the characteriser's search at one point
    target = run.target("ember_latp_1", ["D", "GATE"], {"Q": "IQ"}, 1.0, SCHEMATIC,
                        storage=GROUP)
    constraint = sequential.Constraint("setup", rising)
    deck = sequential.constraint_deck(target, target.latch, corner, constraint)
    with spice.Session(tmp_path / "search", deck) as session:
        found = sequential.search_point(session, target.latch, constraint, corner, data_slew,
                                        gate_slew, 0.0, sequential.FIRST_SPAN)
    print(f"characteriser: {found.value * 1000:.2f} ps in {found.runs} runs")

    # the sweep: the smallest setup after which Q ends past half supply on the new side
    log = spice.run(tmp_path / "sweep", sweep_deck(rising, data_slew, gate_slew))
    levels = [(float(setup), float(level)) for setup, level in
              re.findall(r"^setup (\S+) q (\S+)$", log, re.M)]
    assert len(levels) == len(SWEEP), log[-2000:]
    captured = [setup for setup, level in levels if (level > 0.6) == rising]
    assert captured and captured[-1] == SWEEP[-1], levels
    first = min(setup for setup in captured
                if all(other in captured for other in SWEEP if other >= setup))
    print(f"sweep: captured from {first * 1000:.1f} ps in 5 ps steps")
    assert first - 0.005 - 0.001 <= found.value <= first + 0.001
