"""View writers on good and garbled netlists"""

import re
import types
from pathlib import Path

import pytest

from ember.char import liberty
from ember.netlist import NetlistError, parse
from ember.views import cdl, lef, verilog

CASES = Path(__file__).parent / "cases"


def load(path):
    """A case file: '* ports NAME:direction ...', '* error TEXT', then the netlist."""
    text = path.read_text()
    ports = re.search(r"^\* ports (.+)$", text, re.M).group(1).split()
    error = re.search(r"^\* error (.+)$", text, re.M)
    names = [port.split(":")[0] for port in ports]
    directions = dict(port.split(":") for port in ports if ":" in port)
    return names, directions, text, error.group(1) if error else None


def cell_from(path, function=None):
    names, directions, text, _ = load(path)
    netlist = parse(path.stem, names, text, directions)
    return types.SimpleNamespace(__name__="tests.cases." + path.stem, NAME=path.stem,
                                 NETLIST=netlist, FUNCTION=function or {"Y": "!A"},
                                 WIDTH=1.44, KIND="logic")


GARBLED = sorted(path for path in CASES.glob("netlist_*.sp") if load(path)[3])


def test_there_are_garbled_cases():
    print(f"{len(GARBLED)} garbled netlists")
    assert len(GARBLED) >= 8


@pytest.mark.parametrize("path", GARBLED, ids=lambda path: path.stem)
def test_garbled_netlist_is_refused(path):
    names, directions, text, error = load(path)
    print(f"{path.name}: expecting '{error}'")
    with pytest.raises(NetlistError) as caught:
        parse(path.stem, names, text, directions)
    assert error in str(caught.value)
    assert path.stem in str(caught.value)


def test_good_netlist_writes_cdl():
    cell = cell_from(CASES / "netlist_inverter.sp")
    text = cdl.text(cell)
    print(text)
    assert ".SUBCKT netlist_inverter A Y VDD VSS" in text
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=0.800u l=0.130u" in text
    assert "MP0 Y A VDD VDD sg13_lv_pmos w=1.200u l=0.130u" in text
    assert text.splitlines()[0].startswith("* Written by")


def test_a_fingered_device_is_one_cdl_line_with_its_total_width():
    cell = cell_from(CASES / "netlist_fingers.sp")
    print(f"fingers: {[(d.name, d.width, d.fingers) for d in cell.NETLIST.devices]}")
    assert [device.fingers for device in cell.NETLIST.devices] == [2, 2]
    lines = [line for line in cdl.text(cell).splitlines() if line.startswith("M")]
    print("\n".join(lines))
    assert lines == ["MN1 Y A VSS VSS sg13_lv_nmos w=1.200u l=0.130u ng=2",
                     "MP1 Y A VDD VDD sg13_lv_pmos w=1.800u l=0.130u ng=2"]


def test_a_device_line_without_ng_has_one_finger():
    cell = cell_from(CASES / "netlist_inverter.sp")
    assert [device.fingers for device in cell.NETLIST.devices] == [1, 1]
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=0.800u l=0.130u ng=1" in cdl.text(cell)


def test_cdl_refuses_fingers_damaged_after_reading():
    cell = cell_from(CASES / "netlist_fingers.sp")
    cell.NETLIST.devices[0].fingers = 0
    print("ng set to 0 after parsing")
    with pytest.raises(NetlistError, match="no finger count"):
        cdl.text(cell)


def test_cdl_refuses_a_netlist_damaged_after_reading():
    cell = cell_from(CASES / "netlist_inverter.sp")
    cell.NETLIST.devices[0].width = 0.1
    print("width set to 0.1 um after parsing")
    with pytest.raises(NetlistError, match="below"):
        cdl.text(cell)


def test_verilog_of_a_good_netlist():
    cell = cell_from(CASES / "netlist_inverter.sp")
    text = verilog.text(cell)
    print(text)
    assert "module netlist_inverter (A, Y);" in text
    assert "assign Y = ~A;" in text


def test_verilog_delays_of_a_full_adder_come_from_the_default_arcs():
    from ember.cells import fadb

    library = liberty.read(CASES / "verilog_fadb_arcs.lib")
    text = verilog.text(fadb, library)
    print(text)
    assert "module ember_fadb_1 (A, B, CI, S, CO);" in text
    assert "assign S = (A ^ B) ^ CI;" in text
    assert "assign CO = (A & B) | (CI & (A ^ B));" in text

    # every side-state arc of the case holds 0.9 ns or more, every default arc less
    paths = re.findall(r"^    \((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);$", text, re.M)
    assert paths == [("A", "S", "0.121", "0.112"), ("B", "S", "0.123", "0.114"),
                     ("CI", "S", "0.095", "0.087"), ("A", "CO", "0.104", "0.098"),
                     ("B", "CO", "0.106", "0.097"), ("CI", "CO", "0.083", "0.079")]


@pytest.mark.parametrize("function, written", [
    ("!A", "~A"),
    ("!(A*B)", "~(A & B)"),
    ("A*B^C", "A & (B ^ C)"),
    ("A+B*C", "A | (B & C)"),
])
def test_verilog_keeps_liberty_precedence(function, written):
    found = verilog.expression(function, ["A", "B", "C"], "case")
    print(f"{function} -> {found}")
    assert found == written


@pytest.mark.parametrize("function, error", [
    ("!B", "names B, not an input"),
    ("!A#", "cannot read the function"),
])
def test_verilog_refuses_a_bad_function(function, error):
    print(f"function {function!r}")
    cell = cell_from(CASES / "netlist_inverter.sp", {"Y": function})
    with pytest.raises(NetlistError, match=error):
        verilog.text(cell)


def test_verilog_refuses_an_output_with_no_function():
    cell = cell_from(CASES / "netlist_inverter.sp", {"X": "A"})
    with pytest.raises(NetlistError, match="output Y has no function"):
        verilog.text(cell)


def test_lef_refuses_a_layout_without_a_pin():
    cell = cell_from(CASES / "netlist_inverter.sp")
    canvas = types.SimpleNamespace(pins={"A": [], "VDD": [], "VSS": []}, metal={})
    print("layout without a Y pin")
    with pytest.raises(NetlistError, match="no pin for Y"):
        lef.text(cell, canvas)


def test_lef_refuses_a_pin_the_netlist_lacks():
    cell = cell_from(CASES / "netlist_inverter.sp")
    canvas = types.SimpleNamespace(pins={"A": [], "Y": [], "Z": [], "VDD": [], "VSS": []},
                                   metal={})
    with pytest.raises(NetlistError, match="pins Z"):
        lef.text(cell, canvas)
