"""Slow Liberty as a bound at slow silicon and room temperature"""

import subprocess
from pathlib import Path

import pytest

from ember.char import CharError, bound, corners, liberty
from ember.char.grid import NOMINAL

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PENDING = ROOT / "signoff" / "pending"
KEY = "library:bound:ember_fadb_1"


def pending_row():
    rows = [line for line in PENDING.read_text().splitlines() if line.split()[:1] == [KEY]]
    assert len(rows) <= 1, f"{KEY} stands {len(rows)} times on the pending list"
    return rows[0] if rows else None


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def case_library():
    return liberty.read(CASES / "bound_slow.lib")


def measured(*timings):
    return liberty.Cell("case_xor2", 1.0, {}, {"S": "A^B"}, list(timings))


def timing(pin, when, rise_ps, fall_ps):
    return liberty.Timing(pin, "S", "non_unate", when,
                          {"cell_rise": [[rise_ps / 1e3]], "cell_fall": [[fall_ps / 1e3]]}, {})


# the condition

def test_the_condition_is_slow_silicon_at_the_slow_supply_and_typical_temperature():
    at, slow = bound.condition()
    every = {corner.name: corner for corner in corners.load()}
    print(f"{at.name}: {at.process}, {at.vdd} V, {at.temp} C, against {slow.liberty}")
    assert (at.process, at.vdd) == (every["ss"].process, every["ss"].vdd)
    assert at.temp == every["tt"].temp != every["ss"].temp
    assert slow.name == "ss"


def test_limits_without_a_slow_corner_are_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                      'lib = ["lib/tt.lib"]\n')
    with pytest.raises(CharError, match="0 slow and 1 typical") as error:
        bound.condition(limits)
    print(error.value)


# the limit

@pytest.mark.parametrize("delay, over", [(105.0, False), (105.1, True)])
def test_five_percent_over_the_liberty_is_the_limit(case_library, delay, over):
    rows = bound.compare(measured(timing("A", "!B", delay, 10.0), timing("B", "", 50.0, 50.0)),
                         case_library)
    row = next(row for row in rows if (row.pin, row.edge) == ("A", "rise"))
    print(f"{row.label}: {row.delay} ps against {row.liberty} ps, limit {row.limit:.2f} ps")
    assert row.liberty == pytest.approx(100.0)
    assert row.over is over


@pytest.mark.parametrize("delay, over", [(21.9, False), (22.1, True)])
def test_two_picoseconds_is_the_floor_of_a_short_delay(case_library, delay, over):
    rows = bound.compare(measured(timing("A", "!B", 50.0, delay), timing("B", "", 50.0, 50.0)),
                         case_library)
    row = next(row for row in rows if (row.pin, row.edge) == ("A", "fall"))
    print(f"{row.label}: {row.delay} ps against {row.liberty} ps, limit {row.limit:.2f} ps")
    assert row.limit == pytest.approx(22.0)
    assert row.over is over


def test_a_faster_arc_is_within_the_bound(case_library):
    rows = bound.compare(measured(timing("A", "!B", 10.0, 1.0), timing("B", "", 1.0, 1.0)),
                         case_library)
    assert not any(row.over for row in rows)


def test_each_side_state_is_judged_against_the_default_arc(case_library):
    rows = bound.compare(measured(timing("A", "!B", 90.0, 15.0), timing("A", "B", 120.0, 15.0),
                                  timing("A", "", 120.0, 15.0)), case_library)
    judged = [(row.when, row.edge, row.over) for row in rows]
    print(judged)
    assert judged == [("!B", "rise", False), ("B", "rise", True),
                      ("!B", "fall", False), ("B", "fall", False)]


