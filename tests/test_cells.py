"""Library cells build and keep the template"""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ember import cells, template as t
from ember.layout import primitives as p
from ember.layout.canvas import Canvas
from ember.views import gds

ROOT = Path(__file__).parent.parent
ARRAYS = ["ember_edge", "ember_edge_latch"]


@pytest.fixture(scope="module")
def built():
    return {cell.NAME: gds.build(cell) for cell in cells.ALL}


def test_inverter_fits_three_sites(built):
    canvas = built["ember_inv_1"]
    print(f"ember_inv_1 is {t.sites(canvas.width)} sites wide")
    assert t.sites(canvas.width) == 3
    assert canvas.width * t.ROW_HEIGHT <= 4.84


@pytest.mark.parametrize("cell", cells.ROW_CELLS, ids=lambda cell: cell.NAME)
def test_row_cell_keeps_its_sides(cell, built):
    canvas = built[cell.NAME]
    print(f"{cell.NAME}: {t.sites(canvas.width)} sites")
    inside = db.Box(t.nm(t.ACTIV_SIDE), -10**6, t.nm(canvas.width - t.ACTIV_SIDE), 10**6)
    assert canvas.region("Activ").outside(db.Region(inside)).is_empty()
    inside = db.Box(t.nm(t.POLY_SIDE), -10**6, t.nm(canvas.width - t.POLY_SIDE), 10**6)
    assert canvas.region("GatPoly").outside(db.Region(inside)).is_empty()


@pytest.mark.parametrize("cell", cells.ROW_CELLS, ids=lambda cell: cell.NAME)
def test_every_port_has_a_pin(cell, built):
    canvas = built[cell.NAME]
    print(f"{cell.NAME}: pins {sorted(canvas.pins)}")
    assert sorted(canvas.pins) == sorted(cell.PORTS)


def test_pin_with_one_crossing_is_refused():
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "one_crossing", 1.44)
    box = p.via1_landing(0.72, t.m1_track_y(3))
    print(f"pin box {box} holds one crossing")
    with pytest.raises(ValueError, match="offers 1 Via1 crossings"):
        p.pin(canvas, "A", box)


@pytest.mark.parametrize("name", ARRAYS)
def test_edge_ports_match_the_signoff_configuration(name):
    config = tomllib.loads((ROOT / "signoff/library.toml").read_text())
    array = next(cell for cell in config["cell"] if cell["name"] == name)
    print(f"{name}: configured ports {array['ports']}")
    assert array["ports"].split() == cells.by_name(name).PORTS


def test_edge_puts_every_row_cell_at_both_row_ends_in_both_flips():
    ends = set()
    beside_tap = set()
    rows = [row for name in ARRAYS for row in enumerate(cells.by_name(name).ROWS)]
    for number, row in rows:
        flipped = number % 2 == 1
        for position, (name, mirrored) in enumerate(row):
            # the side a cell shows to its left, after its own mirror
            left_side, right_side = ("right", "left") if mirrored else ("left", "right")
            if position == 0:
                ends.add((name, left_side, flipped))
            if position == len(row) - 1:
                ends.add((name, right_side, flipped))
            if position > 0 and row[position - 1][0] == "ember_tap":
                beside_tap.add((name, left_side))
            if position < len(row) - 1 and row[position + 1][0] == "ember_tap":
                beside_tap.add((name, right_side))
    for cell in cells.ROW_CELLS:
        for side in ("left", "right"):
            for flipped in (False, True):
                print(f"{cell.NAME} {side} side at a row end, flipped={flipped}")
                assert (cell.NAME, side, flipped) in ends
            if cell.NAME != "ember_tap":
                assert (cell.NAME, side) in beside_tap


# the two-row cases: rows 6 and 7 of ember_edge for the inverter, 14 and 15
# for ember_fadb_1, 22 and 23 for ember_famir_1, and rows 6 and 7 of
# ember_edge_latch for the latch
PAIRS = [("ember_edge", 6), ("ember_edge", 14), ("ember_edge", 22), ("ember_edge_latch", 6)]


