"""Adder comparison: worst cases, tables and the datasheet plans"""

import json
from pathlib import Path

import pytest

from ember.benches import BenchError, figures, history
from ember.cells import famir
from ember.char import CharError
from ember.views import adder_sheet, adders
from test_gap_bound import gap_table as table

ROOT = Path(__file__).parent.parent
RESULTS = ROOT / "build" / "benches" / "figures.json"
UP, DOWN = ((0, 0, 0), (0, 0, 1)), ((0, 0, 1), (0, 0, 0))
BENCHES = ("fa64_fadb", "fa64_famir", "fa64_famir_plain", "fa64_kit")


# worst cases

@pytest.mark.parametrize("late_first", [True, False])
def test_the_worst_cases_name_the_slowest_occurrence_in_either_order(late_first):
    late = (UP, (0, 1, 0), 320, 150)
    early = (DOWN, (1, 1, 0), 140, 90)
    rows = [late, early] if late_first else [early, late]
    found = figures.worst_cases(table(rows))
    print(found)
    assert found["sum_max"]["ps"] == pytest.approx(320.0)
    assert (found["sum_max"]["before"], found["sum_max"]["after"]) == ("000", "001")
    assert found["sum_max"]["history"] == "010"
    assert found["co_max"]["ps"] == pytest.approx(150.0)
    assert found["jitter"]["output"] == "S"
    assert found["jitter"]["ps"] == pytest.approx(180.0)
    assert found["jitter"]["slowest"]["history"] == "010"
    assert found["jitter"]["fastest"]["history"] == "110"
    assert found["gap"]["ps"] == pytest.approx(170.0)
    assert found["gap"]["late"]["output"] == "S" and found["gap"]["early"]["output"] == "CO"


@pytest.mark.parametrize("sum_spread, carry_spread, output", [
    (100.0, 100.1, "CO"), (100.1, 100.0, "S"), (100.0, 100.0, "S")])
def test_the_jitter_names_the_output_with_the_larger_spread(sum_spread, carry_spread, output):
    # a spread 0.1 ps larger wins, and a tie goes to S
    rows = [(UP, (0, 1, 0), 200 + sum_spread, 200 + carry_spread),
            (UP, (1, 1, 0), 200, 200)]
    found = figures.worst_cases(table(rows))
    print(f"S {sum_spread}, CO {carry_spread}: {found['jitter']['output']}")
    assert found["jitter"]["output"] == output
    assert found["jitter"]["ps"] == pytest.approx(max(sum_spread, carry_spread))


def test_a_tie_in_the_largest_delay_keeps_the_earlier_step():
    rows = [(UP, (0, 1, 0), 300, 100), (DOWN, (1, 1, 0), 300, 100),
            (UP, (1, 0, 1), 300.1, 100)]
    found = figures.worst_cases(table(rows[:2]))
    assert found["sum_max"]["step"] == 1
    # a delay just past the tie wins
    assert figures.worst_cases(table(rows))["sum_max"]["step"] == 3


def test_worst_cases_of_an_output_that_never_counts_fail():
    with pytest.raises(BenchError, match="S and CO never both count"):
        figures.worst_cases(table([(UP, (0, 1, 0), 300, None), (DOWN, (1, 1, 0), 200, None)]))
    broken = table([(UP, (0, 1, 0), 300, 100)])
    del broken.steps[0].delays["CO"]
    with pytest.raises(BenchError, match="no output CO") as error:
        figures.worst_cases(broken)
    print(error.value)


# the comparison tables

def occurrence(step, before, after, history, output, ps):
    return {"step": step, "before": before, "after": after, "history": history,
            "output": output, "ps": ps}


def bench_result(scale):
    return {"figures": {"sum_max_ps": 400.0 * scale, "co_max_ps": 300.0 * scale,
                        "gap_ps": 120.0 * scale, "gap_seen_ps": 110.0 * scale,
                        "jitter_ps": 200.0 * scale, "history_ps": 50.0 * scale,
                        "power_uw": 10.0},
            "worst": {"sum_max": occurrence(12, "110", "010", "000", "S", 400.0 * scale),
                      "co_max": occurrence(40, "011", "000", "111", "CO", 300.0 * scale),
                      "gap": {"before": "110", "after": "010", "ps": 120.0 * scale,
                              "late": occurrence(12, "110", "010", "000", "S", 400.0),
                              "early": occurrence(90, "110", "010", "101", "CO", 280.0)},
                      "jitter": {"output": "S", "ps": 200.0 * scale,
                                 "slowest": occurrence(12, "110", "010", "000", "S", 400.0),
                                 "fastest": occurrence(7, "000", "001", "111", "S", 200.0)}},
            "run": {"commit": "abc1234-dirty", "command": "make benches"}}


def sample_results():
    return {bench: {corner: bench_result(1.0 + number * 0.1 + (corner == "ss"))
                    for corner in adders.CORNERS}
            for number, bench in enumerate(BENCHES)}