def test_a_pin_with_one_arc_is_judged_by_it(case_library):
    rows = bound.compare(measured(timing("B", "", 103.0, 106.0)), case_library)
    assert [(row.pin, row.when, row.edge, row.over) for row in rows] == \
        [("B", "", "rise", False), ("B", "", "fall", True)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_row_is_the_largest_excess_in_either_order(order):
    rows = [bound.Row("A", "S", "!B", "rise", 180.0, 100.0),
            bound.Row("B", "S", "A", "fall", 30.0, 10.0)]
    found = bound.worst([rows[index] for index in order])
    print(f"worst {found.label}, {found.excess:+.0%}")
    assert found.pin == "B" and found.excess == pytest.approx(2.0)


def test_no_rows_have_no_worst():
    with pytest.raises(CharError):
        bound.worst([])


# missing and garbled inputs

def test_a_cell_that_the_liberty_lacks_is_refused(case_library):
    cell = liberty.Cell("case_other", 1.0, {}, {"S": "A"}, [timing("A", "", 1.0, 1.0)])
    with pytest.raises(CharError) as error:
        bound.compare(cell, case_library)
    print(error.value)


def test_an_arc_without_a_default_in_the_liberty_is_refused(case_library):
    odd = liberty.Timing("C", "S", "non_unate", "", {"cell_rise": [[0.1]], "cell_fall": [[0.1]]},
                         {})
    with pytest.raises(CharError, match="0 default arcs") as error:
        bound.compare(measured(odd), case_library)
    print(error.value)


def test_a_table_of_more_than_the_nominal_point_is_refused(case_library):
    wide = liberty.Timing("A", "S", "non_unate", "!B",
                          {"cell_rise": [[0.1, 0.2]], "cell_fall": [[0.1, 0.2]]}, {})
    with pytest.raises(CharError, match="nominal point alone"):
        bound.compare(measured(wide), case_library)


def test_a_garbled_liberty_is_refused(tmp_path):
    path = tmp_path / "slow.lib"
    path.write_text((CASES / "bound_slow.lib").read_text().replace("values (\"0.05", "values (0.05"))
    with pytest.raises(CharError) as error:
        bound.compare(measured(timing("A", "!B", 1.0, 1.0)), liberty.read(path))
    print(error.value)


def test_a_report_reads_back(tmp_path):
    rows = [bound.Row("A", "S", "!B&CI", "rise", 1793.2, 850.6),
            bound.Row("CI", "CO", "A&!B", "fall", 280.5, 276.6)]
    path = tmp_path / "report.csv"
    path.write_text(bound.text("case", rows, ["a case"]))
    print(path.read_text())
    found = bound.read(path)
    assert [(row.pin, row.when, row.over) for row in found] == \
        [("A", "!B&CI", True), ("CI", "A&!B", False)]


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("delay_ps", "delay"),
    lambda text: text.replace("1793.2", "many"),
    lambda text: text.replace(",rise,", ",up,"),
    lambda text: text.replace(",1\n", ",0\n"),
    lambda text: "\n".join(line for line in text.splitlines() if line.startswith(("#", "pin"))),
])
def test_a_missing_or_garbled_report_is_refused(tmp_path, change):
    rows = [bound.Row("A", "S", "!B&CI", "rise", 1793.2, 850.6)]
    path = tmp_path / "report.csv"
    path.write_text(change(bound.text("case", rows, ["a case"])))
    with pytest.raises(CharError) as error:
        bound.read(path)
    print(error.value)
    with pytest.raises(CharError):
        bound.read(tmp_path / "absent.csv")


def test_a_missing_liberty_is_refused(tmp_path):
    with pytest.raises(CharError, match="cannot read the Liberty file") as error:
        bound.measure(["ember_fadb_1"], tmp_path)
    print(error.value)


@pytest.mark.parametrize("name, said", [("ember_latp_1", "only logic cells"),
                                        ("nokit_fa_1", "no library cell")])
def test_a_cell_that_is_no_logic_cell_of_the_library_is_refused(tmp_path, name, said):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "ember_ss_1p08V_125C.lib").write_bytes(
        (ROOT / "build" / "lib" / "ember_ss_1p08V_125C.lib").read_bytes())
    with pytest.raises(CharError, match=said) as error:
        bound.measure([name], tmp_path)
    print(error.value)


def test_an_output_that_has_not_settled_in_the_window_fails(tmp_path, monkeypatch):
    # the slowest sum takes 1.8 ns at the condition
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "ember_ss_1p08V_125C.lib").write_bytes(
        (ROOT / "build" / "lib" / "ember_ss_1p08V_125C.lib").read_bytes())
    monkeypatch.setattr(bound, "SETTLE_NS", 1.0)
    with pytest.raises(CharError, match="the window is too short") as error:
        bound.measure(["ember_fadb_1"], tmp_path)
    print(error.value)
    assert not bound.report_path(tmp_path, "ember_fadb_1").exists()


