"""Mirror adder: devices, device groups and drawing shared by its cells"""

from dataclasses import dataclass

from ember import template as t
from ember.layout import channel, placement, primitives as p, rows
from ember.layout.placement import Group
from ember.netlist import parse

PORTS = ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
DIRECTIONS = {"A": "input", "B": "input", "CI": "input", "S": "output", "CO": "output",
              "VDD": "inout", "VSS": "inout"}
FUNCTION = {"S": "A^B^CI", "CO": "(A*B)+(CI*(A^B))"}
INPUTS = ("A", "B", "CI")
OUTPUTS = ("S", "CO")
LENGTH = 0.13
STEP = 0.10

# The 24 devices of the mirror adder's two gates. The carry gate makes COB,
# the inverted majority: A or B in series with CI, beside A and B in series.
# The sum gate makes SB from COB: A, B or CI in series with COB, beside A, B
# and CI in series, with A next to SB and CI at the rail. Each line is
# 'name drain gate source kind'.
GATES = """
MC1 n1 A VSS nmos
MC2 n1 B VSS nmos
MC3 COB CI n1 nmos
MC4 n2 A VSS nmos
MC5 COB B n2 nmos
MC6 p1 A VDD pmos
MC7 p1 B VDD pmos
MC8 COB CI p1 pmos
MC9 p2 A VDD pmos
MC10 COB B p2 pmos
MS1 n3 A VSS nmos
MS2 n3 B VSS nmos
MS3 n3 CI VSS nmos
MS4 SB COB n3 nmos
MS5 SB A n4 nmos
MS6 n4 B n5 nmos
MS7 n5 CI VSS nmos
MS8 p3 A VDD pmos
MS9 p3 B VDD pmos
MS10 p3 CI VDD pmos
MS11 SB COB p3 pmos
MS12 SB A p4 pmos
MS13 p4 B p5 pmos
MS14 p5 CI VDD pmos
"""

# the S inverter, and the last inverter before CO
OUTPUT = """
MI1 S SB VSS nmos
MI2 S SB VDD pmos
MI7 CO {carry} VSS nmos
MI8 CO {carry} VDD pmos
"""

# Device groups of both rows: nodes are nets ('-' has no contact), gates are
# devices. Each series stack is one strip with no contact on its middle
# nodes, whose charge the adder's delays remember. The parallel devices of
# each gate share their inner node (n1, p1, n3, p3) at two contacts.
GATE_GROUPS = [
    Group.of("carry_parallel", "n1 MC2 VSS MC1 n1 MC3 COB", "p1 MC7 VDD MC6 p1 MC8 COB"),
    Group.of("carry_series", "COB MC5 - MC4 VSS", "COB MC10 - MC9 VDD"),
    Group.of("sum_parallel", "SB MS4 n3 MS1 VSS MS2 n3 MS3 VSS",
             "SB MS11 p3 MS8 VDD MS9 p3 MS10 VDD"),
    Group.of("sum_series", "SB MS5 - MS6 - MS7 VSS", "SB MS12 - MS13 - MS14 VDD"),
    Group.of("s_inverter", "S MI1 VSS", "S MI2 VDD"),
    Group.of("co_inverter", "CO MI7 VSS", "CO MI8 VDD"),
]
# the inner nets, kept short before the inputs
WEAK_NETS = ("n1", "p1", "n3", "p3", "COB", "SB")
# pSD.c keeps P+ Activ this far inside the sides, where pSD ends
ROW_END = 0.18
# widest devices that the rows take, leaving the gap between them for the
# gate pads and the Metal1 stubs to the Metal2 tracks
LARGEST = {"nmos": 0.70, "pmos": 0.90}


def joined(*texts):
    """Device texts as one, a line each."""
    return "\n" + "\n".join(text.strip() for text in texts) + "\n"


def entries(text):
    return [tuple(line.split()) for line in text.strip().splitlines() if line.strip()]


def spice_lines(devices, widths):
    """Device lines in the form that ember.netlist.parse reads."""
    lines = []
    for name, drain, gate, source, kind in entries(devices):
        bulk = "VSS" if kind == "nmos" else "VDD"
        lines.append(f"{name} {drain} {gate} {source} {bulk} {kind} "
                     f"w={widths[name]:.2f} l={LENGTH:.2f}")
    return "\n".join(lines) + "\n"


def netlist(cell):
    """A mirror cell's netlist, from its DEVICES and WIDTHS as they stand."""
    return parse(cell.NAME, PORTS, spice_lines(cell.DEVICES, cell.WIDTHS), DIRECTIONS)


