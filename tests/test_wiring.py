"""Wiring report: reading, per-net figures and the junction against ngspice"""

import re
import shutil
from pathlib import Path

import pytest

from ember import wiring
from ember.char import corners, spice

CASES = Path(__file__).parent / "cases"
# written by signoff extract from the committed ember_fadb_1
INVERTER = CASES / "wiring_ember_inv_1.spice"
# the junction figure must agree with ngspice this closely
TOLERANCE = 0.15


@pytest.fixture(scope="module")
def kit_junctions():
    return wiring.junctions()


def by_name(rows):
    return {row.name: row for row in rows}


# kit parameters

def test_kit_parameters_are_those_of_the_model_cards(kit_junctions):
    # cjorbot, cjorsti, cjorgat and wot as the tt cards of sg13g2_moslv_parm.lib
    # write them, with the corner factors of 1.0
    nmos = kit_junctions["sg13_lv_nmos"]
    pmos = kit_junctions["sg13_lv_pmos"]
    print(f"nmos {nmos}\npmos {pmos}")
    assert nmos.bottom == pytest.approx(0.00097636, rel=1e-9)
    assert nmos.sidewall == pytest.approx(2.5279e-11, rel=1e-9)
    assert nmos.gate_edge == pytest.approx(3e-11, rel=1e-9)
    assert nmos.width_offset == pytest.approx(2e-8, rel=1e-9)
    assert pmos.bottom == pytest.approx(0.00086306, rel=1e-9)
    assert pmos.sidewall == pytest.approx(3.1915e-11, rel=1e-9)
    assert pmos.gate_edge == pytest.approx(2.7474e-11, rel=1e-9)
    assert pmos.width_offset == pytest.approx(-3e-8, rel=1e-9)


def model_copy(folder, file, old, new):
    """The kit's two model files in folder, with one edit in one of them."""
    source = wiring.kit.root() / wiring.MODELS
    for name in (wiring.CORNER_LIBRARY, wiring.MODEL_CARDS):
        shutil.copy(source / name, folder / name)
    path = folder / file
    text = path.read_text()
    assert old in text, f"{old!r} is not in the kit's {file}"
    path.write_text(text.replace(old, new, 1))
    print(f"{file}: {old!r} made {new!r}")
    return folder


def test_corner_factor_is_read_not_assumed(tmp_path, kit_junctions):
    folder = model_copy(tmp_path, wiring.CORNER_LIBRARY,
                        "sg13g2_lv_nmos_cjorbot= 1.0000", "sg13g2_lv_nmos_cjorbot= 2.0000")
    found = wiring.junctions(folder)
    assert found["sg13_lv_nmos"].bottom == pytest.approx(2 * kit_junctions["sg13_lv_nmos"].bottom)
    assert found["sg13_lv_pmos"] == kit_junctions["sg13_lv_pmos"]


def test_missing_corner_factor_fails(tmp_path):
    folder = model_copy(tmp_path, wiring.CORNER_LIBRARY,
                        "  .param sg13g2_lv_nmos_cjorgat= 1.0000\n", "")
    with pytest.raises(wiring.WiringError, match="sg13g2_lv_nmos_cjorgat"):
        wiring.junctions(folder)


def test_other_junction_geometry_fails(tmp_path):
    folder = model_copy(tmp_path, wiring.MODEL_CARDS,
                        "swjuncap      =  3.0", "swjuncap      =  2.0")
    with pytest.raises(wiring.WiringError, match="swjuncap"):
        wiring.junctions(folder)


def test_missing_model_folder_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.junctions(tmp_path / "absent")


def test_perimeter_shorter_than_the_gate_edge_clips_at_zero(kit_junctions):
    nmos = kit_junctions["sg13_lv_nmos"]
    # effective width 0.33 um: STI edge 10 nm just above it, none just below
    above = nmos.parts(0.1e-12, 0.34e-6, 0.31e-6)
    below = nmos.parts(0.1e-12, 0.32e-6, 0.31e-6)
    print(f"above {above}, below {below}")
    assert above[1] == pytest.approx(2.5279e-11 * 0.01e-6)
    assert below[1] == 0.0
    assert below[2] == above[2] == pytest.approx(3e-11 * 0.33e-6)


# per-net figures

