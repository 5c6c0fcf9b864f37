"""Latch ember_latp_1: layout, pins, bench figures and sizing report"""

import csv
from pathlib import Path

import numpy as np
import pytest

from ember import template as t
from ember.benches import BenchError, decks, figures, latch_sizing, post
from ember.benches import runs as runner
from ember.cells import latp
from ember.layout import channel
from ember.sizing.bench import WAVE
from ember.views import gds
from ember.views.sheet import goals

from test_pin_access import free_crossings

CASES = Path(__file__).parent / "cases"
VDD = 1.2
DECK = decks.latch_latp()


def case(name, folder):
    """A case file less its comment lines, copied into folder."""
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("* ")]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def synthetic(rise, fall, kit_rise=200e-12, kit_fall=210e-12):
    """A latch_latp waveform: ideal GATE and D as in the deck, and each Q
    moving its delay after the GATE rise of the capturing pulses."""
    time = np.arange(0.0, DECK.stop + 1e-12, 1e-12)
    ramp = decks.LATCH_SLEW / 0.6

    def steps(edges, start=0.0):
        points = [(0.0, start)]
        for moment, level in edges:
            points += [(moment, points[-1][1]), (moment + ramp, level)]
        moments, levels = zip(*points)
        return np.interp(time, moments, levels) * VDD

    gate = [(moment, level) for start, end in decks.LATCH_PULSES
            for moment, level in ((start, 1), (end, 0))]
    windows = decks.latch_windows()
    middle = ramp / 2
    wave = {"time": time, "v(gate)": steps(gate), "v(d)": steps(decks.LATCH_DATA)}
    for vector, up, down in (("v(q)", rise, fall), ("v(kit_q)", kit_rise, kit_fall)):
        edges = [(windows["rise"][0] + middle + up - ramp / 2, 1),
                 (windows["fall"][0] + middle + down - ramp / 2, 0)]
        wave[vector] = steps(edges)
    return wave