def netlist(path, name, devices):
    cards = [f"X{index} d g s b sg13_lv_{'n' if index % 2 else 'p'}mos w=0.31u l=0.13u"
             for index in range(devices)]
    path.write_text("\n".join([f"* {name}", f".subckt {name} A B", *cards, "C0 A B 1f",
                               ".ends"]) + "\n")
    return path


def sample_adders(folder):
    own = [adders.Adder(name, bench, [(netlist(folder / f"{name}.spice", name, count), name, 1)],
                        10.0, 20)
           for name, bench, count in (("fadb", "fa64_fadb", 24), ("famir", "fa64_famir", 32),
                                      ("plain", "fa64_famir_plain", 28))]
    kit = adders.Adder("kit", "fa64_kit", [(netlist(folder / "inv.spice", "inv", 2), "inv", 1),
                                           (netlist(folder / "xnor.spice", "xnor", 10), "xnor",
                                            2)], 50.8, 28)
    return own + [kit]


def test_the_tables_hold_every_adder_and_figure(tmp_path):
    text = adders.text(sample_results(), sample_adders(tmp_path))
    print(text)
    assert text.splitlines()[0].startswith(".. Written by `make adders`")
    assert text.count(".. list-table::") == 2
    # 24 + 32 + 28 transistors, and the kit's 2 + 2 x 10
    for count in ("24", "32", "28", "22"):
        assert f"     - {count}\n" in text
    # 10 uW times the later output's 400 ps is 4 fJ
    assert "     - 4.00\n" in text
    assert "110 to 010, S 400.0 ps after 000 (step 12) against CO 280.0 ps after 101 " \
           "(step 90)" in text
    assert "``make benches`` of commit abc1234 with uncommitted changes" in text


def test_the_power_delay_product_takes_the_later_output():
    for sum_delay, carry_delay in ((400.0, 300.0), (300.0, 400.0)):
        run = {"figures": {"power_uw": 12.5, "sum_max_ps": sum_delay, "co_max_ps": carry_delay}}
        assert adders.product(run, "x") == pytest.approx(5.0)


@pytest.mark.parametrize("damage, message", [
    (lambda found: found.pop("fa64_famir"), "lack fa64_famir at tt"),
    (lambda found: found["fa64_kit"]["ss"].pop("worst"), "fa64_kit at ss name no worst cases"),
    (lambda found: found["fa64_fadb"]["tt"]["worst"]["gap"].pop("late"),
     "cannot read the occurrence None"),
    (lambda found: found["fa64_fadb"]["tt"]["figures"].update(jitter_ps="many"),
     "jitter_ps is 'many', not a number"),
    (lambda found: found["fa64_famir_plain"]["tt"].pop("run"), "do not name their run"),
])
def test_missing_or_garbled_results_fail(tmp_path, damage, message):
    found = sample_results()
    damage(found)
    with pytest.raises(adders.AdderError, match=message) as error:
        adders.text(found, sample_adders(tmp_path))
    print(error.value)


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(adders.AdderError, match="no extracted netlist"):
        adders.transistors(tmp_path / "none.spice", "none")
    path = netlist(tmp_path / "cell.spice", "cell", 4)
    assert adders.transistors(path, "cell") == 4
    with pytest.raises(adders.AdderError, match="no subcircuit other"):
        adders.transistors(path, "other")
    path.write_text(path.read_text().replace("sg13_lv_nmos", "sg13_lv_nmos_typo", 1))
    with pytest.raises(adders.AdderError, match="names no single model") as error:
        adders.transistors(path, "cell")
    print(error.value)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty A\nC0 A 0 1f\n.ends\n")
    with pytest.raises(adders.AdderError, match="holds no transistor"):
        adders.transistors(empty, "empty")