# the library

@pytest.fixture(scope="module")
def fadb_rows():
    return bound.read(bound.report_path(ROOT / "build", "ember_fadb_1"))


def test_every_arc_of_ember_fadb_1_is_in_the_report(fadb_rows):
    # 4 side states of each input to S, 2 of each to CO, both edges
    assert len(fadb_rows) == 2 * (3 * 4 + 3 * 2)
    assert {row.when for row in fadb_rows if row.pin == "A" and row.output == "S"} == \
        {"!B&!CI", "!B&CI", "B&!CI", "B&CI"}


def test_the_report_delays_match_an_own_deck(fadb_rows, tmp_path):
    # A falls with B low and CI high, so S rises: the sum's slowest arc
    at, _ = bound.condition()
    slew, load = NOMINAL
    ramp = slew / 0.6
    deck = "\n".join([
        "* A to S rising of ember_fadb_1, B low and CI high",
        *corners.model_lines(at),
        f".include {ROOT / 'build' / 'extracted' / 'ember_fadb_1.spice'}",
        f"vdd vdd 0 {at.vdd}",
        f"va a 0 pwl(0 {at.vdd} 0.1n {at.vdd} {0.1 + ramp:.6g}n 0)",
        "vb b 0 0",
        f"vci ci 0 {at.vdd}",
        "xdut a b ci s co vdd 0 ember_fadb_1",
        f"cs s 0 {load * 1e3:g}f",
        f"cco co 0 {load * 1e3:g}f",
        f".meas tran delay trig v(a) val={at.vdd / 2} fall=1 targ v(s) val={at.vdd / 2} rise=last",
        ".tran 1p 8n",
        ".end", ""])
    (tmp_path / ".spiceinit").write_text(corners.spiceinit())
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, check=True)
    found = [line for line in done.stdout.splitlines() if line.strip().startswith("delay")]
    assert len(found) == 1, done.stdout[-2000:]
    own = float(found[0].split("=")[1].split()[0]) * 1e12
    row = next(row for row in fadb_rows
               if (row.pin, row.output, row.when, row.edge) == ("A", "S", "!B&CI", "rise"))
    print(f"own deck {own:.1f} ps, report {row.delay:.1f} ps")
    assert own == pytest.approx(row.delay, rel=0.03)


@pytest.mark.xfail(pending_row() is not None, strict=True,
                   reason=f"listed miss, pending row {KEY}")
def test_the_slow_liberty_bounds_ember_fadb_1_at_room_temperature(fadb_rows):
    over = [row for row in fadb_rows if row.over]
    for row in over:
        print(f"over: {row.label}, {row.delay:.1f} ps against {row.liberty:.1f} ps")
    print(bound.summary("ember_fadb_1", fadb_rows))
    assert not over


def test_the_pending_row_gives_the_worst_figure(fadb_rows):
    row = pending_row()
    top = bound.worst(fadb_rows)
    said = f"{top.delay:.1f} ps against {top.liberty:.1f} ps"
    print(f"worst {top.label}, {said}; pending: {row}")
    if any(entry.over for entry in fadb_rows):
        assert row is not None and said in row
    else:
        assert row is None, f"{KEY} stands on the pending list, but no arc is over"


# the datasheet's sentence

def test_the_datasheet_names_the_worst_arc_of_a_miss_and_says_when_none_misses():
    from ember.cells import fadb
    from ember.views import adder_sheet

    rows = [bound.Row("A", "S", "!B&CI", "rise", 1793.3, 850.6),
            bound.Row("CI", "CO", "A&!B", "fall", 280.5, 276.6)]
    missed = adder_sheet._bound_sentence(fadb, rows)
    held = adder_sheet._bound_sentence(fadb, rows[1:])
    print(missed)
    print(held)
    assert "does not bound ember_fadb_1 on slow silicon below 125 C" in missed
    assert "A to S rising with B low and CI high takes 1793.3 ps against 850.6 ps" in missed
    assert "1 of its 2 arcs" in missed
    assert "does not bound" not in held and "every arc of ember_fadb_1 lies within" in held
