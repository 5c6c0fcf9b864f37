"""gdsfactory components of the library cells"""

import gdsfactory as gf

from ember import cells, tech
from ember.layout import primitives as p
from ember.layout.canvas import ComponentCanvas

# the canvas of each component that a factory below drew, for its pins
_canvases = {}


def _draw(name):
    """Draw a cell as a component with a port on each pin."""
    cell = cells.by_name(name)
    canvas = cells.draw(cell, ComponentCanvas(cell.NAME, getattr(cell, "WIDTH", None)), canvas_of)
    for pin, boxes in canvas.pins.items():
        x0, y0, x1, y1 = boxes[0]
        # kfactory takes only port widths of a whole number of 2 nm
        width = round(int((x1 - x0) / 0.002 + 1e-6) * 0.002, 3)
        canvas.component.add_port(pin, center=(p.snap((x0 + x1) / 2), p.snap((y0 + y1) / 2)),
                                  width=width, orientation=90,
                                  layer=tech.spec("Metal1pin"), port_type="electrical")
    _canvases[name] = canvas
    return canvas.component


@gf.cell
def ember_inv_1() -> gf.Component:
    """Inverter."""
    return _draw("ember_inv_1")


@gf.cell
def ember_tap() -> gf.Component:
    """Well and substrate tap, two sites wide."""
    return _draw("ember_tap")


@gf.cell
def ember_fadb_core() -> gf.Component:
    """The 16-transistor DB core of ember_fadb_1."""
    return _draw("ember_fadb_core")


@gf.cell
def ember_fadb_1() -> gf.Component:
    """Full adder, cell DB with a restoring output stage."""
    return _draw("ember_fadb_1")


@gf.cell
def ember_famir_1() -> gf.Component:
    """Full adder, mirror adder with the carry output matched to the sum."""
    return _draw("ember_famir_1")


@gf.cell
def ember_famir_plain() -> gf.Component:
    """The 28-transistor mirror adder, drawn for comparison."""
    return _draw("ember_famir_plain")


@gf.cell
def ember_latp_1() -> gf.Component:
    """Positive latch, clocked-inverter input."""
    return _draw("ember_latp_1")


@gf.cell
def ember_edge() -> gf.Component:
    """Row-end and two-row array of the inverter and both adders."""
    return _draw("ember_edge")


@gf.cell
def ember_edge_latch() -> gf.Component:
    """Row-end and two-row array of the latch."""
    return _draw("ember_edge_latch")


FACTORIES = {factory.__name__: factory for factory in (ember_inv_1, ember_tap, ember_fadb_core,
                                                       ember_fadb_1, ember_famir_1,
                                                       ember_famir_plain, ember_latp_1,
                                                       ember_edge, ember_edge_latch)}


def component(name):
    """A library cell as a gdsfactory component, with its pins as ports."""
    if name not in FACTORIES:
        raise KeyError(f"no cell named {name!r} in the library")
    return FACTORIES[name]()


def canvas_of(name):
    """The canvas that drew a cell's component."""
    drawn = component(name)
    found = _canvases[name]
    if found.component.base is not drawn.base:
        raise RuntimeError(f"{name}: gdsfactory returned a component that ember did not draw")
    return found
