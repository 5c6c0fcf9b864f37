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
