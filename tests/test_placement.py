"""Placement search of device groups for short nets"""

import pytest

from ember import template as t
from ember.cells import fadb
from ember.layout import channel, placement
from ember.layout.placement import Group, PlacementError, Spec
from ember.netlist import Device


def device(name, gate, kind="nmos"):
    bulk = "VSS" if kind == "nmos" else "VDD"
    return Device(name, kind, "d", gate, "s", bulk, 0.31, 0.13)


# Three one-gate groups: an inverter pair on X, a pass device from X to W,
# and one from W to Y. W is the weak net.
DEVICES = {name: device(name, gate, kind) for name, gate, kind in (
    ("N1", "IN", "nmos"), ("P1", "IN", "pmos"), ("N2", "G", "nmos"), ("P2", "G", "pmos"),
    ("N3", "G", "nmos"), ("P3", "G", "pmos"))}
GROUPS = [Group.of("inv", "X N1 VSS", "X P1 VDD"),
          Group.of("first", "X N2 W", "X P2 W"),
          Group.of("second", "W N3 Y", "W P3 Y")]


def toy(width=20.0):
    return Spec("toy", GROUPS, DEVICES, ("W",), (), width, 0.18)


def test_objective_of_a_small_case_by_hand():
    # inv | first, then second shares the W column with first:
    #   slots X N1 VSS | X N2 W N3 Y at x = 0.33 0.72 1.11 | 1.62 2.01 2.40 2.79 3.18
    # W sits on one column only (2.40), so it has no span; X spans 0.33 to
    # 1.62 = 1.29 um; G spans the gates of N2 and N3, 2.01 to 2.79 = 0.78 um.
    order = [("inv", False, False), ("first", False, False), ("second", False, False)]
    found = placement.evaluate(toy(), order)
    assert found.nmos == "X N1 VSS | X N2 W N3 Y"
    assert [slot.x for slot in found.slots] == pytest.approx(
        [0.33, 0.72, 1.11, 1.62, 2.01, 2.40, 2.79, 3.18])
    assert found.spans == pytest.approx({"X": 1.29, "G": 0.78})
    # weak nets, inputs, every net, in 0.005 um steps
    assert found.objective == (0, 0, round((1.29 + 0.78) / 0.005))


def test_a_worse_order_costs_more_by_hand():
    # first mirrored: X N1 VSS | W N2 X | W N3 Y, with W on 1.62 and 2.91
    # (X at 2.40, then a break of 0.51): W spans 1.29 um
    order = [("inv", False, False), ("first", True, True), ("second", False, False)]
    found = placement.evaluate(toy(), order)
    assert found.nmos == "X N1 VSS | W N2 X | W N3 Y"
    assert found.spans["W"] == pytest.approx(2.91 - 1.62)
    assert found.objective[0] == round(1.29 / 0.005)


# the best order of the small case: X shared by the inverter and the first
# pass device, W by both pass devices, so that only G needs a track
BEST = [("inv", True, True), ("first", False, False), ("second", False, False)]


def test_an_order_and_its_mirror_tie_and_the_rule_picks_one():
    mirrored = placement.mirror(BEST)
    one, other = placement.evaluate(toy(), BEST), placement.evaluate(toy(), mirrored)
    assert one.nmos == "VSS N1 X N2 W N3 Y"
    assert one.objective == other.objective == (0, 0, round(0.78 / 0.005))
    # the tie rule keeps the order whose key sorts first, whichever comes first
    assert placement.better(one, other) is True
    assert placement.better(other, one) is False
    for start in (BEST, mirrored):
        assert placement.search(toy(), start=start, evaluations=500).best.order == BEST


def test_the_better_order_found_second_is_kept():
    worse = [("inv", False, False), ("first", True, True), ("second", False, False)]
    found = placement.search(toy(), start=worse, evaluations=500)
    assert found.found_at > 1
    assert found.best.objective[0] == 0
    assert placement.better(found.best, placement.evaluate(toy(), worse))


def test_the_search_stops_at_its_count_and_keeps_its_start():
    worse = [("inv", False, False), ("first", True, True), ("second", False, False)]
    found = placement.search(toy(), start=worse, evaluations=1)
    assert found.evaluations == 1
    assert found.best.order == worse


def test_the_search_is_the_same_on_every_run():
    # from the drawn order, then from random starts
    first = placement.search(fadb.placement_spec(), start=fadb.ORDER, evaluations=400)
    second = placement.search(fadb.placement_spec(), start=fadb.ORDER, evaluations=400)
    assert first.best.order == second.best.order
    assert first.found_at == second.found_at


