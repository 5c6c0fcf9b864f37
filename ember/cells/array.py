"""Row-end arrays of placed library cells"""

import re

import klayout.db as db

from ember import template as t
from ember.cells import fadb, famir, inv, latp, tap
from ember.layout import primitives as p
from ember.netlist import parse

MEMBERS = {inv.NAME: inv, tap.NAME: tap, fadb.NAME: fadb, famir.NAME: famir, latp.NAME: latp}

# Each row is a list of (cell, mirrored about its own y axis), and a gap of
# n empty sites is (None, n). Rows alternate between the north and the
# flipped south orientation and share rails.


def row_ends(cell):
    """Six rows that put a cell at both open row ends, in both flips, and
    beside a tap on both sides."""
    return [[(cell, False), ("ember_tap", False), (cell, False)],
            [(cell, False), ("ember_tap", False), (cell, False)],
            [(cell, True), ("ember_tap", True), (cell, True)],
            [(cell, True), ("ember_tap", True), (cell, True)],
            [("ember_tap", False), (cell, False), ("ember_tap", False)],
            [("ember_tap", False), (cell, True), ("ember_tap", False)]]


def between_rows(cell):
    """Two rows that share a VDD rail, for a cell much wider than a tap:
    corners, one-site offsets and gaps of one to three sites under the cell
    in the other row, with ember_inv_1 as the small neighbour."""
    return [[(cell, False), ("ember_tap", False), (None, 1), ("ember_inv_1", False),
             (None, 1), (cell, True), ("ember_tap", False), (None, 1), (cell, False),
             ("ember_tap", False), ("ember_inv_1", False)],
            [(None, 1), (cell, True), ("ember_tap", False), ("ember_tap", False), (None, 1),
             (cell, False), (None, 1), ("ember_inv_1", True), (None, 1), ("ember_tap", False),
             (cell, True)]]


def placements(rows, widths):
    """(cell, x, y, mirror_x, mirror_y, index) for every instance; index
    counts the instances of that cell."""
    placed = []
    counts = {}
    for row, cells in enumerate(rows):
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


def nets(cell, index):
    """Nets of an instance: inverter k has its own A<k> and Y<k>; the
    instances of ember_fadb_1 share their inputs FA_A, FA_B and FA_CI,
    joined above the array, and adder k has its own FA<k>_S and FA<k>_CO.
    The mirror adders likewise share FM_A, FM_B and FM_CI and have their
    own FM<k>_S and FM<k>_CO, and the latches share LP_D and LP_GATE and
    have their own LP<k>_Q."""
    if cell == "ember_inv_1":
        return [f"A{index}", f"Y{index}", "VDD", "VSS"]
    shared = {fadb.NAME: ("FA", fadb), famir.NAME: ("FM", famir), latp.NAME: ("LP", latp)}
    if cell in shared:
        prefix, member = shared[cell]
        return [port if port in ("VDD", "VSS") else
                f"{prefix}_{port}" if member.DIRECTIONS[port] == "input"
                else f"{prefix}{index}_{port}"
                for port in member.PORTS]
    return ["VDD", "VSS"]


def netlist(name, rows):
    widths = {cell: member.WIDTH for cell, member in MEMBERS.items()}
    lines = []
    ports = []
    directions = {"VDD": "inout", "VSS": "inout"}
    for position, (cell, _, _, _, _, index) in enumerate(placements(rows, widths)):
        instance = nets(cell, index)
        lines.append(f"X{position} {' '.join(instance)} {cell}")
        ports += [net for net in instance if net not in ports and net not in ("VDD", "VSS")]
        for port, net in zip(MEMBERS[cell].PORTS, instance):
            directions.setdefault(net, MEMBERS[cell].DIRECTIONS[port])
    ports += ["VDD", "VSS"]
    return parse(name, ports, "\n".join(lines), directions), widths


def functions(rows, widths):
    """Each combinational output's function, written on the array's own
    nets. A latch's Q holds state, so it has no function here."""
    found = {}
    for cell, _, _, _, _, index in placements(rows, widths):
        member = MEMBERS[cell]
        if hasattr(member, "LATCH"):
            continue
        named = dict(zip(member.PORTS, nets(cell, index)))
        for output, function in member.FUNCTION.items():
            found[named[output]] = re.sub(r"[A-Za-z_][A-Za-z0-9_]*",
                                          lambda pin: named[pin.group(0)], function)
    return found


def rail_pieces(rows, widths):
    """(net, y, x0, x1) of every piece of rail that the placed cells draw."""
    spans = {}
    for cell, x, y, flipped, mirrored, _ in placements(rows, widths):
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


def width(rows, widths):
    return max(x1 for _, _, _, x1 in rail_pieces(rows, widths))


def draw(canvas, subcells, rows, widths):
    for cell, x, y, mirror_x, mirror_y, index in placements(rows, widths):
        child = subcells[cell]
        trans = canvas.place(child, x, y, mirror_x=mirror_x, mirror_y=mirror_y)

        # label the instance's signal pins in the top cell
        for port, net in zip(MEMBERS[cell].PORTS, nets(cell, index)):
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
    for net, y, x0, x1 in rail_pieces(rows, widths):
        canvas.text("Metal1pin", net, p.snap((x0 + x1) / 2), y)
        canvas.pins.setdefault(net, []).append((p.snap(x0), y - half, p.snap(x1), y + half))
    canvas.box("prBoundary", 0, 0, width(rows, widths), len(rows) * t.ROW_HEIGHT)
