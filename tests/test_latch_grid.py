"""Latch mismatch over the Liberty grid: worst point, deck agreement and datasheet"""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from ember.benches import decks, grid
from ember.cells import latp
from ember.char import CharError, corners, liberty

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SLEWS = (0.04, 0.2, 0.8)
LOADS = (0.001, 0.005, 0.03, 0.075)
BASE = 0.2
# two points apart in both slew and load
FIRST, SECOND = (0, 3), (2, 1)


def library(rise, fall, name="latch"):
    """A latch's GATE-to-Q tables at 3 slews by 4 loads, in ns."""
    def rows(values):
        return ", ".join('"' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in values)

    def indices():
        return (f'index_1 ("{", ".join(map(str, SLEWS))}");\n'
                f'          index_2 ("{", ".join(map(str, LOADS))}");')

    return liberty.parse(f"""library (test) {{
  cell ({name}) {{
    pin (Q) {{
      direction : output;
      timing () {{
        related_pin : "GATE";
        timing_type : combinational;
        cell_rise (delay) {{
          {indices()}
          values ({rows(rise)});
        }}
        cell_fall (delay) {{
          {indices()}
          values ({rows(fall)});
        }}
      }}
    }}
  }}
}}""")


def tables(differences):
    """Rise and fall tables equal at BASE but where differences[(row,
    column)] (ps) puts rise above fall by that much."""
    rise = [[BASE] * len(LOADS) for _ in SLEWS]
    fall = [[BASE] * len(LOADS) for _ in SLEWS]
    for (row, column), difference in differences.items():
        rise[row][column] = BASE + difference / 2000
        fall[row][column] = BASE - difference / 2000
    return rise, fall


# worst point

@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0), (3.0, -2.0), (-2.0, 3.0)])
def test_the_worst_point_is_the_largest_magnitude_in_either_order(first, second):
    rise, fall = tables({FIRST: first, SECOND: second})
    worst = liberty.largest_mismatch(library(rise, fall), "latch", "GATE", "Q")
    where, value = (FIRST, first) if abs(first) > abs(second) else (SECOND, second)
    print(f"{FIRST}: {first} ps, {SECOND}: {second} ps -> slew {worst.slew}, load {worst.load}, "
          f"{worst.difference * 1000:+.3f} ps")
    assert (worst.slew, worst.load) == (SLEWS[where[0]], LOADS[where[1]])
    assert worst.difference * 1000 == pytest.approx(value, abs=1e-3)
    assert worst.rise == pytest.approx(BASE + value / 2000)


@pytest.mark.parametrize("first, second", [(2.5, -2.5), (-2.5, 2.5)])
def test_a_tie_goes_to_the_smaller_slew(first, second):
    rise, fall = tables({FIRST: first, SECOND: second})
    worst = liberty.largest_mismatch(library(rise, fall), "latch", "GATE", "Q")
    print(f"tie of {first} and {second} ps: slew {worst.slew}, {worst.difference * 1000:+.3f} ps")
    assert (worst.slew, worst.load) == (SLEWS[FIRST[0]], LOADS[FIRST[1]])
    assert worst.difference * 1000 == pytest.approx(first, abs=1e-3)


def test_a_tie_goes_to_the_smaller_load_within_a_row():
    rise, fall = tables({(1, 3): 2.0, (1, 1): -2.0})
    worst = liberty.largest_mismatch(library(rise, fall), "latch", "GATE", "Q")
    print(f"tie in row 1: load {worst.load}")
    assert (worst.slew, worst.load) == (SLEWS[1], LOADS[1])


def test_a_tie_holds_through_rounding():
    # 0.3 - 0.1 and 0.5 - 0.3 differ in the last bit of a float
    rise = [[0.3, 0.2, 0.2, 0.2], [0.2] * 4, [0.2, 0.2, 0.2, 0.5]]
    fall = [[0.1, 0.2, 0.2, 0.2], [0.2] * 4, [0.2, 0.2, 0.2, 0.3]]
    worst = liberty.largest_mismatch(library(rise, fall), "latch", "GATE", "Q")
    print(f"0.3 - 0.1 = {0.3 - 0.1!r}, 0.5 - 0.3 = {0.5 - 0.3!r}: slew {worst.slew}")
    assert (worst.slew, worst.load) == (SLEWS[0], LOADS[0])


@pytest.mark.parametrize("name, match", [("grid_row_missing.lib", "rows of"),
                                         ("grid_row_short.lib", "rows of"),
                                         ("grid_row_garbled.lib", "numbers")])
def test_a_missing_short_or_garbled_row_fails(name, match):
    found = liberty.read(CASES / name)
    with pytest.raises(CharError, match=match) as error:
        liberty.largest_mismatch(found, "latch", "GATE", "Q")
    print(error.value)