def test_a_search_of_no_evaluation_is_refused():
    with pytest.raises(PlacementError, match="at least one"):
        placement.search(toy(), evaluations=0)


# an order of the adder's groups that needs 13.5 to 13.9 um: more than 28
# sites (13.44 um) and no more than 29 (13.92 um)
WIDE = [("co_stage", False, False), ("pairs", False, False), ("stacks", False, False),
        ("sum", False, False), ("mux", False, False), ("s_stage", False, False)]


@pytest.mark.parametrize("sites, fits", [(28, False), (29, True)])
def test_an_order_wider_than_the_cell_is_refused(sites, fits):
    spec = fadb.placement_spec()
    spec.width = sites * t.SITE_WIDTH
    if fits:
        found = placement.evaluate(spec, WIDE)
        assert 28 * t.SITE_WIDTH < found.right <= 29 * t.SITE_WIDTH
    else:
        with pytest.raises(PlacementError, match=r"the rows need 13\.\d+ um, the cell is "
                                                 r"13\.440 um wide"):
            placement.evaluate(spec, WIDE)


def test_the_adder_never_widens_for_an_order_that_does_not_fit(monkeypatch):
    monkeypatch.setattr(fadb, "ORDER", WIDE)
    fadb.layout_plan.cache_clear()
    try:
        with pytest.raises(PlacementError, match="ember_fadb_1: the rows need"):
            fadb.layout_plan()
    finally:
        fadb.layout_plan.cache_clear()
    assert fadb.WIDTH == 28 * t.SITE_WIDTH


