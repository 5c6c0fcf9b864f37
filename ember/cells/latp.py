"""ember_latp_1, positive latch with a clocked-inverter input"""

import functools

from ember import template as t
from ember.layout import channel, primitives as p, rows
from ember.netlist import parse

NAME = "ember_latp_1"
ROW = True
SITES = 16
WIDTH = SITES * t.SITE_WIDTH
KIND = "latch"
PORTS = ["D", "GATE", "Q", "VDD", "VSS"]
DIRECTIONS = {"D": "input", "GATE": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}
TITLE = "Positive latch, clocked-inverter input"
KIT_TWIN = "sg13g2_dlhq_1"

# Liberty's latch group: Q follows D while GATE is high and holds it after
# GATE falls
LATCH = {"state": "IQ", "inverted": "IQN", "enable": "GATE", "data_in": "D"}
FUNCTION = {"Q": "IQ"}

# GATE makes GN and G through two inverters. The input stage passes !D to
# X while GATE is high (pMOS MP3 on GN, nMOS MN3 on G, both next to X), the
# feedback stage passes XB back to X while GATE is low, and Q = !X. Each
# line is 'name drain gate source kind'.
DEVICES = """
MN1 GN GATE VSS nmos
MP1 GN GATE VDD pmos
MN2 G GN VSS nmos
MP2 G GN VDD pmos
MN4 n1 D VSS nmos
MN3 X G n1 nmos
MP4 p1 D VDD pmos
MP3 X GN p1 pmos
MN5 XB X VSS nmos
MP5 XB X VDD pmos
MN7 n2 XB VSS nmos
MN6 X GN n2 nmos
MP7 p2 XB VDD pmos
MP6 X G p2 pmos
MN8 Q X VSS nmos
MP8 Q X VDD pmos
"""

# widths in um: the input stage and the output inverter of the schematic
# probe, the feedback loop at the smallest contacted width, and the second
# clock inverter's pMOS widened until GATE to Q matched for rising and
# falling data on the extracted cell (reports/sizing_latp.csv)
WIDTHS = {
    "MN1": 0.41, "MP1": 0.61, "MN2": 0.41, "MP2": 1.01,
    "MN3": 0.82, "MN4": 0.82, "MP3": 1.00, "MP4": 1.00,
    "MN5": 0.31, "MP5": 0.31, "MN6": 0.31, "MN7": 0.31, "MP6": 0.31, "MP7": 0.31,
    "MN8": 0.74, "MP8": 1.12,
}
LENGTH = 0.13
# widest devices that the rows take, as drawn
LARGEST = {"nmos": 0.82, "pmos": 1.12}


def spice_lines(widths=WIDTHS):
    lines = []
    for line in DEVICES.strip().splitlines():
        name, drain, gate, source, kind = line.split()
        bulk = "VSS" if kind == "nmos" else "VDD"
        lines.append(f"{name} {drain} {gate} {source} {bulk} {kind} "
                     f"w={widths[name]:.2f} l={LENGTH:.2f}")
    return "\n".join(lines) + "\n"


def netlist():
    """The cell's netlist, from DEVICES and WIDTHS as they stand."""
    return parse(NAME, PORTS, spice_lines(WIDTHS), DIRECTIONS)


NETLIST = netlist()


# Columns of both device rows, left to right: the output inverter, the
# input stage (D, then MN3 and MP3 next to X), the feedback stage and the
# X inverter, then the two clock inverters. Nodes are nets ('-' has no
# contact), gates are devices, '|' breaks both rows' diffusion.
#
# MN3 and MP3 take G under GN, MN6 and MP6 take GN under G, and the gap
# between the wide input devices holds no stub that passes a pad. G and GN
# therefore each have a low track under the pads and a high one over them
# (suffix ':2'), joined on the node columns of the clock inverters.
NMOS_ROW = "Q MN8 VSS MN4 - MN3 X MN6 - MN7 VSS MN5 XB | G MN2 VSS MN1 GN"
PMOS_ROW = "Q MP8 VDD MP4 - MP3:2 X MP6:2 - MP7 VDD MP5 XB | G:2 MP2 VDD MP1 GN:2"
PIN_SLOTS = {"Q": 0, "D": 3, "GATE": 16}
# pSD.c keeps P+ Activ this far inside the sides, where pSD ends
ROW_END = 0.18


def fixed_tracks():
    """The GN tracks at the lowest and highest Via1 heights, so that they
    leave the GATE pin's crossings free where they pass it."""
    return {"GN": [channel.LOWEST_VIA], "GN:2": [channel.HIGHEST_VIA]}


def devices():
    """The device that each gate slot draws, by name, once the rows are
    checked against the device list."""
    return rows.slot_devices(NETLIST.devices, NMOS_ROW, PMOS_ROW, LARGEST)


@functools.cache
def layout_plan():
    """Slots with their x, the right Activ edge, the measured rows, the
    height of each track and the Via1 x of each track. A netlist that the
    rows cannot draw is refused with the device and net that stop them."""
    try:
        every = devices()
        slots = channel.parse_rows(NMOS_ROW, PMOS_ROW)
        right = channel.place(slots, every, [PIN_SLOTS["D"], PIN_SLOTS["GATE"]],
                              left=ROW_END)
        channel.check_pins(slots, every, PIN_SLOTS)
        rows = channel.draw_rows(channel.Plan(), slots, every)
        columns = channel.columns(slots, every, rows)
        assignment = channel.route(slots, every, columns, PIN_SLOTS, fixed_tracks())
        spans = channel.draw_routes(channel.Plan(), slots, every, rows, assignment)
    except channel.ChannelError as error:
        said = str(error) if str(error).startswith(NAME) else f"{NAME}: {error}"
        raise type(error)(said) from error
    return slots, right, rows, assignment, spans


def draw(canvas):
    slots, right, rows, assignment, spans = layout_plan()
    every = devices()
    if right + ROW_END > WIDTH + 1e-9:
        raise ValueError(f"{NAME}: the rows need {right + ROW_END:.3f} um, "
                         f"the cell is {WIDTH:.3f} um wide")
    p.nwell(canvas)
    p.pmos_implant(canvas)
    p.rails(canvas)
    p.supply_pins(canvas)

    channel.draw_rows(canvas, slots, every)
    channel.draw_routes(canvas, slots, every, rows, assignment)
    channel.draw_tracks(canvas, spans, assignment, list(spans))

    # Q on its joined node column, reaching the first Metal2 track
    index = PIN_SLOTS["Q"]
    x = slots[index].x
    track = t.m2_tracks_in(WIDTH)[0]
    half = p.via1_landing(track, 0)[2] - track
    p.pin(canvas, "Q", (p.snap(min(x - channel.STUB / 2, track - half)), rows[(index, 0)][0],
                        p.snap(max(x + channel.STUB / 2, track + half)), rows[(index, 1)][1]))

    # D and GATE over the poly contacts of their gate columns
    for net in ("D", "GATE"):
        p.pin(canvas, net, channel.gate_pin_box(slots[PIN_SLOTS[net]].x, assignment.get(net)))
    canvas.boundary()