def test_a_missing_arc_or_table_fails():
    rise, fall = tables({})
    with pytest.raises(CharError, match="0 default arcs"):
        liberty.largest_mismatch(library(rise, fall), "latch", "D", "Q")
    text = (CASES / "grid_row_missing.lib").read_text()
    without = re.sub(r"cell_fall \(delay\) \{.*?\}", "", text, flags=re.S)
    with pytest.raises(CharError, match="0 cell_fall groups"):
        liberty.largest_mismatch(liberty.parse(without), "latch", "GATE", "Q")


# agreement of the deck with Liberty

@pytest.mark.parametrize("deck, agrees", [(3.99, True), (4.01, False), (2.01, True),
                                          (1.99, False), (-3.0, False)])
def test_the_deck_agrees_within_one_ps(deck, agrees):
    print(f"Liberty 3.0 ps, deck {deck} ps: {'agrees' if grid.agrees(3.0, deck) else 'differs'}")
    assert grid.agrees(3.0, deck) is agrees


def deck_figures(rise, fall, kit_rise=500.0, kit_fall=520.0):
    return {"cq_rise_ps": rise, "cq_fall_ps": fall,
            "kit_cq_rise_ps": kit_rise, "kit_cq_fall_ps": kit_fall}


@pytest.mark.parametrize("rise, fall, agrees", [(610.3, 607.6, True), (607.5, 610.0, False),
                                                (612.5, 607.5, False)])
def test_a_swapped_sense_or_a_doubled_difference_fails(rise, fall, agrees):
    # Liberty: rise minus fall of 2.5 ps
    worst = liberty.Mismatch(0.8, 0.075, 0.610, 0.6075)
    found = grid.entry(worst, 5.26, deck_figures(rise, fall), "")
    print(json.dumps(found, indent=1))
    assert found["deck_less_liberty"]["rise_ps"] == pytest.approx(rise - 610.0)
    assert found["agrees"] is agrees
    result = {"corners": {"tt": {latp.NAME: found}}}
    assert bool(grid.disagreements(result)) is not agrees


def result_case(folder, change=None):
    result = json.loads((CASES / "grid_result.json").read_text())
    if change:
        change(result)
    path = folder / "grid.json"
    path.write_text(json.dumps(result))
    return path


def test_the_result_is_read_at_every_corner(tmp_path):
    result = grid.read(result_case(tmp_path), ["tt", "ss"])
    figure = result["corners"]["ss"][latp.NAME]
    print(figure)
    assert figure["liberty"]["difference_ps"] == pytest.approx(2.8)


@pytest.mark.parametrize("gap, fails", [(0.99, False), (1.01, True)])
def test_a_result_past_one_ps_is_refused(tmp_path, gap, fails):
    def shift(result):
        figure = result["corners"]["ss"][latp.NAME]
        figure["deck"]["difference_ps"] = figure["liberty"]["difference_ps"] + gap

    path = result_case(tmp_path, shift)
    if fails:
        with pytest.raises(CharError, match="more than 1 ps apart") as error:
            grid.read(path, ["tt", "ss"])
        print(error.value)
    else:
        grid.read(path, ["tt", "ss"])


@pytest.mark.parametrize("gap, status", [(0.99, 0), (1.01, 1)])
def test_the_stage_exits_non_zero_past_one_ps(monkeypatch, capsys, gap, status):
    result = json.loads((CASES / "grid_result.json").read_text())
    figure = result["corners"]["tt"][decks.KIT_LATCH]
    figure["deck"]["difference_ps"] = figure["liberty"]["difference_ps"] - gap
    monkeypatch.setattr(grid, "run", lambda out: result)
    assert grid.main([]) == status
    said = capsys.readouterr().err
    print(said)
    assert (f"{decks.KIT_LATCH} at tt" in said) is bool(status)


def test_the_stage_fails_without_liberty(tmp_path, capsys):
    assert grid.main(["--out", str(tmp_path)]) == 1
    said = capsys.readouterr().err
    print(said)
    assert "cannot read the Liberty file" in said


def test_a_missing_or_garbled_result_fails(tmp_path):
    with pytest.raises(CharError, match="no grid result"):
        grid.read(tmp_path / "grid.json", ["tt"])
    with pytest.raises(CharError, match="cannot read"):
        grid.read(CASES / "grid_result_garbled.json", ["tt"])

    def drop_ss(result):
        del result["corners"]["ss"]

    with pytest.raises(CharError, match=f"lacks {latp.NAME} at ss"):
        grid.read(result_case(tmp_path, drop_ss), ["tt", "ss"])

    def word(result):
        result["corners"]["tt"][decks.KIT_LATCH]["deck"]["fall_ps"] = "slow"

    with pytest.raises(CharError, match="no number") as error:
        grid.read(result_case(tmp_path, word), ["tt", "ss"])
    print(error.value)


