"""Row template against itself and the kit's rules"""

import pytest

from ember import kit, template as t
from ember.layout import primitives as p


@pytest.fixture(scope="module")
def rules():
    return kit.rules()


def test_tracks_fill_the_row():
    print("row height is eight Metal1 pitches")
    assert t.M1_TRACKS * t.M1_PITCH == pytest.approx(t.ROW_HEIGHT)
    assert t.m1_track_y(t.M1_TRACKS) == pytest.approx(t.ROW_HEIGHT)


def test_metal2_tracks_at_site_centres():
    print("Metal2 tracks at the centre of every site")
    assert t.M2_PITCH == pytest.approx(t.SITE_WIDTH)
    assert t.M2_OFFSET == pytest.approx(t.SITE_WIDTH / 2)
    assert t.m2_tracks_in(3 * t.SITE_WIDTH) == pytest.approx([0.24, 0.72, 1.20])


def test_rails_leave_tracks_1_and_7(rules):
    print("track 1 and 7 wires keep M1.b from the rails")
    wire = rules["M1_a"]
    gap = t.m1_track_y(1) - wire / 2 - t.RAIL_WIDTH / 2
    assert gap >= rules["M1_b"] - 1e-9
    top_gap = (t.ROW_HEIGHT - t.RAIL_WIDTH / 2) - (t.m1_track_y(7) + wire / 2)
    assert top_gap == pytest.approx(gap)


def test_rail_one_step_wider_fails(rules):
    print("a rail of 0.33 um, just past the widest legal 0.32 um, breaks the track-1 spacing")
    wire = rules["M1_a"]
    gap = t.m1_track_y(1) - wire / 2 - 0.33 / 2
    assert gap < rules["M1_b"]


def test_site_and_grid():
    print("site and grid")
    assert t.nm(t.SITE_WIDTH) == 480
    assert t.nm(t.ROW_HEIGHT) == 3360
    assert t.sites(1.44) == 3
    with pytest.raises(ValueError):
        t.sites(1.5)
    with pytest.raises(ValueError):
        t.nm(0.0012)


def test_device_bands_keep_well_rules(rules):
    print("device bands against NW.c, NW.d, pSD.i and Gat.b")
    assert t.NWELL_Y - t.NMOS_TOP >= rules["NW_d"] - 1e-9
    assert t.PMOS_BOTTOM - t.NWELL_Y >= rules["NW_c"] - 1e-9
    assert t.ROW_HEIGHT - t.PMOS_TOP >= rules["pSD_i"] - 1e-9
    assert 2 * (t.NMOS_BOTTOM - p.END_CAP) >= rules["Gat_b"] - 1e-9
    assert t.NWELL_OVERHANG >= rules["NW_c"] - t.ACTIV_SIDE - 1e-9


def test_side_margins_let_any_two_cells_abut(rules):
    print("side margins are half of the kit's spacings")
    assert 2 * t.ACTIV_SIDE >= rules["Act_b"] - 1e-9
    assert 2 * t.POLY_SIDE >= rules["Gat_b"] - 1e-9
    assert 2 * t.METAL1_SIDE >= rules["M1_e"] - 1e-9
    assert t.TIE_SIDE >= rules["Act_b"] - 1e-9


def test_primitive_constants_match_the_kit(rules):
    print("primitives use the kit's contact, gate and Metal1 rules")
    assert p.CONT == rules["Cnt_a"]
    assert p.CONT_SPACE == rules["Cnt_b"]
    assert p.ACTIV_ENCLOSURE == rules["Cnt_c"]
    assert p.POLY_ENCLOSURE == rules["Cnt_d"]
    assert p.CONT_TO_GATE == rules["Cnt_f"]
    assert p.GATE_LENGTH == rules["Gat_a"]
    assert p.GATE_SPACE == rules["Gat_b"]
    assert p.END_CAP == rules["Gat_c"]
    assert p.M1_WIDTH == rules["M1_a"]
    assert p.M1_SPACE == rules["M1_b"]
    assert p.M1_END_ENCLOSURE == rules["M1_c1"]
    assert t.VIA1_SIZE == rules["V1_a"]
    assert t.VIA1_SPACE == rules["V1_b"]
    assert t.VIA1_ENCLOSURE == rules["V1_c"]
    assert t.VIA1_END_ENCLOSURE == rules["V1_c1"]


def test_tap_pitch_keeps_lu_b(rules):
    print(f"tap pitch {t.TAP_PITCH} um, tapcell -distance {t.TAPCELL_DISTANCE} um")
    assert t.TAPCELL_DISTANCE <= t.TAP_PITCH / 2
    assert t.LU_B_LIMIT == rules["LU_b"]
    # by hand: ties 0.48 um wide at a 30.72 um pitch leave (30.72 - 0.48) / 2
    assert t.tie_distance_limit() == pytest.approx(15.12)
    assert t.tie_distance_limit() <= rules["LU_b"]


def test_tap_pitch_past_lu_b_fails(rules):
    print("a pitch of 41 um leaves N+ Activ past LU.b")
    assert t.tie_distance_limit(pitch=41.0) > rules["LU_b"]


def test_nokit_is_refused():
    print("a kit that is not on this machine is refused")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.rules("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")


def test_missing_pdk_root_is_refused(monkeypatch, tmp_path):
    print("an empty PDK_ROOT is refused")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no kit"):
        kit.rules()


def test_garbled_rule_table_is_refused(monkeypatch, tmp_path):
    print("a rule table that is not JSON is refused")
    table = tmp_path / kit.KIT / kit.RULES
    table.parent.mkdir(parents=True)
    table.write_text("{ drc_rules: ")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.rules()


def psd_overhang_faults(overhang, rules):
    """Rules that a pSD overhang past the row top would break between rows."""
    faults = []
    if 2 * overhang < rules["pSD_a"] - 1e-9:
        faults.append("pSD.a")
    if (t.ROW_HEIGHT - t.PMOS_TOP) - overhang < rules["pSD_d1"] - 1e-9:
        faults.append("pSD.d1")
    return faults


def test_psd_overhang_joins_corner_cells_and_clears_tap_ties(rules):
    print(f"pSD runs {t.PSD_TOP_OVERHANG} um past the row top")
    assert psd_overhang_faults(t.PSD_TOP_OVERHANG, rules) == []


@pytest.mark.parametrize("overhang, fault", [(0.15, "pSD.a"), (0.0, "pSD.a"), (0.28, "pSD.d1")])
def test_psd_overhang_just_past_a_limit_fails(rules, overhang, fault):
    # 0.15: corner cells join in a step 0.30 tall; 0.28: 0.02 from a tap's N+ tie
    print(f"overhang {overhang} um breaks {fault}")
    assert psd_overhang_faults(overhang, rules) == [fault]


def test_psd_overhang_at_both_limits_passes(rules):
    low = rules["pSD_a"] / 2
    high = t.ROW_HEIGHT - t.PMOS_TOP - rules["pSD_d1"]
    print(f"legal overhangs run from {low} to {high} um")
    assert psd_overhang_faults(low, rules) == []
    assert psd_overhang_faults(high, rules) == []
