"""ember_fadb_1, full adder: cell DB with a restoring output stage"""

import functools

from ember import template as t
from ember.cells import fadb_core as core
from ember.layout import channel, primitives as p
from ember.netlist import parse

NAME = "ember_fadb_1"
ROW = True
SITES = 28
WIDTH = SITES * t.SITE_WIDTH
KIND = "logic"
PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
DIRECTIONS = {"A": "input", "B": "input", "CI": "input", "S": "output", "CO": "output",
              "VDD": "inout", "VSS": "inout"}
FUNCTION = {"S": "A^B^CI", "CO": "(A*B)+(CI*(A^B))"}
TITLE = "Full adder, cell DB with a restoring output stage"
PARTS = {core.NAME: core}

# characterisation window after each edge: H settles slowly at its weak
# levels, so the outputs need far longer than an inverter's
SETTLE_NS = 1.5

# nets of the core that the top cell labels, for benches after extraction
LABELS = ["H", "HB", "SI", "COI"]

# The restoring stage, the one departure from cell DB: two inverters on
# each core output (SI to SB to S, COI to COB to CO). Each line is
# 'name drain gate source kind'.
STAGE = """
MS1 SB SI VSS nmos
MS2 SB SI VDD pmos
MS3 S SB VSS nmos
MS4 S SB VDD pmos
MS5 COB COI VSS nmos
MS6 COB COI VDD pmos
MS7 CO COB VSS nmos
MS8 CO COB VDD pmos
"""

# widths in um, from the restoring-stage step (reports/sizing_stage.csv)
STAGE_WIDTHS = {
    "MS1": 0.40, "MS2": 0.50, "MS3": 0.50, "MS4": 0.70,
    "MS5": 0.31, "MS6": 0.31, "MS7": 0.70, "MS8": 0.90,
}

LARGEST = {"nmos": 0.70, "pmos": 0.90}


def stage_devices():
    return [tuple(line.split()) for line in STAGE.strip().splitlines()]


NETLIST = parse(NAME, PORTS,
                f"XCORE A B CI H HB SI COI VDD VSS {core.NAME}\n"
                + core.spice_lines(stage_devices(), STAGE_WIDTHS),
                DIRECTIONS)


# Columns of both device rows, left to right: the CO inverters, the XNOR
# and XOR pairs of module 1 (design D), the carry multiplexer, the sum
# module (design B), then the S inverters. Nodes are nets ('-' has no
# contact), gates are devices; between two nodes, '|' breaks a row's
# diffusion and '=' runs it on.
NMOS_ROW = ("CO MS7 VSS MS5 COB | B MD5 HB MD6 A | H MD1 - MD2 VSS | "
            "CI MM1 COI MM3 A | CI MB1 SI MB4 HB | SB MS1 VSS MS3 S")
PMOS_ROW = ("CO MS8 VDD MS6 COB | B MD3 H MD4 A | VDD MD7 - MD8 HB | "
            "A MM4 COI MM2 - = CI MB2 SI MB3 H | SB MS2 VDD MS4 S")
CORE_SLOTS = range(5, 25)
PIN_SLOTS = {"CO": 0, "B": 5, "A": 9, "CI": 20, "S": 29}
# pSD.c keeps P+ Activ this far inside the sides, where pSD ends
ROW_END = 0.18


def devices():
    return {device.name: device for device in core.NETLIST.devices + NETLIST.devices}


@functools.cache
def layout_plan():
    """Slots with their x, the right Activ edge, the measured rows, the
    track height of each net and the Via1 x of each net."""
    every = devices()
    slots = channel.parse_rows(NMOS_ROW, PMOS_ROW)
    right = channel.place(slots, every, [PIN_SLOTS[net] for net in ("A", "B", "CI")],
                          left=ROW_END)
    rows = channel.draw_rows(channel.Plan(), slots, every)
    assignment = channel.assign(channel.columns(slots, every, rows), channel.heights())
    spans = channel.draw_routes(channel.Plan(), slots, every, rows, assignment)
    return slots, right, rows, assignment, spans


def core_nets(slots, spans):
    """Nets whose every Via1 lies in the core."""
    inside = [slots[index].x for index in CORE_SLOTS]
    low, high = min(inside), max(inside)
    return [net for net, xs in spans.items() if all(low <= x <= high for x in xs)]


def draw_core(canvas):
    every = devices()
    slots, _, rows, assignment, spans = layout_plan()
    channel.draw_rows(canvas, slots, every, only=set(CORE_SLOTS))
    channel.draw_routes(canvas, slots, every, rows, assignment, only=set(CORE_SLOTS))
    channel.draw_tracks(canvas, spans, assignment, core_nets(slots, spans))


def draw(canvas, subcells):
    every = devices()
    slots, right, rows, assignment, spans = layout_plan()
    if right + ROW_END > WIDTH + 1e-9:
        raise ValueError(f"{NAME}: the rows need {right + ROW_END:.3f} um, "
                         f"the cell is {WIDTH:.3f} um wide")
    p.nwell(canvas)
    p.pmos_implant(canvas)
    p.rails(canvas)
    p.supply_pins(canvas)

    # the core as a subcell, its metal kept for the LEF
    part = subcells[core.NAME]
    canvas.place(part, 0, 0)
    for net, boxes in part.metal.items():
        canvas.metal.setdefault(net, []).extend(boxes)
    for net, boxes in part.metal2.items():
        canvas.metal2.setdefault(net, []).extend(boxes)

    # the restoring stage and the tracks that leave the core
    stage = set(range(len(slots))) - set(CORE_SLOTS)
    channel.draw_rows(canvas, slots, every, only=stage)
    channel.draw_routes(canvas, slots, every, rows, assignment, only=stage)
    inner = set(core_nets(slots, spans))
    channel.draw_tracks(canvas, spans, assignment, [net for net in spans if net not in inner])

    # pins on the joined node columns, reaching the nearest Metal2 track
    tracks = t.m2_tracks_in(WIDTH)
    for net, index in PIN_SLOTS.items():
        x = slots[index].x
        if index == 0:
            track = tracks[0]
        elif index == len(slots) - 1:
            track = tracks[-1]
        else:
            track = min(tracks, key=lambda track: abs(track - x))
        bottom = rows[(index, 0)][0]
        top = rows[(index, 1)][1]
        half = p.via1_landing(track, 0)[2] - track
        p.pin(canvas, net, (p.snap(min(x - channel.STUB / 2, track - half)), bottom,
                            p.snap(max(x + channel.STUB / 2, track + half)), top))

    # probe labels on the core nets
    for net in LABELS:
        xs, y = spans[net], assignment[net]
        canvas.text("Metal2text", net, p.snap(min(xs)), y)
    canvas.boundary()