def test_a_continued_device_card_counts_once(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A\nX0 d g s b\n+ sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert adders.transistors(path, "cell") == 1


def test_kit_sites_come_from_the_lef_sizes(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO inv\n  SIZE 1.44 BY 3.78 ;\nEND inv\nMACRO xnor\n  SIZE 3.84 BY 3.78 ;\n"
                   "END xnor\n")
    assert adders.kit_sites(["inv", "xnor", "xnor"], lef) == 3 + 8 + 8
    with pytest.raises(adders.AdderError, match="no macro nand"):
        adders.kit_sites(["nand"], lef)
    lef.write_text("MACRO inv\n  SIZE 1.40 BY 3.78 ;\nEND inv\n")
    with pytest.raises(adders.AdderError, match="not a whole number of sites"):
        adders.kit_sites(["inv"], lef)
    lef.write_text("MACRO inv\n  SIZE wide BY 3.78 ;\nEND inv\n")
    with pytest.raises(adders.AdderError, match="cannot read the size of inv"):
        adders.kit_sites(["inv"], lef)


def test_the_kit_adder_parts_follow_the_deck():
    parts = adders.kit_parts()
    print(parts)
    assert parts == {"sg13g2_xnor2_1": 2, "sg13g2_inv_1": 1, "sg13g2_nand2_1": 1,
                     "sg13g2_o21ai_1": 1}


def without_runs(text):
    """The tables less the row that names each column's run."""
    lines, skip = [], 0
    for line in text.splitlines():
        if line == f"   * - {adders.RUN_ROW}":
            skip = len(BENCHES)
            continue
        if skip:
            skip -= 1
            continue
        lines.append(line)
    return lines


def test_the_committed_tables_hold_the_figures_of_this_build():
    assert RESULTS.is_file(), f"no {RESULTS}; run make benches first"
    built = adders.text(json.loads(RESULTS.read_text()))
    committed = (ROOT / adders.OUT).read_text()
    assert without_runs(committed) == without_runs(built), \
        f"{adders.OUT} is stale; run {adders.COMMAND}"
    assert without_runs(committed) != without_runs(committed.replace("Jitter (ps)", "Jit"))


# datasheet plans

def test_every_adder_of_the_library_has_a_page_plan():
    assert set(adder_sheet.PAGES) == {"ember_fadb_1", famir.NAME}
    plan = adder_sheet.PAGES[famir.NAME]
    assert plan.walk is None and plan.cross is None and not plan.swing and plan.benches == ()


def sample_report(tmp_path, bench, corner):
    report = history.Report(f"{bench} at {corner}", {"x.spice": "ab" * 32}, "cd" * 32,
                            "commit 0000000, 1 s wall, 1 CPU-s, peak 1 MB",
                            {name: 1.0 for name in history.FIGURES},
                            [{name: "1" for name in figures.HISTORY_COLUMNS}],
                            [{name: "2" for name in figures.GAP_COLUMNS}])
    path = history.report_path(tmp_path, bench, corner)
    path.write_text(history.report_text(report))
    return path


def test_two_state_reports_are_none_before_make_history_and_refused_when_partial(tmp_path):
    assert adder_sheet.two_state_reports("fa64_famir", ["tt", "ss"], tmp_path) is None
    sample_report(tmp_path, "fa64_famir", "tt")
    with pytest.raises(CharError, match="stand at tt but not at") as error:
        adder_sheet.two_state_reports("fa64_famir", ["tt", "ss"], tmp_path)
    print(error.value)
    path = sample_report(tmp_path, "fa64_famir", "ss")
    found = adder_sheet.two_state_reports("fa64_famir", ["tt", "ss"], tmp_path)
    assert sorted(found) == ["ss", "tt"]
    path.write_text(path.read_text().replace("gap_ps,1.00", "gap_ps,one"))
    with pytest.raises(BenchError):
        adder_sheet.two_state_reports("fa64_famir", ["tt", "ss"], tmp_path)


def test_an_adder_without_a_page_plan_fails():
    with pytest.raises(CharError, match="no datasheet plan for the adder ember_fa_9"):
        adder_sheet.text(type("Cell", (), {"NAME": "ember_fa_9"}), {}, {}, "command")


def build_libraries():
    """The build's Liberty of both corners, which make lib wrote."""
    from ember.char import corners, liberty
    return {corner.name: liberty.read(ROOT / "build" / "lib" / Path(corner.liberty).name)
            for corner in corners.load(ROOT / "signoff" / "central.limits.toml")}


def test_the_mirror_page_leaves_out_the_parts_of_cell_db(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    found = json.loads(RESULTS.read_text())
    libraries = build_libraries()

    # a reports folder that holds the kit adder's history reports only
    for corner in ("tt", "ss"):
        name = f"history_fa64_kit_{corner}.csv"
        (tmp_path / name).write_text((ROOT / "reports" / name).read_text())
    monkeypatch.setattr(adder_sheet, "REPORTS", tmp_path)
    two_state = adder_sheet.two_state_reports
    monkeypatch.setattr(adder_sheet, "two_state_reports",
                        lambda bench, names, folder=tmp_path: two_state(bench, names, folder))
    page = adder_sheet.text(famir, libraries, found, "command")
    for heading in ("## Swing", "## Current between the input drivers", "module1",
                    "chain4_fadb", "takes each transition once"):
        assert heading not in page
    assert "| famir_gap_tt | fa64_famir.gap_ps | tt | at most 60 ps |" in page
    assert "`make history` has not run fa64_famir on this cell yet" in page
    assert "| Two-state bound (ps) | not run | not run |" in page

    # cell DB keeps every part, and its two-state rows
    from ember.cells import fadb
    monkeypatch.undo()
    monkeypatch.chdir(ROOT)
    whole = adder_sheet.text(fadb, libraries, found, "command")
    for heading in ("## Swing", "## Current between the input drivers",
                    "fadb_gap_tt, two-state bound", "takes each transition once"):
        assert heading in whole
    assert "has not run" not in whole
