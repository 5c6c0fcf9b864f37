"""ember_edge_latch, the row-end array of the latch"""

from ember import template as t
from ember.cells import array

NAME = "ember_edge_latch"
ROW = False
KIND = "array"

# The first six rows put ember_latp_1 at an open row end on both sides, in
# both flips, and beside a tap on both sides. The last two rows share a VDD
# rail and hold the cases between rows for the latch, in sites from the left:
#   lower  latp 0-16, tap 16-18, gap 18, inv 19-22, gap 22, latp 23-39,
#          tap 39-41, gap 41, latp 42-58, tap 58-60, inv 60-63
#   upper  gap 0, latp 1-17, tap 17-19, tap 19-21, gap 21, latp 22-38,
#          gap 38, inv 39-42, gap 42, tap 43-45, latp 45-61
# Cells meet only at a corner at x = 22 (lower left) and x = 42 (upper
# left), latches are offset by one site both ways (0/1 and 23/22), and a
# latch stands over gaps of one site (18, 21, 22, 38), two (58-60, a tap)
# and three (16-19 and 39-42, a tap and one open site).
ROWS = array.row_ends("ember_latp_1") + array.between_rows("ember_latp_1")

NETLIST, WIDTHS = array.netlist(NAME, ROWS)
PORTS = NETLIST.ports
DIRECTIONS = NETLIST.directions
FUNCTION = array.functions(ROWS, WIDTHS)
WIDTH = array.width(ROWS, WIDTHS)
HEIGHT = len(ROWS) * t.ROW_HEIGHT


def draw(canvas, subcells):
    array.draw(canvas, subcells, ROWS, WIDTHS)