def two_row_spans(pair):
    """Sites of every cell in two rows of an edge array that share a VDD
    rail: (lower, upper), each a list of (first site, end site, cell)."""
    from ember.cells import array

    name, lowest = pair
    edge = cells.by_name(name)
    rows = ([], [])
    lower = lowest * t.ROW_HEIGHT
    for cell, x, y, flipped, mirrored, _ in array.placements(edge.ROWS, edge.WIDTHS):
        bottom = y - t.ROW_HEIGHT if flipped else y
        if not lower - t.ROW_HEIGHT / 2 < bottom < lower + 1.5 * t.ROW_HEIGHT:
            continue
        width = edge.WIDTHS[cell]
        left = x - width if mirrored else x
        first = t.sites(left) if left else 0
        rows[1 if flipped else 0].append((first, first + t.sites(width), cell))
    return rows


def logic(spans):
    return [(first, end) for first, end, cell in spans if cell != "ember_tap"]


def implant_gaps(spans):
    """Runs of sites between two logic cells of a row that hold no logic cell,
    with the number of those sites that no cell fills."""
    cells = logic(spans)
    found = []
    for (_, end), (first, _) in zip(cells, cells[1:]):
        if first > end:
            filled = sum(min(e, first) - max(f, end) for f, e, _ in spans if f < first and e > end)
            found.append((end, first, first - end - filled))
    return found


def overlaps(a, b):
    return a[0] < b[1] and b[0] < a[1]


@pytest.mark.parametrize("lowest", PAIRS, ids=str)
def test_edge_two_rows_meet_at_corners_in_both_senses(lowest):
    lower, upper = two_row_spans(lowest)
    low, up = logic(lower), logic(upper)
    print(f"logic cells, lower {low}, upper {up}")
    assert any(a[1] == b[0] for a in low for b in up), "lower left, upper right"
    assert any(b[1] == a[0] for a in low for b in up), "upper left, lower right"


@pytest.mark.parametrize("lowest", PAIRS, ids=str)
def test_edge_two_rows_offset_by_one_site_both_ways(lowest):
    lower, upper = two_row_spans(lowest)
    low, up = logic(lower), logic(upper)
    assert any(b[0] == a[0] + 1 and b[1] == a[1] + 1 for a in low for b in up)
    assert any(b[0] == a[0] - 1 and b[1] == a[1] - 1 for a in low for b in up)


@pytest.mark.parametrize("lowest", PAIRS, ids=str)
def test_edge_two_rows_hold_gaps_of_one_to_three_sites_under_a_cell(lowest):
    lower, upper = two_row_spans(lowest)
    found = set()
    for spans, other in ((lower, upper), (upper, lower)):
        for first, end, _ in implant_gaps(spans):
            if any(overlaps((first, end), cell) for cell in logic(other)):
                found.add(end - first)
    print(f"implant gaps under a cell of the other row: {sorted(found)} sites")
    assert {1, 2, 3} <= found


@pytest.mark.parametrize("lowest", PAIRS, ids=str)
def test_edge_two_rows_put_a_tap_above_and_below_a_cell(lowest):
    lower, upper = two_row_spans(lowest)
    taps = lambda spans: [(f, e) for f, e, cell in spans if cell == "ember_tap"]
    assert any(overlaps(tap, cell) for tap in taps(upper) for cell in logic(lower)), "tap above"
    assert any(overlaps(tap, cell) for tap in taps(lower) for cell in logic(upper)), "tap below"


@pytest.mark.parametrize("name", ARRAYS)
def test_edge_fills_every_gap_of_two_sites_or_more(name):
    for number, row in enumerate(cells.by_name(name).ROWS):
        inner = row[1:-1]
        open_runs = [value for cell, value in inner if cell is None]
        print(f"{name} row {number}: open gaps {open_runs} sites")
        assert all(sites < 2 for sites in open_runs)


def test_gap_finder_counts_filled_and_open_sites():
    spans = [(0, 3, "ember_inv_1"), (3, 5, "ember_tap"), (6, 9, "ember_inv_1"),
             (9, 11, "ember_tap"), (13, 16, "ember_inv_1")]
    assert implant_gaps(spans) == [(3, 6, 1), (9, 13, 2)]
