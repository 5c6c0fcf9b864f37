"""ember_edge, the row-end array"""

import re

import klayout.db as db

from ember import template as t
from ember.cells import inv, tap
from ember.layout import primitives as p
from ember.netlist import parse

NAME = "ember_edge"
ROW = False
KIND = "array"
MEMBERS = {inv.NAME: inv, tap.NAME: tap}

# Each row is a list of (cell, mirrored about its own y axis). Rows alternate
# between the north and the flipped south orientation and share rails, so
# that every row cell meets an open row end on both sides, in both flips,
# and stands beside a tap on both sides.
ROWS = [
    [("ember_inv_1", False), ("ember_tap", False), ("ember_inv_1", False)],
    [("ember_inv_1", False), ("ember_tap", False), ("ember_inv_1", False)],
    [("ember_inv_1", True), ("ember_tap", True), ("ember_inv_1", True)],
    [("ember_inv_1", True), ("ember_tap", True), ("ember_inv_1", True)],
    [("ember_tap", False), ("ember_inv_1", False), ("ember_tap", False)],
    [("ember_tap", False), ("ember_inv_1", True), ("ember_tap", False)],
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
        for cell, mirrored in cells:
            width = widths[cell]
            index = counts.get(cell, 0)
            counts[cell] = index + 1
            placed.append((cell, x + width if mirrored else x, y, flipped, mirrored, index))
            x += width
    return placed


def _nets(cell, index):
    """Nets of an instance: inverter k has its own A<k> and Y<k>."""
    if cell == "ember_inv_1":
        return [f"A{index}", f"Y{index}", "VDD", "VSS"]
    return ["VDD", "VSS"]


def _netlist():
    widths = {name: cell.WIDTH for name, cell in MEMBERS.items()}
    lines = []
    ports = []
    for position, (cell, _, _, _, _, index) in enumerate(_placements(widths)):
        nets = _nets(cell, index)
        lines.append(f"X{position} {' '.join(nets)} {cell}")
        ports += [net for net in nets if net not in ports and net not in ("VDD", "VSS")]
    ports += ["VDD", "VSS"]
    directions = {net: ("input" if net.startswith("A") else "output") for net in ports}
    directions.update(VDD="inout", VSS="inout")
    return parse(NAME, ports, "\n".join(lines), directions), widths


def _functions(widths):
    """Each inverter's function, written on the array's own nets."""
    found = {}
    for cell, _, _, _, _, index in _placements(widths):
        member = MEMBERS[cell]
        nets = dict(zip(member.PORTS, _nets(cell, index)))
        for output, function in member.FUNCTION.items():
            found[nets[output]] = re.sub(r"[A-Za-z_][A-Za-z0-9_]*",
                                         lambda name: nets[name.group(0)], function)
    return found


NETLIST, WIDTHS = _netlist()
PORTS = NETLIST.ports
DIRECTIONS = NETLIST.directions
FUNCTION = _functions(WIDTHS)
WIDTH = max(sum(WIDTHS[cell] for cell, _ in row) for row in ROWS)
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

    # label every rail piece; the rails of one net are joined above this array
    for row in range(len(ROWS) + 1):
        net = "VSS" if row % 2 == 0 else "VDD"
        canvas.text("Metal1pin", net, p.snap(WIDTH / 2), row * t.ROW_HEIGHT)
    canvas.box("prBoundary", 0, 0, WIDTH, HEIGHT)

