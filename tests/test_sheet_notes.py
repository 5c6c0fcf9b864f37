"""The notes that each datasheet carries beside its tables, in the section
where a reader looks for them."""

from pathlib import Path

import pytest

from ember.views import adder_sheet, latch_sheet

ROOT = Path(__file__).parent.parent
BUILT = ROOT / "build" / "datasheets"


def section(cell, heading):
    """The text of one section of a built datasheet, up to the next heading
    of its level or above."""
    path = BUILT / f"{cell}.md"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    text = path.read_text()
    start = text.find(f"\n{heading}\n")
    if start < 0:
        pytest.fail(f"{path} has no section {heading!r}")
    body = text[start + len(heading) + 2:]
    ends = [index for index in (body.find("\n## "), body.find("\n# ")) if index >= 0]
    return body[:min(ends)] if ends else body


@pytest.mark.parametrize("cell", ["ember_fadb_1", "ember_famir_1"])
def test_an_adder_page_says_that_its_arcs_start_settled(cell):
    assert adder_sheet.SETTLED_START in section(cell, "## Delays from Liberty")
    assert adder_sheet.SETTLED_START not in section(cell, "## Delays in context")


def test_only_cell_db_says_that_h_and_hb_pass_the_rails():
    assert adder_sheet.PAST_THE_RAILS in section("ember_fadb_1", "## Swing")
    assert adder_sheet.PAST_THE_RAILS not in (BUILT / "ember_famir_1.md").read_text()


def test_the_latch_page_gives_its_balance_between_the_corners():
    note = latch_sheet.BETWEEN_CORNERS["ember_latp_1"]
    assert note in section("ember_latp_1", "## Clock to Q beside the kit latch")
    assert note not in section("ember_latp_1", "## Rise and fall mismatch over the Liberty grid")


def test_a_missing_section_fails():
    with pytest.raises(pytest.fail.Exception, match="no section"):
        section("ember_latp_1", "## No such section")
