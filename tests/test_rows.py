"""Fingers and series pairs of the channel rows"""

import re
from pathlib import Path

import pytest

from ember.cells import fadb, fadb_core
from ember.layout import channel, placement, rows
from ember.layout.channel import ChannelError
from ember.layout.primitives import SMALLEST_WIDTH
from ember.netlist import parse

CASES = Path(__file__).parent / "cases"
ROW_CASES = sorted(CASES.glob("rows_*.sp"))


def field(text, key):
    found = re.search(rf"^\* {key} (.+)$", text, re.M)
    return found.group(1) if found else None


def load(path):
    """A case file: ports, the largest widths, both rows, then either the
    slot widths or an error, then the netlist."""
    text = path.read_text()
    ports = field(text, "ports").split()
    names = [port.split(":")[0] for port in ports]
    directions = dict(port.split(":") for port in ports)
    netlist = parse(path.stem, names, text, directions)
    largest = {kind: float(width) for kind, width in
               (word.split("=") for word in field(text, "largest").split())}
    widths = field(text, "widths")
    if widths:
        widths = {name: float(width) for name, width in
                  (word.split("=") for word in widths.split())}
    return netlist, largest, field(text, "nmos"), field(text, "pmos"), widths, field(text, "error")


def test_every_row_case_is_good_or_garbled():
    print(f"{len(ROW_CASES)} row cases")
    assert len(ROW_CASES) >= 8
    for path in ROW_CASES:
        _, _, _, _, widths, error = load(path)
        assert bool(widths) != bool(error), path.name


@pytest.mark.parametrize("path", ROW_CASES, ids=lambda path: path.stem)
def test_row_case(path):
    netlist, largest, nmos, pmos, widths, error = load(path)
    print(f"{path.name}: {nmos} / {pmos}")
    if error:
        print(f"expecting '{error}'")
        with pytest.raises(ChannelError) as caught:
            rows.slot_devices(netlist.devices, nmos, pmos, largest)
        print(f"refused: {caught.value}")
        assert error in str(caught.value)
        return
    found = rows.slot_devices(netlist.devices, nmos, pmos, largest)
    print({name: device.width for name, device in found.items()})
    assert {name: device.width for name, device in found.items()} == widths
    for device in netlist.devices:
        finger = found[device.name]
        assert (finger.drain, finger.gate, finger.source) == (device.drain, device.gate,
                                                               device.source)


def test_fingers_are_drawn_with_their_slot_widths():
    netlist, largest, nmos, pmos, _, _ = load(CASES / "rows_fingers.sp")
    every = rows.slot_devices(netlist.devices, nmos, pmos, largest)
    slots = channel.parse_rows(nmos, pmos)
    channel.place(slots, every, [])
    drawn = channel.draw_rows(channel.Plan(), slots, every)
    narrow = sorted({width for (_, row), (_, _, width) in drawn.items() if row == 0})
    print(f"NMOS node widths beside the fingers: {narrow}")
    assert narrow == [0.6]


def test_the_adder_rows_draw_every_device_at_its_own_width():
    every = fadb_core.NETLIST.devices + fadb.NETLIST.devices
    drawn = placement.evaluate(fadb.placement_spec(), fadb.ORDER)
    found = rows.slot_devices(every, drawn.nmos, drawn.pmos, fadb.LARGEST)
    print(f"{len(found)} devices, one slot each")
    assert {name: device.width for name, device in found.items()} == \
        {device.name: device.width for device in every}


def test_a_gate_column_needs_a_gate_in_both_rows():
    netlist, largest, _, _, _, _ = load(CASES / "rows_largest.sp")
    with pytest.raises(ChannelError, match="one row only"):
        rows.slot_devices(netlist.devices, "VSS MN1 Y", "VDD - Y", largest)


@pytest.mark.parametrize("kind, tied, rail", [("nmos", "VDD", "VSS"), ("pmos", "VSS", "VDD")])
def test_a_weak_device_is_a_series_pair(kind, tied, rail):
    name = "MN5" if kind == "nmos" else "MP5"
    pair = rows.series_pair(name, "Z", "B", rail, kind, 0.20)
    print("\n".join(pair.lines))
    print(pair.row)
    netlist = parse("pair", ["B", "Z", "VDD", "VSS"], "\n".join(pair.lines),
                    {"B": "input", "Z": "output", "VDD": "inout", "VSS": "inout"})
    outer, inner = netlist.devices
    assert (outer.name, outer.drain, outer.gate, outer.source) == (f"{name}_t", "Z", tied,
                                                                   f"{name}_s")
    assert (inner.name, inner.drain, inner.gate, inner.source) == (name, f"{name}_s", "B", rail)
    assert {device.kind for device in netlist.devices} == {kind}
    assert [device.width for device in netlist.devices] == [SMALLEST_WIDTH, SMALLEST_WIDTH]
    assert pair.row == f"Z {name}_t:tie - {name} {rail}"


def test_tied_gates_reach_their_supplies_on_tracks():
    weak_n = rows.series_pair("MN5", "Z", "B", "VSS", "nmos", 0.20)
    weak_p = rows.series_pair("MP5", "Z", "B", "VDD", "pmos", 0.20)
    text = (CASES / "netlist_fingers.sp").read_text() + "\n".join(weak_n.lines + weak_p.lines)
    netlist = parse("pairs", ["A", "B", "Y", "Z", "VDD", "VSS"], text,
                    {"A": "input", "B": "input", "Y": "output", "Z": "output",
                     "VDD": "inout", "VSS": "inout"})
    nmos = "VSS:tie MN1 Y MN1 VSS | " + weak_n.row
    pmos = "VDD MP1 Y MP1 VDD | " + weak_p.row.replace(" VDD", " VDD:tie")
    print(f"{nmos} / {pmos}")
    every = rows.slot_devices(netlist.devices, nmos, pmos, fadb.LARGEST)
    slots = channel.parse_rows(nmos, pmos)
    channel.place(slots, every, [])
    drawn = channel.draw_rows(channel.Plan(), slots, every)
    assignment = channel.assign(channel.columns(slots, every, drawn), channel.heights())
    spans = channel.draw_routes(channel.Plan(), slots, every, drawn, assignment)
    print(f"tracks {assignment}, Via1 x {spans}")
    assert {"VDD:tie", "VSS:tie"} <= set(assignment)
    assert assignment["VDD:tie"] + channel.STACK_CLEARANCE <= assignment["VSS:tie"] + 1e-9
    # each tie track has a Via1 on its supply node as well as on the tied gate
    assert slots[0].x in spans["VSS:tie"] and slots[-1].x in spans["VDD:tie"]
    tied = next(slot.x for slot in slots if slot.bottom == "MN5_t")
    assert tied in spans["VSS:tie"] and tied in spans["VDD:tie"]


@pytest.mark.parametrize("width", [SMALLEST_WIDTH, 0.40])
def test_a_device_at_the_smallest_contacted_width_is_no_series_pair(width):
    print(f"w = {width} um")
    with pytest.raises(ChannelError, match="at or above the smallest contacted width"):
        rows.series_pair("MN5", "Z", "B", "VSS", "nmos", width)


def test_a_pair_below_the_kit_width_or_of_no_kind_is_refused():
    with pytest.raises(ChannelError, match="below the kit"):
        rows.series_pair("MN5", "Z", "B", "VSS", "nmos", 0.14)
    with pytest.raises(ChannelError, match="unknown device kind"):
        rows.series_pair("MN5", "Z", "B", "VSS", "nfet", 0.20)