def test_small_case_figures_by_hand(kit_junctions):
    # wiring, fF: A = C0 + C1 = 0.5 + 0.1; Y = C0 + C2 + C3 = 0.5 + 0.25 + 0.04;
    # n1 = C3 = 0.04; C4 joins the supplies only
    #
    # junction cjorbot * area + cjorsti * (perimeter - WE) + cjorgat * WE,
    # WE = w + 20 nm (nMOS) or w - 30 nm (pMOS), in F:
    # Y, X0 drain (nMOS, 0.2p, 1.8u, WE 0.52u)
    #   9.7636e-4 * 0.2e-12 + 2.5279e-11 * 1.28e-6 + 3e-11 * 0.52e-6 = 2.4308432e-16
    # Y, X1 drain (pMOS, 0.3p, 2.2u, WE 0.77u)
    #   8.6306e-4 * 0.3e-12 + 3.1915e-11 * 1.43e-6 + 2.7474e-11 * 0.77e-6 = 3.2571143e-16
    # A, X2 source (nMOS, 0.15p, 1.1u, WE 0.33u)
    #   9.7636e-4 * 0.15e-12 + 2.5279e-11 * 0.77e-6 + 3e-11 * 0.33e-6 = 1.7591023e-16
    # n1, X2 drain (nMOS, 0.1p, 1u, WE 0.33u)
    #   9.7636e-4 * 0.1e-12 + 2.5279e-11 * 0.67e-6 + 3e-11 * 0.33e-6 = 1.2447293e-16
    #
    # gates: A drives X0 and X1, Y drives X2, n1 none
    extracted = wiring.read(CASES / "wiring_small.spice")
    rows = wiring.nets(extracted, kit_junctions)
    for row in rows:
        print(f"{row.name}: {row.wiring * 1e15:.4f} fF wiring, "
              f"{row.junction * 1e15:.4f} fF junction, {row.gates} gates")
    assert [row.name for row in rows] == ["A", "Y", "n1"]
    found = by_name(rows)
    expected = {"A": (0.6e-15, 1.7591023e-16, 2),
                "Y": (0.79e-15, 2.4308432e-16 + 3.2571143e-16, 1),
                "n1": (0.04e-15, 1.2447293e-16, 0)}
    for name, (wire, junction, gates) in expected.items():
        assert found[name].wiring == pytest.approx(wire, rel=1e-6), name
        assert found[name].junction == pytest.approx(junction, rel=1e-6), name
        assert found[name].gates == gates, name


def test_cell_spelling_of_inner_nets(kit_junctions):
    extracted = wiring.read(CASES / "wiring_small.spice")
    rows = wiring.nets(extracted, kit_junctions, ["A", "Y", "N1", "VDD", "VSS"])
    assert [row.name for row in rows] == ["A", "Y", "N1"]


def test_cell_that_spells_one_net_twice_fails(kit_junctions):
    extracted = wiring.read(CASES / "wiring_small.spice")
    with pytest.raises(wiring.WiringError, match="both n1 and N1"):
        wiring.nets(extracted, kit_junctions, ["n1", "N1"])


@pytest.mark.parametrize("case, line, said", [
    ("wiring_cap_value.spice", 8, "cannot read the capacitance '2.5e-l6'"),
    ("wiring_cap_fields.spice", 9, "a capacitor needs two nets and a value"),
    ("wiring_model.spice", 5, "unknown device model 'sg13_hv_nmos'"),
])
def test_garbled_line_fails_naming_it(case, line, said):
    with pytest.raises(wiring.WiringError) as error:
        wiring.read(CASES / case)
    print(error.value)
    assert f"line {line} (" in str(error.value)
    assert said in str(error.value)


