"""Adder datasheet: the figures before the re-size"""

from pathlib import Path

import pytest

from ember.char import CharError
from ember.views import adder_sheet

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
# figures of the swing table, with the bench that measures each
SWING = [("module1", "h_low_pct"), ("module1", "hb_high_pct"), ("chain4_fadb", "s4_high_pct"),
         ("chain4_fadb", "s4_low_pct"), ("chain4_fadb", "chain_ps")]


def test_the_committed_report_holds_every_figure_of_the_adder_sheet():
    found = adder_sheet.before_resize(ROOT / adder_sheet.BEFORE_RESIZE)
    before = found["ember_fadb_1"]
    print(f"ember_fadb_1 before the re-size: {len(before.figures)} figures from {before.run}")
    assert "commit f78b95d" in before.run
    for corner in ("tt", "ss"):
        # the earlier run took no one-state bound of the gap
        for key, _, _ in adder_sheet.PATTERN_FIGURES:
            if key != "gap_ps":
                assert before.value("fa64_fadb", corner, key) > 0
        for bench, key in SWING:
            assert before.value(bench, corner, key) >= 0
    assert before.value("fa64_fadb", "ss", "gap_seen_ps") == 350.3


def test_a_missing_report_is_refused(tmp_path):
    with pytest.raises(CharError, match="no report of the figures before the re-size"):
        adder_sheet.before_resize(tmp_path / "fa64_before_resize.csv")


def test_a_garbled_line_is_refused():
    path = CASES / "before_resize_garbled.csv"
    with pytest.raises(CharError, match=r"before_resize_garbled.csv:5: .* is not cell,corner"):
        adder_sheet.before_resize(path)


def test_a_report_that_names_no_run_is_refused():
    with pytest.raises(CharError, match=r"before_resize_no_run.csv:1: the first line must name"):
        adder_sheet.before_resize(CASES / "before_resize_no_run.csv")


def test_a_missing_figure_is_refused():
    before = adder_sheet.before_resize(CASES / "before_resize_missing.csv")["ember_fadb_1"]
    assert before.value("fa64_fadb", "tt", "gap_seen_ps") == 218.7
    with pytest.raises(CharError, match="no figure fa64_fadb.gap_seen_ps at ss before the "
                                        "re-size of ember_fadb_1"):
        before.value("fa64_fadb", "ss", "gap_seen_ps")
