"""ember_famir_plain, the paper's 28-transistor mirror adder, for comparison"""

import functools
import sys

from ember import template as t
from ember.cells import mirror
from ember.cells.famir_plain_order import ORDER
from ember.cells.famir_widths import GATES, OUTPUT

NAME = "ember_famir_plain"
# not a library cell: the reference of the adder comparison and the
# sizing loop, drawn with the sizes of ember_famir_1 and one inverter on
# each output
ROW = False
SITES = 28
WIDTH = SITES * t.SITE_WIDTH
KIND = "logic"
PORTS = list(mirror.PORTS)
DIRECTIONS = dict(mirror.DIRECTIONS)
FUNCTION = dict(mirror.FUNCTION)
INPUTS, OUTPUTS = mirror.INPUTS, mirror.OUTPUTS
TITLE = "Full adder, the 28-transistor mirror adder"

# characterisation window after each edge
SETTLE_NS = 1.5

DEVICES = mirror.joined(mirror.GATES, mirror.OUTPUT.format(carry="COB"))
WIDTHS = {**GATES, **OUTPUT}
GROUPS = list(mirror.GATE_GROUPS)
LABELS = ("COB", "SB")

# the module itself, whose DEVICES, WIDTHS and ORDER the shared drawing reads
CELL = sys.modules[__name__]


def netlist():
    """The cell's netlist, from DEVICES and WIDTHS as they stand."""
    return mirror.netlist(CELL)


NETLIST = netlist()


def placement_spec():
    return mirror.placement_spec(CELL)


@functools.cache
def layout_plan():
    return mirror.layout_plan(CELL)


def draw(canvas):
    mirror.draw(CELL, canvas)
