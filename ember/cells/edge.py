"""ember_edge, the row-end array"""

import re

import klayout.db as db

from ember import template as t
from ember.cells import fadb, inv, latp, tap
from ember.layout import primitives as p
from ember.netlist import parse

NAME = "ember_edge"
ROW = False
KIND = "array"
MEMBERS = {inv.NAME: inv, tap.NAME: tap, fadb.NAME: fadb, latp.NAME: latp}

# Each row is a list of (cell, mirrored about its own y axis), and a gap of
# n empty sites is (None, n). Rows alternate between the north and the
# flipped south orientation and share rails. The first six rows put every
# row cell at an open row end on both sides, in both flips, and beside a tap
# on both sides.
#
# The last two rows share a VDD rail and hold the cases between rows, in
# sites from the left:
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
# Rows 16 to 21 do the same for ember_latp_1, and rows 22 and 23 hold the
# cases between rows for the latch:
#   lower  latp 0-17, tap 17-19, gap 19, inv 20-23, gap 23, latp 24-41,
#          tap 41-43, gap 43, latp 44-61, tap 61-63, inv 63-66
#   upper  gap 0, latp 1-18, tap 18-20, tap 20-22, gap 22, latp 23-40,
#          gap 40, inv 41-44, gap 44, tap 45-47, latp 47-64
# Cells meet only at a corner at x = 23 (lower left) and x = 44 (upper
# left), latches are offset by one site both ways (0/1 and 24/23), and a
# latch stands over gaps of one site (19, 22, 23, 40), two (61-63, a tap)
# and three (17-20 and 41-44, a tap and one open site).
ROWS = [
    [("ember_inv_1", False), ("ember_tap", False), ("ember_inv_1", False)],
    [("ember_inv_1", False), ("ember_tap", False), ("ember_inv_1", False)],
    [("ember_inv_1", True), ("ember_tap", True), ("ember_inv_1", True)],
    [("ember_inv_1", True), ("ember_tap", True), ("ember_inv_1", True)],
    [("ember_tap", False), ("ember_inv_1", False), ("ember_tap", False)],
    [("ember_tap", False), ("ember_inv_1", True), ("ember_tap", False)],
    [("ember_inv_1", False), ("ember_tap", False), (None, 1), ("ember_inv_1", True),
     ("ember_inv_1", False), ("ember_tap", False), ("ember_inv_1", True), ("ember_tap", False),
     (None, 1), ("ember_inv_1", False)],
    [(None, 1), ("ember_tap", False), ("ember_inv_1", True), ("ember_tap", False),
     ("ember_tap", False), ("ember_inv_1", False), ("ember_inv_1", True), ("ember_tap", False),
     ("ember_inv_1", False), (None, 1), ("ember_inv_1", True)],
    [("ember_fadb_1", False), ("ember_tap", False), ("ember_fadb_1", False)],
    [("ember_fadb_1", False), ("ember_tap", False), ("ember_fadb_1", False)],
    [("ember_fadb_1", True), ("ember_tap", True), ("ember_fadb_1", True)],
    [("ember_fadb_1", True), ("ember_tap", True), ("ember_fadb_1", True)],
    [("ember_tap", False), ("ember_fadb_1", False), ("ember_tap", False)],
    [("ember_tap", False), ("ember_fadb_1", True), ("ember_tap", False)],
    [("ember_fadb_1", False), ("ember_tap", False), (None, 1), ("ember_inv_1", False),
     (None, 1), ("ember_fadb_1", True), ("ember_tap", False), (None, 1), ("ember_fadb_1", False),
     ("ember_tap", False), ("ember_inv_1", False)],
    [(None, 1), ("ember_fadb_1", True), ("ember_tap", False), ("ember_tap", False), (None, 1),
     ("ember_fadb_1", False), (None, 1), ("ember_inv_1", True), (None, 1), ("ember_tap", False),
     ("ember_fadb_1", True)],
    [("ember_latp_1", False), ("ember_tap", False), ("ember_latp_1", False)],
    [("ember_latp_1", False), ("ember_tap", False), ("ember_latp_1", False)],
    [("ember_latp_1", True), ("ember_tap", True), ("ember_latp_1", True)],
    [("ember_latp_1", True), ("ember_tap", True), ("ember_latp_1", True)],
    [("ember_tap", False), ("ember_latp_1", False), ("ember_tap", False)],
    [("ember_tap", False), ("ember_latp_1", True), ("ember_tap", False)],
    [("ember_latp_1", False), ("ember_tap", False), (None, 1), ("ember_inv_1", False),
     (None, 1), ("ember_latp_1", True), ("ember_tap", False), (None, 1), ("ember_latp_1", False),
     ("ember_tap", False), ("ember_inv_1", False)],
    [(None, 1), ("ember_latp_1", True), ("ember_tap", False), ("ember_tap", False), (None, 1),
     ("ember_latp_1", False), (None, 1), ("ember_inv_1", True), (None, 1), ("ember_tap", False),
     ("ember_latp_1", True)],
]


