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


def test_edge_ports_match_the_signoff_configuration():
    config = tomllib.loads((ROOT / "signoff/library.toml").read_text())
    edge = next(cell for cell in config["cell"] if cell["name"] == "ember_edge")
    print(f"configured ports: {edge['ports']}")
    assert edge["ports"].split() == cells.by_name("ember_edge").PORTS


def test_edge_puts_every_row_cell_at_both_row_ends_in_both_flips():
    from ember.cells import edge

    ends = set()
    beside_tap = set()
    for number, row in enumerate(edge.ROWS):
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