def test_the_kit_twin_has_every_corner_of_the_library(tmp_path):
    pairs = grid.paired_corners(ROOT / "signoff/central.limits.toml", ROOT / grid.KITREF)
    print([(corner.name, twin.liberty) for corner, twin in pairs])
    assert [corner.name for corner, _ in pairs] == ["tt", "ss"]
    assert pairs[1][1].liberty == "build/kitref/ember_kitref_ss_1p08V_125C.lib"
    text = (ROOT / grid.KITREF).read_text()
    short = tmp_path / "kitref.toml"
    short.write_text(text[:text.index('[[corner]]\nname = "ss"')] + text[text.index("[library]"):])
    with pytest.raises(CharError, match="no corner ss"):
        grid.paired_corners(ROOT / "signoff/central.limits.toml", short)
    hot = tmp_path / "hot.toml"
    hot.write_text(text.replace("temp = 125", "temp = 150"))
    with pytest.raises(CharError, match="150 C"):
        grid.paired_corners(ROOT / "signoff/central.limits.toml", hot)


# the latch deck away from the nominal point

def test_the_deck_stretches_every_time_by_one_factor():
    nominal = decks.latch_latp()
    heavy = decks.latch_latp(slew=0.8e-9, load=75e-15)
    scale = decks.latch_scale(0.8e-9, 75e-15)
    print(f"scale {scale}, stop {heavy.stop:.4g} s, windows {heavy.windows}")
    assert decks.latch_scale() == 1.0
    assert nominal.windows == {"rise": decks.LATCH_PULSES[1], "fall": decks.LATCH_PULSES[2]}
    assert scale > 5
    assert heavy.stop == pytest.approx(decks.LATCH_STOP * scale)
    for key, pulse in (("rise", 1), ("fall", 2)):
        assert heavy.windows[key] == pytest.approx(
            tuple(moment * scale for moment in decks.LATCH_PULSES[pulse]))
    text = decks.text(heavy)
    assert "cload_q q 0 75f" in text and "cload_kit_q kit_q 0 75f" in text
    # the 800 ps slew ramps GATE over 1.333 ns; D keeps the nominal ramp
    assert f"{4 * scale:g}n 0\n+ {4 * scale + 0.8 / 0.6:.6g}n {{vdd}}" in text
    assert f"{2.5 * scale:g}n 0 {2.5 * scale + 0.0966 / 0.6:.6g}n {{vdd}}" in text
    assert decks.latch_scale(0.2e-9, 5e-15) > 1 and decks.latch_scale(0.0966e-9, 30e-15) > 1


# the datasheet against a second computation

def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def independent(path, cell):
    """(slew ns, load pF, rise minus fall ps) of the largest magnitude, by
    reading the two tables with numpy alone."""
    text = built(path).read_text()
    start = text.index(f"cell ({cell})")
    arc = text.index('related_pin : "GATE";', text.index("pin (Q)", start))
    found = {}
    for name in ("cell_rise", "cell_fall"):
        body = text[text.index(f"{name} (", arc):]
        body = body[:body.index("}")]
        slews = [float(word) for word in re.search(r'index_1 \("([^"]*)"', body)[1].split(",")]
        loads = [float(word) for word in re.search(r'index_2 \("([^"]*)"', body)[1].split(",")]
        rows = re.findall(r'"([^"]*)"', body[body.index("values"):])
        found[name] = np.array([[float(word) for word in row.split(",")] for row in rows])
    difference = (found["cell_rise"] - found["cell_fall"]) * 1000
    row, column = np.unravel_index(np.argmax(np.abs(difference)), difference.shape)
    return slews[row], loads[column], difference[row, column]


def sheet_rows():
    text = built(ROOT / "build/datasheets/ember_latp_1.md").read_text()
    section = text[text.index("## Rise and fall mismatch over the Liberty grid"):]
    section = section[:section.index("\n## ", 1)]
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 7 and cells[1] in ("tt", "ss"):
            rows[(cells[0], cells[1])] = cells
    return rows


def test_the_datasheet_figure_matches_numpy_and_the_deck():
    result = json.loads(built(ROOT / "build/benches" / grid.RESULT).read_text())
    rows = sheet_rows()
    kitref = {corner.name: corner for corner in corners.load(ROOT / grid.KITREF)}
    for corner in corners.load(ROOT / "signoff/central.limits.toml"):
        sources = {latp.NAME: ROOT / "build/lib" / Path(corner.liberty).name,
                   decks.KIT_LATCH: ROOT / kitref[corner.name].liberty}
        for cell, path in sources.items():
            slew, load, difference = independent(path, cell)
            row = rows[(cell, corner.name)]
            deck = result["corners"][corner.name][cell]["deck"]
            print(f"{cell} at {corner.name}: numpy {difference:+.2f} ps at {slew * 1000:g} ps, "
                  f"{load * 1000:g} fF; sheet {row[3]} at {row[4]} ps, {row[5]} fF; deck "
                  f"{deck['rise_ps']:.2f} - {deck['fall_ps']:.2f} ps")
            assert float(row[4]) == pytest.approx(slew * 1000)
            assert float(row[5]) == pytest.approx(load * 1000)
            assert float(row[3]) == pytest.approx(difference, abs=0.051)
            assert float(row[2]) == pytest.approx(abs(difference), abs=0.051)
            # signed, so that a swapped sense or a doubled figure fails
            assert deck["rise_ps"] - deck["fall_ps"] == pytest.approx(difference, abs=1.0)
