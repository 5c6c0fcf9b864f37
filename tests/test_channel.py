"""Metal2 tracks of the channel router"""

import pytest

from ember.cells import fadb
from ember.layout import channel
from ember.layout.channel import ChannelError, Column, assign


def node(x, bottom, top):
    return Column(x, "node", bottom, top, channel.LOWEST_VIA, channel.HIGHEST_VIA)


def two_nets():
    # A on columns 0 and 2, B on columns 1 and 3: their spans overlap
    return [node(0.0, "A", None), node(0.39, "B", None), node(0.78, "A", None),
            node(1.17, "B", None)]


def test_overlapping_nets_take_heights_a_metal2_pitch_apart():
    print("two overlapping nets on heights 0.41 apart")
    found = assign(two_nets(), [1.0, 1.41])
    assert abs(found["A"] - found["B"]) >= channel.M2_PITCH - 1e-9


def test_overlapping_nets_just_inside_a_pitch_are_refused():
    print("two overlapping nets on heights 0.405 apart")
    with pytest.raises(ChannelError):
        assign(two_nets(), [1.0, 1.405])


def test_nets_far_apart_share_a_height():
    columns = [node(0.0, "A", None), node(0.39, "A", None), node(2.0, "B", None),
               node(2.39, "B", None)]
    assert assign(columns, [1.0]) == {"A": 1.0, "B": 1.0}


def test_nets_just_inside_the_clearance_do_not_share_a_height():
    gap = channel.NET_CLEARANCE - 0.005
    columns = [node(0.0, "A", None), node(0.39, "A", None), node(0.39 + gap, "B", None),
               node(0.78 + gap, "B", None)]
    with pytest.raises(ChannelError):
        assign(columns, [1.0])


@pytest.mark.parametrize("apart, fits", [(0.47, True), (0.465, False)])
def test_two_stubs_of_one_column(apart, fits):
    print(f"bottom net under top net, {apart} um apart")
    columns = [node(0.0, "N", "P"), node(1.0, "N", None), node(1.0 + 0.51, "P", None)]
    heights = [1.0, 1.0 + apart]
    if fits:
        assert assign(columns, heights) == {"N": 1.0, "P": 1.0 + apart}
    else:
        with pytest.raises(ChannelError):
            assign(columns, heights)


def test_the_top_net_of_a_column_never_runs_under_its_bottom_net():
    columns = [node(0.0, "N", "P"), node(1.0, "N", None), node(1.51, "P", None)]
    found = assign(columns, [1.0, 1.5, 2.0])
    assert found["P"] > found["N"]


def test_rows_of_different_lengths_are_refused():
    with pytest.raises(ChannelError):
        channel.parse_rows("A M1 B", "A M2")


def test_misaligned_breaks_are_refused():
    with pytest.raises(ChannelError):
        channel.parse_rows("A M1 B | C M3 D", "A M2 B C M4 D -")


def test_adder_plan_keeps_every_rule():
    plan = fadb.layout_plan()
    assignment, spans = plan.assignment, plan.spans
    routed = channel.routed_nets(channel.columns(plan.slots, fadb.devices(), plan.rows))
    assert set(assignment) == set(routed)
    nets = sorted(spans)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            (a0, a1), (b0, b1) = routed[first], routed[second]
            if a0 - channel.NET_CLEARANCE < b1 and b0 - channel.NET_CLEARANCE < a1:
                assert abs(assignment[first] - assignment[second]) >= channel.M2_PITCH - 1e-9


def split(x, bottom, top):
    return Column(x, "half", bottom, top, channel.LOWEST_VIA, channel.HIGHEST_VIA)


def test_opposite_stacking_needs_a_second_track():
    # G under GN in one split column and GN under G in the next, both nets
    # also on a node column
    one = [split(0.0, "G", "GN"), split(0.78, "GN", "G"), node(1.56, "G", "G"),
           node(2.07, "GN", "GN")]
    print("one track each")
    with pytest.raises(ChannelError):
        assign(one, channel.heights())
    two = [split(0.0, "G", "GN"), split(0.78, "GN", "G:2"), node(1.56, "G", "G:2"),
           node(2.07, "GN", "GN")]
    found = assign(two, channel.heights())
    print(f"second track for G: {found}")
    assert found["G"] < found["GN"] < found["G:2"]


def test_fixed_candidates_come_first():
    columns = [node(0.0, "A", None), node(0.39, "A", None)]
    found = assign(columns, channel.heights(), {"A": [channel.HIGHEST_VIA]})
    print(found)
    assert found == {"A": channel.HIGHEST_VIA}