def devices(cell):
    """The device that each gate slot draws, by name, once the groups are
    checked against the device list."""
    nmos = " | ".join(" ".join(group.nmos) for group in cell.GROUPS)
    pmos = " | ".join(" ".join(group.pmos) for group in cell.GROUPS)
    return rows.slot_devices(cell.NETLIST.devices, nmos, pmos, LARGEST)


def placement_spec(cell):
    every = devices(cell)
    return placement.Spec(cell.NAME, cell.GROUPS, every, WEAK_NETS, INPUTS, cell.WIDTH,
                          ROW_END, refuse=lambda slots: crowded_pin(cell, slots, every))


# Metal1 of an output pin reaches this far past its column's side of the
# track; a node across a diffusion break leaves room for this much
PIN_REACH = 0.105
BREAK_ROOM = channel.BREAK_PITCH - channel.STUB / 2 - 0.18


def output_track(cell, x):
    tracks = t.m2_tracks_in(cell.WIDTH)
    return min(tracks, key=lambda track: abs(track - x))


def crowded_pin(cell, slots, every):
    """Why an output pin's Metal1, from its node column out to the nearest
    Metal2 track, would come too close to the column beside it, or None.
    Towards a gate column it has no room; across a diffusion break it has
    BREAK_ROOM."""
    pins = placement.pin_slots(slots, every, OUTPUTS)
    for net, index in pins.items():
        x = slots[index].x
        offset = output_track(cell, x) - x
        if abs(offset) < 1e-6:
            continue
        beside = index + (1 if offset > 0 else -1)
        if not 0 <= beside < len(slots):
            continue
        if slots[beside].kind == "gate" or abs(offset) + PIN_REACH > BREAK_ROOM + 1e-9:
            return (f"pin {net} at x = {x:.3f} reaches its Metal2 track past the column "
                    f"at x = {slots[beside].x:.3f}")
    return None


@dataclass
class Floorplan:
    slots: list
    pins: dict                # port to its slot
    rows: dict
    assignment: dict
    spans: dict


def layout_plan(cell):
    """Slots with their x, the pin slots, the measured rows, the track
    height of each net and the Via1 x of each net. A netlist that the rows
    cannot draw is refused with the device and net that stop them."""
    try:
        every = devices(cell)
        result = placement.evaluate(placement_spec(cell), cell.ORDER)
        slots = result.slots
        pins = placement.pin_slots(slots, every, INPUTS + OUTPUTS)
        for net in OUTPUTS:
            if slots[pins[net]].kind != "node":
                raise channel.ChannelError(f"pin {net} lies on no node column that holds it "
                                           f"in both rows")
        measured = channel.draw_rows(channel.Plan(), slots, every)
        columns = channel.columns(slots, every, measured)
        assignment = channel.route(slots, every, columns, pins,
                                   weights={net: 1 for net in WEAK_NETS})
        spans = channel.draw_routes(channel.Plan(), slots, every, measured, assignment)
    except (channel.ChannelError, placement.PlacementError) as error:
        said = str(error) if str(error).startswith(cell.NAME) else f"{cell.NAME}: {error}"
        raise type(error)(said) from error
    return Floorplan(slots, pins, measured, assignment, spans)


def draw(cell, canvas):
    plan = cell.layout_plan()
    every = devices(cell)
    slots, measured, assignment, spans = plan.slots, plan.rows, plan.assignment, plan.spans
    p.nwell(canvas)
    p.pmos_implant(canvas)
    p.rails(canvas)
    p.supply_pins(canvas)

    channel.draw_rows(canvas, slots, every)
    channel.draw_routes(canvas, slots, every, measured, assignment)
    channel.draw_tracks(canvas, spans, assignment, list(spans))

    # outputs on their joined node columns, reaching the nearest Metal2 track
    for net in OUTPUTS:
        index = plan.pins[net]
        x = slots[index].x
        track = output_track(cell, x)
        p.pin(canvas, net, channel.node_pin_box(x, track, measured[(index, 0)][0],
                                                measured[(index, 1)][1]))

    # inputs over the poly contacts of their gate columns
    for net in INPUTS:
        p.pin(canvas, net, channel.gate_pin_box(slots[plan.pins[net]].x, assignment.get(net)))

    # probe labels on the inner nets
    for net in ("COB", "SB"):
        if net in spans:
            canvas.text("Metal2text", net, p.snap(min(spans[net])), assignment[net])
    canvas.boundary()