def test_drawing_the_adder_never_searches(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("the views searched")

    monkeypatch.setattr(placement, "search", refuse)
    fadb.layout_plan.cache_clear()
    try:
        plan = fadb.layout_plan()
    finally:
        fadb.layout_plan.cache_clear()
    assert [group for group, _, _ in fadb.ORDER] == [
        group for group, _, _ in placement.evaluate(fadb.placement_spec(), fadb.ORDER).order]
    assert plan.pins.keys() == {"A", "B", "CI", "S", "CO"}


def test_the_generated_order_names_its_generator():
    text = placement.order_path(fadb).read_text()
    assert text.splitlines()[0] == placement.HEADER.format(cell=fadb.NAME)
    found = placement.search(toy(), evaluations=50)
    written = placement.module_text(toy(), found)
    assert written.splitlines()[0] == placement.HEADER.format(cell="toy")
    space = {}
    exec(written, space)
    assert space["ORDER"] == found.best.order


def test_the_adder_keeps_its_core_side_by_side():
    spec = fadb.placement_spec()
    split = [("mux", False, False), ("co_stage", False, False), ("pairs", False, False),
             ("stacks", False, False), ("sum", False, False), ("s_stage", False, False)]
    with pytest.raises(PlacementError, match="core are not side by side"):
        placement.evaluate(spec, split)


def test_an_order_that_the_cell_refuses_is_refused_with_its_reason():
    # refuse every order that puts the inverter's X node first
    spec = toy()
    spec.refuse = lambda slots: "X first" if slots[0].bottom == "X" else None
    with pytest.raises(PlacementError, match="^toy: X first$"):
        placement.evaluate(spec, [("inv", False, False), ("first", False, False),
                                  ("second", False, False)])
    assert placement.evaluate(spec, BEST).nmos == "VSS N1 X N2 W N3 Y"


def test_the_search_passes_over_refused_orders():
    spec = toy()
    spec.refuse = lambda slots: "the best order" if slots[0].bottom == "VSS" else None
    found = placement.search(spec, start=BEST, evaluations=500)
    print(f"kept {found.best.order}, {found.best.nmos}")
    assert found.best.order != BEST
    assert found.best.nmos.split()[0] != "VSS"


def test_an_order_must_name_every_group_once():
    with pytest.raises(PlacementError, match="the order names"):
        placement.evaluate(toy(), [("inv", False, False), ("first", False, False)])
    with pytest.raises(PlacementError, match="the order names"):
        placement.evaluate(toy(), [("inv", False, False), ("first", False, False),
                                   ("first", True, True)])


def test_an_input_with_no_column_of_its_own_is_refused():
    spec = Spec("toy", GROUPS, DEVICES, ("W",), ("Y",), 20.0, 0.18)
    # Y is on the NMOS row only
    groups = [Group.of("inv", "X N1 VSS", "X P1 VDD"), Group.of("first", "X N2 W", "X P2 W"),
              Group.of("second", "W N3 Y", "W P3 Z")]
    spec.groups = groups
    with pytest.raises(PlacementError, match="no column holds pin Y"):
        placement.evaluate(spec, [(group.name, False, False) for group in groups])


def test_groups_with_rows_of_different_lengths_are_refused():
    with pytest.raises(PlacementError, match="different lengths"):
        Group.of("bad", "X N1 VSS", "X P1")


def test_one_row_runs_on_where_only_it_shares_a_net():
    # the adder's mux and sum share CI in the PMOS row only
    groups = [group for group in fadb.GROUPS if group.name in ("mux", "sum")]
    nmos, pmos, owners = placement.arrange(groups, [("mux", False, False),
                                                    ("sum", False, False)])
    assert nmos == "CI MM1 COI MM3 A | CI MB1 SI MB4 HB"
    assert pmos == "A MM4 COI MM2 - = CI MB2 SI MB3 H"
    assert owners == ["mux"] * 5 + ["sum"] * 5


def test_both_rows_share_a_column_where_both_carry_one_net():
    nmos, pmos, owners = placement.arrange(GROUPS[1:], [("first", False, False),
                                                        ("second", False, False)])
    assert (nmos, pmos) == ("X N2 W N3 Y", "X P2 W P3 Y")
    assert owners == ["first"] * 3 + ["second"] * 2


def test_groups_of_different_parts_never_share_diffusion():
    groups = [Group.of("one", "X N2 W", "X P2 W", "core"),
              Group.of("two", "W N3 Y", "W P3 Y", "stage")]
    nmos, _, _ = placement.arrange(groups, [("one", False, False), ("two", False, False)])
    assert nmos == "X N2 W | W N3 Y"


# spreading of the weak nets' tracks

def node(x, bottom, top):
    return channel.Column(x, "node", bottom, top, channel.LOWEST_VIA, channel.HIGHEST_VIA)


def test_coupling_by_hand():
    # W over 0..1 and A over 0.5..2 at 0.5 um apart: overlap 0.5 + 0.29
    # (one landing), gap 0.5 - 0.2; weight 1 (W) + 0 (A)
    spans = {"W": (0.0, 1.0), "A": (0.5, 2.0)}
    cost = channel.coupling(spans, {"W": 1.0, "A": 1.5}, {"W": 1})
    assert cost == pytest.approx(0.79 / 0.3)
    # two weak nets count twice
    assert channel.coupling(spans, {"W": 1.0, "A": 1.5}, {"W": 1, "A": 1}) == pytest.approx(
        2 * 0.79 / 0.3)
    # apart in x, no cost
    assert channel.coupling({"W": (0.0, 1.0), "A": (2.0, 3.0)}, {"W": 1.0, "A": 1.5},
                            {"W": 1}) == 0


def test_spreading_moves_a_weak_track_away_from_its_neighbour():
    columns = [node(0.0, "W", None), node(0.39, "A", None), node(0.78, "W", None),
               node(1.17, "A", None)]
    heights = [1.0, 1.41, 1.82, 2.23]
    packed = channel.assign(columns, heights)
    spread = channel.assign(columns, heights, weights={"W": 1})
    assert abs(packed["W"] - packed["A"]) == pytest.approx(0.41)
    assert abs(spread["W"] - spread["A"]) == pytest.approx(1.23)


def test_spreading_picks_the_least_cost_in_both_name_orders():
    # the same case with the weak net named to sort after its neighbour
    columns = [node(0.0, "Z", None), node(0.39, "A", None), node(0.78, "Z", None),
               node(1.17, "A", None)]
    heights = [1.0, 1.41, 1.82, 2.23]
    spread = channel.assign(columns, heights, weights={"Z": 1})
    assert abs(spread["Z"] - spread["A"]) == pytest.approx(1.23)


@pytest.mark.parametrize("steps, decided", [(1, True), (0, False)])
def test_the_track_search_stops_undecided_past_its_count(monkeypatch, steps, decided):
    # one net on two columns and one height: one try decides it
    monkeypatch.setattr(channel, "ASSIGN_STEPS", steps)
    columns = [node(0.0, "W", None), node(0.39, "W", None)]
    if decided:
        assert channel.assign(columns, [1.0]) == {"W": 1.0}
    else:
        with pytest.raises(channel.ChannelError, match="undecided"):
            channel.assign(columns, [1.0])


def test_the_command_refuses_a_cell_without_groups(capsys):
    from ember import place

    assert place.main(["ember_inv_1"]) == 1
    assert place.main(["nokit_fa_1"]) == 1
    said = capsys.readouterr().err
    print(said)
    assert "ember_inv_1 has no device groups to place" in said
    assert "no cell named 'nokit_fa_1'" in said
