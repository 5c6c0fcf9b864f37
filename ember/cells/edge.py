"""ember_edge, the row-end array of the inverter and the adders"""

from ember import template as t
from ember.cells import array

NAME = "ember_edge"
ROW = False
KIND = "array"

# The first six rows put ember_inv_1 at an open row end on both sides, in
# both flips, and beside a tap on both sides. Rows 6 and 7 share a VDD rail
# and hold the cases between rows, in sites from the left:
#   lower  inv 0-3, tap 3-5, gap 5, inv 6-9, inv 9-12, tap 12-14, inv 14-17,
#          tap 17-19, gap 19, inv 20-23
#   upper  gap 0, tap 1-3, inv 3-6, tap 6-8, tap 8-10, inv 10-13, inv 13-16,
#          tap 16-18, inv 18-21, gap 21, inv 22-25
# Cells meet only at a corner across the rail at x = 3 (lower left, upper
# right) and x = 6 (upper left, lower right), are offset by one site at 9/10
# and 14/13, and stand over a gap of one site (5, 19 and 21), over a
# two-site gap filled with a tap (12-14) and over a three-site gap filled
# with a tap and one open site (17-20). Taps stand above a cell (1-3, 6-8)
# and below one (3-5, 12-14, 17-19).
#
# Rows 8 to 13 do the same for ember_fadb_1. Rows 14 and 15 share a VDD
# rail and hold the same cases between rows for the adder:
#   lower  fadb 0-28, tap 28-30, gap 30, inv 31-34, gap 34, fadb 35-63,
#          tap 63-65, gap 65, fadb 66-94, tap 94-96, inv 96-99
#   upper  gap 0, fadb 1-29, tap 29-31, tap 31-33, gap 33, fadb 34-62,
#          gap 62, inv 63-66, gap 66, tap 67-69, fadb 69-97
# Cells meet only at a corner at x = 34 (lower left) and x = 66 (upper
# left), adders are offset by one site both ways (0/1 and 35/34), and an
# adder stands over gaps of one site (30, 33, 34, 62), two (94-96, a tap)
# and three (28-31 and 63-66, a tap and one open site).
#
# Rows 16 to 21 do the same for ember_famir_1, and rows 22 and 23 hold the
# cases between rows for the mirror adder:
#   lower  famir 0-32, tap 32-34, gap 34, inv 35-38, gap 38, famir 39-71,
#          tap 71-73, gap 73, famir 74-106, tap 106-108, inv 108-111
#   upper  gap 0, famir 1-33, tap 33-35, tap 35-37, gap 37, famir 38-70,
#          gap 70, inv 71-74, gap 74, tap 75-77, famir 77-109
# Cells meet only at a corner at x = 38 (lower left) and x = 74 (upper
# left), adders are offset by one site both ways (0/1 and 39/38), and an
# adder stands over gaps of one site (34, 37, 38, 70), two (106-108, a tap)
# and three (32-35 and 71-74, a tap and one open site).
ROWS = array.row_ends("ember_inv_1") + [
    [("ember_inv_1", False), ("ember_tap", False), (None, 1), ("ember_inv_1", True),
     ("ember_inv_1", False), ("ember_tap", False), ("ember_inv_1", True), ("ember_tap", False),
     (None, 1), ("ember_inv_1", False)],
    [(None, 1), ("ember_tap", False), ("ember_inv_1", True), ("ember_tap", False),
     ("ember_tap", False), ("ember_inv_1", False), ("ember_inv_1", True), ("ember_tap", False),
     ("ember_inv_1", False), (None, 1), ("ember_inv_1", True)],
] + array.row_ends("ember_fadb_1") + array.between_rows("ember_fadb_1") \
    + array.row_ends("ember_famir_1") + array.between_rows("ember_famir_1")

NETLIST, WIDTHS = array.netlist(NAME, ROWS)
PORTS = NETLIST.ports
DIRECTIONS = NETLIST.directions
FUNCTION = array.functions(ROWS, WIDTHS)
WIDTH = array.width(ROWS, WIDTHS)
HEIGHT = len(ROWS) * t.ROW_HEIGHT


def draw(canvas, subcells):
    array.draw(canvas, subcells, ROWS, WIDTHS)
