"""Router access to the pins of cells with Metal2 inside"""

import pytest

from ember import cells, template as t
from ember.layout import primitives as p
from ember.views import gds

# a router's Metal2 landing on a Via1, and Mn.b to any other Metal2
LANDING = (0.20, 0.29)
SPACE = 0.21


def free_crossings(canvas, pin):
    """Crossings of a pin at which a router's Via1 and Metal2 landing keep
    Mn.b from the Metal2 of every other net."""
    others = [box for net, boxes in canvas.metal2.items() if net != pin for box in boxes]
    found = []
    for box in canvas.pins[pin]:
        for x, y in p.pin_crossings(box, canvas.width):
            land = (x - LANDING[0] / 2, y - LANDING[1] / 2, x + LANDING[0] / 2, y + LANDING[1] / 2)
            if not any(b[0] - SPACE < land[2] and land[0] < b[2] + SPACE and
                       b[1] - SPACE < land[3] and land[1] < b[3] + SPACE for b in others):
                found.append((x, y))
    return found


def test_free_crossings_see_other_metal2_in_both_orders():
    class Drawn:
        width = 1.44
        pins = {"A": [(0.135, 0.3, 0.345, 3.0)]}
        metal2 = {"X": [(0.0, 1.16, 1.44, 1.36)], "A": [(0.0, 2.0, 1.44, 2.2)]}

    found = free_crossings(Drawn, "A")
    print(f"free crossings: {found}")
    assert (0.24, 1.26) not in found and (0.24, 0.84) not in found
    assert (0.24, 2.1) in found
    Drawn.metal2 = {"A": [(0.0, 1.16, 1.44, 1.36)], "X": [(0.0, 2.0, 1.44, 2.2)]}
    found = free_crossings(Drawn, "A")
    assert (0.24, 1.26) in found and (0.24, 2.1) not in found


@pytest.mark.parametrize("cell", [cell for cell in cells.ROW_CELLS
                                  if cell.KIND in ("logic", "latch")],
                         ids=lambda cell: cell.NAME)
def test_every_pin_is_reachable(cell):
    canvas = gds.build(cell)
    for pin in canvas.pins:
        if pin in ("VDD", "VSS"):
            continue
        free = free_crossings(canvas, pin)
        own = canvas.metal2.get(pin, [])
        print(f"{cell.NAME} {pin}: {len(free)} free crossings, {len(own)} Metal2 shapes of its own")
        # two ways in: two free crossings, or one and the pin's own Metal2,
        # or the pin's own Metal2 across at least two Metal2 tracks
        reach = len(free) + sum(len([x for x in t.m2_tracks_in(canvas.width)
                                     if box[0] + 0.1 <= x <= box[2] - 0.1]) for box in own)
        assert reach >= 2, f"{cell.NAME} {pin}"