def plain_layout():
    """A klayout.db layout, so that gdsfactory's cache returns no earlier drawing."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write_wave(wave, path):
    names = ["time", *DECK.columns]
    rows = np.column_stack([wave[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")


# layout

def test_latch_fits_its_sixteen_sites():
    _, right, _, _, _ = latp.layout_plan()
    need = right + latp.ROW_END
    print(f"{latp.NAME}: rows need {need:.3f} um of {latp.WIDTH:.3f} um ({latp.SITES} sites)")
    assert latp.SITES == 16
    assert need <= latp.WIDTH + 1e-9
    _, most = goals(latp.NAME)["area_um2"]
    assert latp.WIDTH * t.ROW_HEIGHT <= most


def test_latch_builds_at_sixteen_sites_and_is_refused_at_fifteen(monkeypatch):
    # the rows need exactly 16 sites, so 16 must build and 15 must not
    monkeypatch.setattr(latp, "WIDTH", 16 * t.SITE_WIDTH)
    canvas = gds.build(latp, plain_layout())
    print(f"{latp.NAME}: built {t.sites(canvas.width)} sites wide")
    assert t.sites(canvas.width) == 16

    monkeypatch.setattr(latp, "WIDTH", 15 * t.SITE_WIDTH)
    with pytest.raises(ValueError, match="the rows need") as error:
        gds.build(latp, plain_layout())
    print(error.value)


def test_clock_nets_take_a_track_under_and_over_the_split_pads():
    _, _, _, assignment, _ = latp.layout_plan()
    print(assignment)
    for net in ("G", "GN"):
        assert assignment[f"{net}:2"] > assignment[net]
    assert assignment["G"] < assignment["GN:2"] and assignment["GN"] < assignment["G:2"]


def test_gate_only_inputs_get_no_track():
    _, _, _, assignment, spans = latp.layout_plan()
    for net in ("D", "GATE"):
        print(f"{net}: track {assignment.get(net)}")
        assert net not in assignment and net not in spans


def test_every_latch_pin_has_two_free_crossings():
    canvas = gds.build(latp)
    for pin in ("D", "GATE", "Q"):
        free = free_crossings(canvas, pin)
        print(f"{pin}: {free}")
        assert len(free) >= 2


def test_track_suffix_names_a_second_track():
    slots = channel.parse_rows("A M1 B:2", "A M2 B")
    print([(slot.bottom, slot.top, slot.suffixes) for slot in slots])
    assert slots[2].bottom == "B" and slots[2].suffixes == ("2", "")
    assert channel.net_of("B:2") == "B"


# bench figures

@pytest.mark.parametrize("rise, fall", [(230e-12, 210e-12), (210e-12, 230e-12)])
def test_mismatch_is_a_magnitude_in_either_order(rise, fall):
    found, _ = figures.latch(synthetic(rise, fall), DECK, VDD)
    print(found)
    assert found["cq_rise_ps"] == pytest.approx(rise * 1e12, abs=0.2)
    assert found["cq_fall_ps"] == pytest.approx(fall * 1e12, abs=0.2)
    assert found["cq_mismatch_ps"] == pytest.approx(20.0, abs=0.3)
    assert found["kit_cq_mismatch_ps"] == pytest.approx(10.0, abs=0.3)


def test_a_latch_that_never_captures_fails():
    wave = synthetic(220e-12, 220e-12)
    wave["v(q)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="v\\(q\\) ends the pulse at 0 V"):
        figures.latch(wave, DECK, VDD)


def test_a_missing_or_garbled_latch_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        figures.wave_of(tmp_path / WAVE, DECK)
    path = case("latch_wave_garbled.txt", tmp_path)
    with pytest.raises(BenchError, match="line 4") as error:
        figures.wave_of(path, DECK)
    print(error.value)


def test_post_prints_the_latch_figures(tmp_path, monkeypatch, capsys):
    write_wave(synthetic(215e-12, 212e-12), tmp_path / WAVE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["latch_latp"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    for name in ("cq_rise_ps", "cq_fall_ps", "cq_mismatch_ps", "kit_cq_rise_ps",
                 "kit_cq_fall_ps", "kit_cq_mismatch_ps"):
        assert f"\n{name} = " in f"\n{printed}"


def test_latch_deck_holds_both_latches_at_the_nominal_point():
    text = decks.text(DECK)
    print(text)
    assert f"{latp.NAME}\n" in text and f"{decks.KIT_LATCH}\n" in text
    assert "cload_q q 0 5f" in text and "cload_kit_q kit_q 0 5f" in text
    assert "4n 0\n+ 4.161n {vdd}" in text
    assert DECK.kit == (decks.KIT_LATCH,)


def test_the_runner_needs_the_extracted_kit_latch(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted" / f"{latp.NAME}.spice").write_text("* empty\n")
    with pytest.raises(BenchError, match=f"no extracted netlist .*{decks.KIT_LATCH}"):
        runner.netlists(DECK)


# sizing report

def test_sizing_refuses_an_unknown_device():
    with pytest.raises(BenchError, match="no devices MX9"):
        latch_sizing.widths_of({"MX9": 0.5})


def test_sizing_report_says_what_wrote_it(tmp_path):
    path = tmp_path / "sizing.csv"
    row = {"sizing": 0, "label": "start", "status": "ok", "tt_rise_ps": "1", "tt_fall_ps": "1",
           "tt_mismatch_ps": "+0.00"}
    latch_sizing.write([row], ["tt"], [], path)
    first = path.read_text().splitlines()[0]
    print(first)
    assert first.startswith(f"# Written by `{latch_sizing.COMMAND}`")


def test_committed_sizing_report_ends_with_the_widths_of_the_cell():
    lines = (Path(__file__).parent.parent / latch_sizing.REPORT).read_text().splitlines()
    last = list(csv.DictReader(line for line in lines if not line.startswith("#")))[-1]
    print(last)
    assert last["label"] == "final, latp.py"
    for name, width in latp.WIDTHS.items():
        assert float(last[name]) == pytest.approx(width)
    for corner in ("tt", "ss"):
        assert abs(float(last[f"{corner}_mismatch_ps"])) <= 3.0