def _placements(widths):
    """(cell, x, y, mirror_x, mirror_y, index) for every instance; index
    counts the instances of that cell."""
    placed = []
    counts = {}
    for row, cells in enumerate(ROWS):
        flipped = row % 2 == 1
        y = (row + 1) * t.ROW_HEIGHT if flipped else row * t.ROW_HEIGHT
        x = 0.0
        for cell, value in cells:
            if cell is None:
                x += value * t.SITE_WIDTH
                continue
            mirrored = value
            width = widths[cell]
            index = counts.get(cell, 0)
            counts[cell] = index + 1
            placed.append((cell, x + width if mirrored else x, y, flipped, mirrored, index))
            x += width
    return placed


def _nets(cell, index):
    """Nets of an instance: inverter k has its own A<k> and Y<k>; the
    adders share their inputs FA_A, FA_B and FA_CI, joined above the
    array, and adder k has its own FA<k>_S and FA<k>_CO. The latches
    likewise share LP_D and LP_GATE, and latch k has its own LP<k>_Q."""
    if cell == "ember_inv_1":
        return [f"A{index}", f"Y{index}", "VDD", "VSS"]
    if cell == "ember_fadb_1":
        return [port if port in ("VDD", "VSS") else
                f"FA_{port}" if fadb.DIRECTIONS[port] == "input" else f"FA{index}_{port}"
                for port in fadb.PORTS]
    if cell == "ember_latp_1":
        return [port if port in ("VDD", "VSS") else
                f"LP_{port}" if latp.DIRECTIONS[port] == "input" else f"LP{index}_{port}"
                for port in latp.PORTS]
    return ["VDD", "VSS"]


def _netlist():
    widths = {name: cell.WIDTH for name, cell in MEMBERS.items()}
    lines = []
    ports = []
    directions = {"VDD": "inout", "VSS": "inout"}
    for position, (cell, _, _, _, _, index) in enumerate(_placements(widths)):
        nets = _nets(cell, index)
        lines.append(f"X{position} {' '.join(nets)} {cell}")
        ports += [net for net in nets if net not in ports and net not in ("VDD", "VSS")]
        for port, net in zip(MEMBERS[cell].PORTS, nets):
            directions.setdefault(net, MEMBERS[cell].DIRECTIONS[port])
    ports += ["VDD", "VSS"]
    return parse(NAME, ports, "\n".join(lines), directions), widths


def _functions(widths):
    """Each combinational output's function, written on the array's own
    nets. A latch's Q holds state, so it has no function here."""
    found = {}
    for cell, _, _, _, _, index in _placements(widths):
        member = MEMBERS[cell]
        if hasattr(member, "LATCH"):
            continue
        nets = dict(zip(member.PORTS, _nets(cell, index)))
        for output, function in member.FUNCTION.items():
            found[nets[output]] = re.sub(r"[A-Za-z_][A-Za-z0-9_]*",
                                         lambda name: nets[name.group(0)], function)
    return found


NETLIST, WIDTHS = _netlist()
PORTS = NETLIST.ports
DIRECTIONS = NETLIST.directions
FUNCTION = _functions(WIDTHS)


def _rail_pieces(widths):
    """(net, y, x0, x1) of every piece of rail that the placed cells draw."""
    spans = {}
    for cell, x, y, flipped, mirrored, _ in _placements(widths):
        left = x - widths[cell] if mirrored else x
        bottom = y - t.ROW_HEIGHT if flipped else y
        for rail in (bottom, bottom + t.ROW_HEIGHT):
            spans.setdefault(round(rail / t.ROW_HEIGHT), []).append((left, left + widths[cell]))
    pieces = []
    for row in sorted(spans):
        net = "VSS" if row % 2 == 0 else "VDD"
        merged = []
        for x0, x1 in sorted(spans[row]):
            if merged and x0 <= merged[-1][1] + 1e-9:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1])
        pieces += [(net, row * t.ROW_HEIGHT, x0, x1) for x0, x1 in merged]
    return pieces


WIDTH = max(x1 for _, _, _, x1 in _rail_pieces(WIDTHS))
HEIGHT = len(ROWS) * t.ROW_HEIGHT


def draw(canvas, subcells):
    for cell, x, y, mirror_x, mirror_y, index in _placements(WIDTHS):
        child = subcells[cell]
        trans = canvas.place(child, x, y, mirror_x=mirror_x, mirror_y=mirror_y)

        # label the instance's signal pins in the top cell
        for port, net in zip(MEMBERS[cell].PORTS, _nets(cell, index)):
            if port in ("VDD", "VSS"):
                continue
            box = db.Box(*[t.nm(v) for v in child.pins[port][0]]).transformed(trans)
            coords = [v / 1000 for v in (box.left, box.bottom, box.right, box.top)]
            canvas.box("Metal1pin", *coords)
            canvas.text("Metal1pin", net, p.snap((coords[0] + coords[2]) / 2),
                        p.snap((coords[1] + coords[3]) / 2))
            canvas.pins.setdefault(net, []).append(tuple(coords))

    # label every rail piece, gaps split a rail; the pieces of one net are
    # joined above this array
    half = t.RAIL_WIDTH / 2
    for net, y, x0, x1 in _rail_pieces(WIDTHS):
        canvas.text("Metal1pin", net, p.snap((x0 + x1) / 2), y)
        canvas.pins.setdefault(net, []).append((p.snap(x0), y - half, p.snap(x1), y + half))
    canvas.box("prBoundary", 0, 0, WIDTH, HEIGHT)