def test_truncated_netlist_fails():
    with pytest.raises(wiring.WiringError, match="no .ends"):
        wiring.read(CASES / "wiring_truncated.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.read(tmp_path / "absent.spice")


def test_device_multiplier_past_one_fails(tmp_path):
    path = tmp_path / "multiplied.spice"
    text = (CASES / "wiring_small.spice").read_text()
    path.write_text(text.replace("w=0.31u l=0.13u", "w=0.31u l=0.13u m=2"))
    with pytest.raises(wiring.WiringError, match="m=2 is not handled"):
        wiring.read(path)
    path.write_text(text.replace("w=0.31u l=0.13u", "w=0.31u l=0.13u m=1"))
    assert len(wiring.read(path).devices) == 3


# command

def test_default_cells_are_the_logic_and_latch_cells():
    assert wiring.library_cells() == ["ember_inv_1", "ember_fadb_1", "ember_famir_1",
                                      "ember_latp_1"]


def test_command_writes_the_inverter_report(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(INVERTER, folder / "ember_inv_1.spice")
    assert wiring.main([str(folder), str(tmp_path), "ember_inv_1"]) == 0
    lines = (tmp_path / "wiring_ember_inv_1.csv").read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("# Written by `python -m ember.wiring` from ")
    assert lines[0].endswith("; do not edit.")
    assert lines[2] == "net,wiring_ff,junction_ff,gates"
    rows = {row[0]: row[1:] for row in (line.split(",") for line in lines[3:])}
    assert list(rows) == ["A", "Y"]
    # A: C0 0.12 + C1 0.3; Y: C0 0.12 + C2 0.25 + C3 0.1; A drives both gates
    assert float(rows["A"][0]) == pytest.approx(0.42, abs=1e-4)
    assert float(rows["Y"][0]) == pytest.approx(0.47, abs=1e-4)
    assert (int(rows["A"][2]), int(rows["Y"][2])) == (2, 0)
    # Y holds both drains, A no diffusion
    assert float(rows["A"][1]) == 0
    assert float(rows["Y"][1]) > 0


def test_command_fails_on_a_missing_cell(tmp_path, capsys):
    assert wiring.main([str(tmp_path), str(tmp_path), "ember_fadb_1"]) == 1
    assert "cannot read" in capsys.readouterr().err


# junction against ngspice

def junction_deck(device, corner):
    """Drain-to-bulk capacitance at zero bias from the AC current of the
    drain, with the extracted area and perimeter and then with both made
    negligible."""
    sizes = device.sizes
    lines = [f"* drain junction of {device.name} of the inverter case, corner {corner.name}",
             *corners.model_lines(corner),
             f".param area={sizes['ad']:.6g} perimeter={sizes['pd']:.6g}",
             "vdrain d 0 0 ac 0",
             "vgate g 0 0",
             "vsource s 0 0",
             "vbulk b 0 0 ac 1",
             f"xdevice d g s b {device.model} w={sizes['w']:.6g} l={sizes['l']:.6g} "
             f"ad={{area}} pd={{perimeter}} as={sizes['as']:.6g} ps={sizes['ps']:.6g} "
             "pre_layout=0",
             ".control"]
    for label in ("extracted", "negligible"):
        if label == "negligible":
            lines += ["alterparam area=1e-24", "alterparam perimeter=1e-12", "reset"]
        lines += ["ac lin 1 1meg 1meg",
                  "let farads = abs(imag(i(vdrain))) / (2 * pi * 1e6)",
                  f"echo \"{label} = $&farads\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured(log, label):
    found = re.findall(rf"^{label} = (\S+)$", log, re.MULTILINE)
    assert len(found) == 1, f"ngspice gave {len(found)} '{label}' lines"
    value = float(found[0])
    assert value > 0, f"{label} = {found[0]}"
    return value


@pytest.mark.parametrize("name", ["X0", "X1"])
def test_drain_junction_agrees_with_ngspice(name, tmp_path, kit_junctions):
    device = next(device for device in wiring.read(INVERTER).devices if device.name == name)
    corner = corners.load(names=["tt"])[0]
    log = spice.run(tmp_path / name, junction_deck(device, corner))
    spice.check_log(log, [])
    extracted, negligible = measured(log, "extracted"), measured(log, "negligible")

    sizes = device.sizes
    bottom, sidewall, gate_edge = kit_junctions[device.model].parts(sizes["ad"], sizes["pd"],
                                                                    sizes["w"])
    formula = bottom + sidewall + gate_edge
    print(f"{name} {device.model}: ngspice {extracted * 1e15:.4f} fF, negligible "
          f"{negligible * 1e15:.4f} fF, difference {(extracted - negligible) * 1e15:.4f} fF; "
          f"formula {formula * 1e15:.4f} fF, of which gate edge {gate_edge * 1e15:.4f} fF")
    assert extracted == pytest.approx(formula, rel=TOLERANCE)
    assert extracted - negligible == pytest.approx(bottom + sidewall, rel=TOLERANCE)
    # the gate-edge term stays when the area and perimeter go
    assert negligible == pytest.approx(gate_edge, rel=TOLERANCE)
