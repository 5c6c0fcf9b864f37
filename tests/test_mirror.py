"""Output pins and group orders of the mirror adders"""

import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from ember import template as t
from ember.cells import famir, mirror
from ember.layout import channel, placement
from ember.layout.placement import PlacementError
from ember.netlist import Device

CASES = Path(__file__).parent / "cases"
PINS = tomllib.loads((CASES / "mirror_pins.toml").read_text())["case"]
CELL = SimpleNamespace(NAME="pins", WIDTH=10 * t.SITE_WIDTH)
DEVICES = {"N1": Device("N1", "nmos", "d", "A", "s", "VSS", 0.31, 0.13),
           "P1": Device("P1", "pmos", "d", "A", "s", "VDD", 0.31, 0.13)}

# an order of the mirror adder's groups that fits in 32 sites and puts S
# one gate pitch left of a gate column, off its track
CROWDED = [("co_inverter", True, True), ("co_first", False, False),
           ("s_inverter", False, False), ("sum_parallel", True, True),
           ("sum_series", False, False), ("co_second", True, True),
           ("carry_series", True, True), ("carry_parallel", True, True)]


def slots_of(case):
    slots = channel.parse_rows(case["nmos"], case["pmos"])
    if len(case["x"]) != len(slots):
        pytest.fail(f"case {case['name']}: {len(case['x'])} x values for {len(slots)} slots")
    for slot, x in zip(slots, case["x"]):
        slot.kind = "gate" if slot.bottom in DEVICES or slot.top in DEVICES else "node"
        slot.x = x
    return slots


def test_break_room_leaves_the_pin_its_reach():
    # a node across a break stands 0.51 um away; its stub and M1.b take 0.26
    assert mirror.BREAK_ROOM == pytest.approx(0.25)
    assert mirror.BREAK_ROOM - mirror.PIN_REACH == pytest.approx(0.145)


@pytest.mark.parametrize("case", [case for case in PINS if "error" not in case],
                         ids=lambda case: case["name"])
def test_output_pin_beside_its_neighbour(case):
    said = mirror.crowded_pin(CELL, slots_of(case), DEVICES)
    print(f"{case['name']}: {said or 'drawn'}")
    if case["refused"]:
        assert said is not None and said.startswith(f"pin {case['refused']} at x = ")
    else:
        assert said is None


@pytest.mark.parametrize("case", [case for case in PINS if "error" in case],
                         ids=lambda case: case["name"])
def test_output_pin_without_a_column_is_an_error(case):
    with pytest.raises(PlacementError, match=case["error"]):
        mirror.crowded_pin(CELL, slots_of(case), DEVICES)


def test_the_adder_refuses_a_crowded_order():
    spec = famir.placement_spec()
    with pytest.raises(PlacementError, match=r"ember_famir_1: pin S at x = [0-9.]+ reaches "
                                             r"its Metal2 track past the column"):
        placement.evaluate(spec, CROWDED)

    # the same order without the hook fits and is not refused for its width
    spec.refuse = None
    assert placement.evaluate(spec, CROWDED).right <= famir.WIDTH + 1e-9


def test_the_start_order_routes(monkeypatch):
    spec = famir.placement_spec()
    found = placement.evaluate(spec, famir.START)
    print(f"START needs {found.right:.3f} um of {famir.WIDTH:.3f} um")
    print(f"NMOS {found.nmos}")
    print(f"PMOS {found.pmos}")
    assert placement.routable(spec, found)

    # draw the plan of the START order, whatever order the cell now holds
    monkeypatch.setattr(famir, "ORDER", famir.START)
    famir.layout_plan.cache_clear()
    try:
        plan = famir.layout_plan()
    finally:
        famir.layout_plan.cache_clear()
    routed = channel.routed_nets(channel.columns(plan.slots, mirror.devices(famir), plan.rows))
    print(f"tracks: {sorted(plan.assignment.items())}")
    assert set(routed) <= set(plan.assignment)
    assert plan.pins.keys() == {"A", "B", "CI", "S", "CO"}
