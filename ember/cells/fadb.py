"""ember_fadb_1, full adder: cell DB with a restoring output stage"""

import functools
from dataclasses import dataclass

from ember import template as t
from ember.cells import fadb_core as core
from ember.cells.fadb_order import ORDER
from ember.cells.fadb_widths import STAGE as STAGE_SIZED
from ember.layout import channel, placement, primitives as p, rows
from ember.layout.placement import Group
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

# widths in um, from the sizing loop (make size)
STAGE_WIDTHS = dict(STAGE_SIZED)

LARGEST = {"nmos": 0.70, "pmos": 0.90}


def stage_devices():
    return [tuple(line.split()) for line in STAGE.strip().splitlines()]


def netlist():
    """The cell's netlist, from STAGE and STAGE_WIDTHS as they stand."""
    return parse(NAME, PORTS, f"XCORE A B CI H HB SI COI VDD VSS {core.NAME}\n"
                 + core.spice_lines(stage_devices(), STAGE_WIDTHS), DIRECTIONS)


NETLIST = netlist()


# Device groups of both rows. Each is a piece of the NMOS and the PMOS row
# that stays together: nodes are nets ('-' has no contact), gates are
# devices. The placement search (make place) chooses their order and flip,
# which ember/cells/fadb_order.py holds; the groups of the core stay side
# by side, so that the core is one subcell.
GROUPS = [
    Group.of("co_stage", "CO MS7 VSS MS5 COB", "CO MS8 VDD MS6 COB", "stage"),
    # module 1, design D: the XOR and XNOR pairs, then the two stacks
    Group.of("pairs", "B MD5 HB MD6 A", "B MD3 H MD4 A", "core"),
    Group.of("stacks", "H MD1 - MD2 VSS", "VDD MD7 - MD8 HB", "core"),
    # the carry multiplexer and the sum module, design B
    Group.of("mux", "CI MM1 COI MM3 A", "A MM4 COI MM2 CI", "core"),
    Group.of("sum", "CI MB1 SI MB4 HB", "CI MB2 SI MB3 H", "core"),
    Group.of("s_stage", "SB MS1 VSS MS3 S", "SB MS2 VDD MS4 S", "stage"),
]
# the weak pass-transistor nets, kept short before the inputs
WEAK_NETS = ("H", "HB", "SI", "COI")
INPUTS = ("A", "B", "CI")
OUTPUTS = ("S", "CO")
# pSD.c keeps P+ Activ this far inside the sides, where pSD ends
ROW_END = 0.18


def _check_parts():
    """Refuse a net that the core and the restoring stage both use without
    a port of the core between them: the rows would join what the netlist
    keeps apart."""
    def users(devices):
        found = {}
        for device in devices:
            for net in (device.drain, device.gate, device.source):
                found.setdefault(net, set()).add(device.name)
        return found

    inner, outer = users(core.NETLIST.devices), users(NETLIST.devices)
    for net in sorted((set(inner) & (set(outer) | set(PORTS))) - set(core.PORTS)):
        stage = f" and on {', '.join(sorted(outer[net]))} of the restoring stage" \
            if net in outer else ", a port of the cell"
        raise channel.ChannelError(f"{net} is on {', '.join(sorted(inner[net]))} of the core"
                                   f"{stage}, and no port of {core.NAME} joins them")


def devices():
    """The device that each gate slot draws, by name: a device named in k
    slots of its group is drawn as k fingers (none is, at these widths)."""
    _check_parts()
    nmos = " | ".join(" ".join(group.nmos) for group in GROUPS)
    pmos = " | ".join(" ".join(group.pmos) for group in GROUPS)
    return rows.slot_devices(core.NETLIST.devices + NETLIST.devices, nmos, pmos, LARGEST)


def placement_spec():
    return placement.Spec(NAME, GROUPS, devices(), WEAK_NETS, INPUTS, WIDTH, ROW_END,
                          ("core",))


@dataclass
class Floorplan:
    slots: list
    pins: dict                # port to its slot
    core: list                # slots of the core subcell
    rows: dict
    assignment: dict
    spans: dict


@functools.cache
def layout_plan():
    """Slots with their x, the pin slots, the core slots, the measured
    rows, the track height of each net and the Via1 x of each net. A
    netlist that the rows cannot draw is refused with the device and net
    that stop them."""
    try:
        every = devices()
        result = placement.evaluate(placement_spec(), ORDER)
        slots = result.slots
        pins = placement.pin_slots(slots, every, INPUTS + OUTPUTS)
        for net, index in pins.items():
            if slots[index].kind != "node":
                raise channel.ChannelError(f"pin {net} lies on no node column that holds it "
                                           f"in both rows")
        core_slots = [index for index, owner in enumerate(result.owners)
                      if owner in {group.name for group in GROUPS if group.part == "core"}]
        measured = channel.draw_rows(channel.Plan(), slots, every)
        columns = channel.columns(slots, every, measured)
        assignment = channel.route(slots, every, columns, pins,
                                   weights={net: 1 for net in WEAK_NETS})
        spans = channel.draw_routes(channel.Plan(), slots, every, measured, assignment)
    except (channel.ChannelError, placement.PlacementError) as error:
        said = str(error) if str(error).startswith(NAME) else f"{NAME}: {error}"
        raise type(error)(said) from error
    return Floorplan(slots, pins, core_slots, measured, assignment, spans)


def core_nets(plan):
    """Nets whose every Via1 lies in the core."""
    inside = [plan.slots[index].x for index in plan.core]
    low, high = min(inside), max(inside)
    return [net for net, xs in plan.spans.items() if all(low <= x <= high for x in xs)]


def draw_core(canvas):
    plan = layout_plan()
    every = devices()
    channel.draw_rows(canvas, plan.slots, every, only=set(plan.core))
    channel.draw_routes(canvas, plan.slots, every, plan.rows, plan.assignment,
                        only=set(plan.core))
    channel.draw_tracks(canvas, plan.spans, plan.assignment, core_nets(plan))


def draw(canvas, subcells):
    plan = layout_plan()
    every = devices()
    slots, measured, assignment, spans = plan.slots, plan.rows, plan.assignment, plan.spans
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
    stage = set(range(len(slots))) - set(plan.core)
    channel.draw_rows(canvas, slots, every, only=stage)
    channel.draw_routes(canvas, slots, every, measured, assignment, only=stage)
    inner = set(core_nets(plan))
    channel.draw_tracks(canvas, spans, assignment, [net for net in spans if net not in inner])

    # pins on the joined node columns, reaching the nearest Metal2 track
    tracks = t.m2_tracks_in(WIDTH)
    for net, index in plan.pins.items():
        x = slots[index].x
        if index == 0:
            track = tracks[0]
        elif index == len(slots) - 1:
            track = tracks[-1]
        else:
            track = min(tracks, key=lambda track: abs(track - x))
        p.pin(canvas, net, channel.node_pin_box(x, track, measured[(index, 0)][0],
                                                measured[(index, 1)][1]))

    # probe labels on the core nets
    for net in LABELS:
        xs, y = spans[net], assignment[net]
        canvas.text("Metal2text", net, p.snap(min(xs)), y)
    canvas.boundary()
