"""ember_famir_1, mirror full adder with its carry output matched to the sum"""

import functools
import sys

from ember import template as t
from ember.cells import mirror
from ember.cells.famir_order import ORDER
from ember.cells.famir_widths import CHAIN, GATES, OUTPUT
from ember.layout.placement import Group

NAME = "ember_famir_1"
ROW = True
SITES = 32
WIDTH = SITES * t.SITE_WIDTH
KIND = "logic"
PORTS = list(mirror.PORTS)
DIRECTIONS = dict(mirror.DIRECTIONS)
FUNCTION = dict(mirror.FUNCTION)
INPUTS, OUTPUTS = mirror.INPUTS, mirror.OUTPUTS
TITLE = "Full adder, mirror adder with the carry output matched to the sum"

# Characterisation window after each edge. An output inverter of 0.31 um
# settles into 75 fF at ss with a time constant of 0.68 ns, so S needs a
# base of 2.1 ns on top of the grid's 25 ns per pF to come within 2 % of
# its rail.
SETTLE_NS = 3.0

# The departure from the paper's cell: COB reaches CO through three
# inverters (COB to C1 to C2 to CO) instead of one, so that CO lands with S,
# which waits for COB in the sum gate.
CHAIN_DEVICES = """
MI3 C1 COB VSS nmos
MI4 C1 COB VDD pmos
MI5 C2 C1 VSS nmos
MI6 C2 C1 VDD pmos
"""
DEVICES = mirror.joined(mirror.GATES, mirror.OUTPUT.format(carry="C2"), CHAIN_DEVICES)
WIDTHS = {**GATES, **OUTPUT, **CHAIN}
GROUPS = mirror.GATE_GROUPS + [
    Group.of("co_first", "C1 MI3 VSS", "C1 MI4 VDD"),
    Group.of("co_second", "C2 MI5 VSS", "C2 MI6 VDD")]
LABELS = ("COB", "SB")

# Where make place starts its search. Few orders of these groups route,
# because A, B, CI and the inner nodes of a parallel group already fill the
# channel's six Metal2 heights, so COB must not pass over a group whose SB
# track is there too. This order shares the sum gates' SB column and
# brings COB from the carry side only.
START = [("s_inverter", False, False), ("sum_series", True, True),
         ("sum_parallel", False, False), ("carry_parallel", False, False),
         ("carry_series", False, False), ("co_first", True, True),
         ("co_second", True, True), ("co_inverter", True, True)]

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