@pytest.mark.parametrize("apart, legal", [(0.41, True), (0.405, False)])
def test_via_gap_side_by_side(apart, legal):
    print(f"two Via1 centres {apart} um apart in x")
    gap = channel.via_gap(0.0, 1.0, apart, 1.0)
    assert gap == pytest.approx(apart - 0.19)
    assert (gap >= 0.22 - 1e-9) == legal


def test_via_gap_is_corner_to_corner_and_symmetric():
    print("diagonal Via1 squares: corner-to-corner distance, in both orders")
    gap = channel.via_gap(0.0, 0.0, 0.35, 0.35)
    assert gap == pytest.approx((2 * 0.16 ** 2) ** 0.5)
    assert channel.via_gap(0.35, 0.35, 0.0, 0.0) == gap
    assert channel.via_gap(0.0, 0.0, 0.1, 0.5) == pytest.approx(0.31)


def crowded():
    # A, B and C overlap in x and all reach 0.455 to 1.9; D lies apart
    columns = []
    for net in ("A", "B", "C"):
        columns += [Column(0.1 * len(columns), "node", net, None, 0.455, 1.9),
                    Column(2.0 + 0.1 * len(columns), "node", net, None, 0.455, 1.9)]
    return columns + [node(6.0, "D", None), node(6.39, "D", None)]


def test_conflict_names_the_nets_that_fail_together():
    print("three overlapping nets, two heights: all three fail, D is left out")
    assert channel.conflict(crowded(), [1.0, 1.41]) == (["A", "B", "C"], False)
    assert channel.conflict(list(reversed(crowded())), [1.0, 1.41]) == (["A", "B", "C"], False)


def test_conflict_is_empty_when_every_net_fits():
    print("three overlapping nets, three heights a pitch apart")
    assert channel.conflict(crowded(), [1.0, 1.41, 1.82]) == ([], False)


def test_conflict_keeps_the_smallest_failing_set():
    print("A and B both need 1.0; C fits anywhere")
    columns = [Column(0.0, "node", "A", None, 0.455, 1.0), Column(1.0, "node", "A", None, 0.455, 1.0),
               Column(0.2, "node", "B", None, 0.455, 1.0), Column(1.2, "node", "B", None, 0.455, 1.0),
               node(0.4, "C", None), node(1.4, "C", None)]
    assert channel.conflict(columns, [1.0, 1.5, 2.0]) == (["A", "B"], False)


def gate_rows(nmos, pmos, devices):
    from ember.netlist import Device
    every = {name: Device(name, kind, drain, gate, source, "VSS", 0.5, 0.13)
             for name, kind, drain, gate, source in devices}
    slots = channel.parse_rows(nmos, pmos)
    channel.place(slots, every, [])
    return slots, every


def test_a_gate_on_a_net_that_no_other_column_reaches_is_refused():
    print("MN1's gate on Z, which nothing else holds")
    slots, every = gate_rows("Y MN1 VSS MN2 Y", "Y MP1 VDD MP2 Y",
                             [("MN1", "nmos", "Y", "Z", "VSS"), ("MP1", "pmos", "Y", "A", "VDD"),
                              ("MN2", "nmos", "Y", "A", "VSS"), ("MP2", "pmos", "Y", "A", "VDD")])
    rows = channel.draw_rows(channel.Plan(), slots, every)
    columns = channel.columns(slots, every, rows)
    with pytest.raises(ChannelError, match="MN1: its gate is on Z"):
        channel.check_gates(slots, every, columns, {})


def test_a_pin_net_on_its_own_gate_column_is_drawn_and_elsewhere_refused():
    devices = [("MN1", "nmos", "Y", "A", "VSS"), ("MP1", "pmos", "Y", "A", "VDD"),
               ("MN2", "nmos", "Y", "B", "VSS"), ("MP2", "pmos", "Y", "A", "VDD")]
    slots, every = gate_rows("Y MN1 VSS MN2 Y", "Y MP1 VDD MP2 Y", devices)
    rows = channel.draw_rows(channel.Plan(), slots, every)
    columns = channel.columns(slots, every, rows)
    print("pin B drawn over slot 3, where MN2 holds it under MP2's A")
    with pytest.raises(ChannelError, match="MN2: its gate is on pin B"):
        channel.check_gates(slots, every, columns, {"B": 1, "A": 1})
    with pytest.raises(ChannelError, match="pin B is drawn over slot 3, where the gates of "
                                           "MN2 and MP2 hold B and A"):
        channel.check_pins(slots, every, {"B": 3})
    print("pin A over slot 1, whose two gates hold it")
    channel.check_pins(slots, every, {"A": 1})
