"""Metal2 tracks across a cell, reached by Metal1 stubs and gate poly"""

import math
from dataclasses import dataclass

from ember import template as t
from ember.layout import primitives as p

# Every column of a cell is a diffusion node or a gate. A node reaches its
# net's Metal2 track through a Metal1 stub on its contact column, from
# below for an NMOS node and from above for a PMOS node; a gate reaches it
# through a poly contact in the gap between the device rows. Each net takes
# one horizontal Metal2 track across all its columns. Columns stand at
# least COLUMN_PITCH apart, so stubs, pads and Via1 landings of two
# columns never meet.
#
# A net whose columns ask for opposite stacking orders (a latch's two
# clocked stages, with G under GN in one column and GN under G in the
# other) takes a second track. The rows name it with a suffix on the
# token of each side that uses it ('MP6:2', 'G:2'), and a node column
# that holds the net in both rows joins the two tracks on Metal1.

COLUMN_PITCH = 0.39
M2_PITCH = 0.41
# Metal2 of two nets on one track: landings 0.29 long and Mn.b between
NET_CLEARANCE = 0.29 + 0.21
# two stubs or two gate pads in one column: Via1 landings and M1.b, and
# for split gates two poly pads and Gat.b
STACK_CLEARANCE = 0.29 + 0.18
PAD_CLEARANCE = 0.30 + 0.18


class ChannelError(ValueError):
    pass


@dataclass
class Column:
    x: float
    kind: str                 # "node", "gate" (one poly) or "half" (split poly)
    bottom: str | None        # net of the NMOS side, None where nothing is contacted
    top: str | None           # net of the PMOS side
    low: float                # lowest track that the top side may take
    high: float               # highest track that the bottom side may take


SUPPLIES = ("VSS", "VDD")
TRACK_MARK = ":"


def net_of(track):
    """Net of a track name such as 'G:2'."""
    return track.split(TRACK_MARK)[0]


def routed_nets(columns):
    """Nets on more than one column, which need a track, with their x span.
    A net on one column only is joined there by its own stub."""
    found = {}
    for column in columns:
        for net in (column.bottom, column.top):
            if net and net not in SUPPLIES:
                found.setdefault(net, set()).add(column.x)
    return {net: (min(xs), max(xs)) for net, xs in found.items() if len(xs) > 1}


def _fits(column, net, y):
    """Whether one column can bring a net to a track at y."""
    if column.bottom == net and column.top == net:
        return True
    if column.bottom == net:
        return y <= column.high
    return y >= column.low


def _breaks(columns, spans, assignment):
    """True when two nets' Metal2 or two stubs of one column come too close."""
    nets = list(assignment)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            apart = abs(assignment[first] - assignment[second])
            (a0, a1), (b0, b1) = spans[first], spans[second]
            overlap = a0 - NET_CLEARANCE < b1 and b0 - NET_CLEARANCE < a1
            if overlap and apart < M2_PITCH - 1e-9:
                return True
    for column in columns:
        low, high = column.bottom, column.top
        if low not in assignment or high not in assignment or low == high:
            continue
        if assignment[high] - assignment[low] < STACK_CLEARANCE - 1e-9:
            return True
    return False


# tries of a height, at most, before the search gives up undecided
ASSIGN_STEPS = 20000


def assign(columns, heights, fixed=None, weights=None):
    """A track height for every routed net, from the candidate heights, by
    a depth-first search that places the widest nets first. fixed gives
    some tracks their own candidates, in order of preference. weights, by
    net, spreads the tracks apart after the search (see spread)."""
    spans = routed_nets(columns)
    order = sorted(spans, key=lambda net: (-(spans[net][1] - spans[net][0]), net))
    assignment = {}
    fixed = fixed or {}

    def choices(net):
        return [y for y in fixed.get(net, heights)
                if all(_fits(column, net, y) for column in columns
                       if net in (column.bottom, column.top))]

    steps = [0]

    def search(position):
        if position == len(order):
            return True
        net = order[position]
        for y in choices(net):
            steps[0] += 1
            if steps[0] > ASSIGN_STEPS:
                raise ChannelError(f"no track heights found for {len(order)} nets in "
                                   f"{ASSIGN_STEPS} steps; undecided")
            assignment[net] = y
            if not _breaks(columns, spans, assignment) and search(position + 1):
                return True
            del assignment[net]
        return False

    if not search(0):
        raise ChannelError(f"no track height for each of {len(order)} nets: "
                           f"{', '.join(order)}")
    if weights:
        spread(columns, spans, assignment, choices, weights)
    return assignment


def conflict(columns, heights, fixed=None):
    """A smallest set of tracks that take no heights together, found by
    dropping one track at a time, in name order, while the rest still fail,
    and whether that failure is undecided: a search that ran out of steps
    counts as a failure, so that no undecided set passes."""
    spans = routed_nets(columns)
    kept = sorted(spans)

    def outcome(tracks):
        trial = [Column(column.x, column.kind,
                        column.bottom if column.bottom in tracks else None,
                        column.top if column.top in tracks else None,
                        column.low, column.high) for column in columns]
        try:
            assign(trial, heights, fixed)
        except ChannelError as error:
            return "undecided" if "undecided" in str(error) else "fails"
        return "fits"

    last = outcome(kept)
    if last == "fits":
        return [], False
    for track in sorted(spans):
        trial = [name for name in kept if name != track]
        found = outcome(trial)
        if found != "fits":
            kept, last = trial, found
    return kept, last == "undecided"


def gate_devices(slots, devices, track):
    """Names of the devices whose gates a track reaches."""
    return sorted(name for slot in slots if slot.kind == "gate"
                  for name, side in zip((slot.bottom, slot.top), tracks_of(slot, devices))
                  if side == track)


def check_gates(slots, devices, columns, pins):
    """Refuse a gate whose net the channel cannot bring to it: a net that no
    other column holds, unless the cell draws that net's pin over a column
    whose two gates share it."""
    routed = routed_nets(columns)
    for index, slot in enumerate(slots):
        if slot.kind != "gate":
            continue
        sides = tracks_of(slot, devices)
        for name, track in zip((slot.bottom, slot.top), sides):
            net = net_of(track)
            if track in routed or (sides[0] == sides[1] and pins.get(net) == index):
                continue
            if net in pins:
                raise ChannelError(f"{name}: its gate is on pin {net}, which the cell draws "
                                   f"at slot {pins[net]}, not over slot {index}")
            raise ChannelError(f"{name}: its gate is on {net}, which no other column of "
                               f"the rows reaches")


def check_pins(slots, devices, pins):
    """Refuse a pin slot that does not hold its net in both rows."""
    for net, index in pins.items():
        slot = slots[index]
        held = gate_nets(slot, devices) if slot.kind == "gate" else (slot.bottom, slot.top)
        if held != (net, net):
            what = (f"the gates of {slot.bottom} and {slot.top}" if slot.kind == "gate"
                    else "the nodes")
            raise ChannelError(f"pin {net} is drawn over slot {index}, where {what} hold "
                               f"{held[0] or '-'} and {held[1] or '-'}")


def route(slots, devices, columns, pins, fixed=None, weights=None):
    """Track heights of the rows' nets, after check_gates; rows whose tracks
    take no heights are refused as explain words it."""
    check_gates(slots, devices, columns, pins)
    try:
        return assign(columns, heights(), fixed, weights)
    except ChannelError:
        raise explain(slots, devices, columns, heights(), fixed) from None


def explain(slots, devices, columns, heights, fixed=None):
    """A ChannelError for rows whose tracks take no heights, naming the
    smallest set of nets that fail together and the gates on them."""
    tracks, undecided = conflict(columns, heights, fixed)
    if not tracks:
        return ChannelError("the tracks failed once and then took their heights")
    named = []
    for track in tracks:
        gates = gate_devices(slots, devices, track)
        named.append(f"{track} (gates of {', '.join(gates)})" if gates else
                     f"{track} (no gate)")
    if undecided:
        return ChannelError(f"no track heights found for {', '.join(named)} together "
                            f"within {ASSIGN_STEPS} steps; undecided")
    return ChannelError(f"no track heights for {', '.join(named)} together")


# Spreading: two Metal2 tracks that run side by side couple about as the
# inverse of the gap between them, so the tracks of the weak nets are moved
# apart where the channel has room. Each pair of tracks that overlap in x
# costs (weight of one + weight of the other) x overlap / gap.
SPREAD_PASSES = 20


def coupling(spans, assignment, weights):
    """The spreading cost of an assignment."""
    total = 0.0
    tracks = sorted(assignment)
    for index, first in enumerate(tracks):
        for second in tracks[index + 1:]:
            weight = weights.get(net_of(first), 0) + weights.get(net_of(second), 0)
            if not weight:
                continue
            (a0, a1), (b0, b1) = spans[first], spans[second]
            overlap = min(a1, b1) - max(a0, b0) + M2_LANDING
            if overlap <= 0:
                continue
            gap = abs(assignment[first] - assignment[second]) - M2_WIDTH
            total += weight * overlap / gap
    return total


def spread(columns, spans, assignment, choices, weights):
    """Move one track at a time to the legal height of least cost, tracks
    in name order and heights in their order of preference, until a pass
    moves none or SPREAD_PASSES passes have run."""
    for _ in range(SPREAD_PASSES):
        moved = False
        for track in sorted(assignment):
            here = assignment[track]
            best, cost = here, coupling(spans, assignment, weights)
            for y in choices(track):
                assignment[track] = y
                if not _breaks(columns, spans, assignment):
                    trial = coupling(spans, assignment, weights)
                    if trial < cost - 1e-9:
                        best, cost = y, trial
            assignment[track] = best
            moved = moved or best != here
        if not moved:
            return


# drawing: rows of devices on columns, stubs, gate pads, Via1 and Metal2

GATE_TO_NODE = COLUMN_PITCH
BREAK_PITCH = 0.51            # end contacts of two strips across Act.b
END_NODE = 0.15               # Activ end to the centre of its end contact
HEIGHT_STEP = 0.05
LOWEST_VIA = 0.455            # Via1 landing M1.b clear of the VSS rail
HIGHEST_VIA = 2.905           # and of the VDD rail
STUB = 0.16
# Metal1 under a Via1: V1.c on the sides, V1.c1 on the ends
LANDING = (t.VIA1_SIZE + 2 * t.VIA1_ENCLOSURE, t.VIA1_SIZE + 2 * t.VIA1_END_ENCLOSURE)
M2_LANDING = 0.29
M2_WIDTH = 0.20
RAIL_CLEAR = 0.13 + 0.18 + 0.05   # lowest NMOS contact: its Metal1 keeps M1.b from VSS
PAD_METAL = 0.57                  # Metal1 on a gate pad, long enough for M1.d


@dataclass
class Slot:
    x: float
    kind: str                 # "node" or "gate"
    bottom: str | None        # net, or device name for a gate; None: nothing there
    top: str | None
    joins: tuple = (False, False)   # whether each row's diffusion runs on to the next node
    suffixes: tuple = ("", "")      # second-track suffix of each row's side, '' for none


def _split(token):
    name, _, suffix = token.partition(TRACK_MARK)
    return name, suffix


def parse_rows(nmos, pmos):
    """Slots of two aligned rows. Tokens are nets for nodes ('-' for a
    node without contact), device names for gates, and between two nodes
    '|' where the row's diffusion breaks and '=' where it runs on."""
    rows = [nmos.split(), pmos.split()]
    if len(rows[0]) != len(rows[1]):
        raise ChannelError("the NMOS and PMOS rows have different lengths")
    found = []
    position = 0
    while position < len(rows[0]):
        low, high = rows[0][position], rows[1][position]
        if low in "|=" or high in "|=":
            if low not in "|=" or high not in "|=":
                raise ChannelError(f"rows misaligned at token {position}")
            found[-1].joins = (low == "=", high == "=")
            position += 1
            continue
        (low, low_suffix), (high, high_suffix) = _split(low), _split(high)
        found.append(Slot(0.0, "", None if low == "-" else low, None if high == "-" else high,
                          suffixes=(low_suffix, high_suffix)))
        position += 1
    return found


def place(slots, devices, pins, left=0.105, pitch=0.48, offset=0.24):
    """x of every slot; the pin slots land on a Metal2 track."""
    x = left + END_NODE
    previous = None
    for slot in slots:
        slot.kind = "gate" if slot.bottom in devices or slot.top in devices else "node"
        if previous is not None:
            x += BREAK_PITCH if previous.kind == slot.kind == "node" else GATE_TO_NODE
        if any(slots[index] is slot for index in pins):
            x = offset + pitch * math.ceil((x - offset) / pitch - 1e-6)
        slot.x = round(x / 0.005) * 0.005
        previous = slot
    return x + END_NODE


def gate_nets(slot, devices):
    return tuple(devices[name].gate if name else None for name in (slot.bottom, slot.top))


def tracks_of(slot, devices):
    """Track names of both sides of a slot: its nets, with their suffixes."""
    nets = gate_nets(slot, devices) if slot.kind == "gate" else (slot.bottom, slot.top)
    return tuple(f"{net}{TRACK_MARK}{suffix}" if net and suffix else net
                 for net, suffix in zip(nets, slot.suffixes))


def _anchor(row):
    return (t.NMOS_BOTTOM, 1) if row == 0 else (t.PMOS_TOP, -1)


def _band(row, width):
    anchor, sense = _anchor(row)
    ends = (anchor, anchor + sense * width)
    return min(ends), max(ends)


class Plan:
    """Stands in for a canvas while the rows are measured."""

    name = "plan"

    def __init__(self):
        self.metal = {}
        self.metal2 = {}

    def box(self, *args):
        return None


def draw_rows(canvas, slots, devices, only=None):
    """Activ, contacts and their Metal1 for both rows; returns, for each
    slot and row, the y range of its contact Metal1 and the device width
    beside it (the narrower where two differ)."""
    found = {}
    for row in (0, 1):
        name_of = (lambda slot: slot.bottom) if row == 0 else (lambda slot: slot.top)
        strips, strip = [], []
        for index, slot in enumerate(slots):
            strip.append(index)
            last = index == len(slots) - 1
            if last or (slot.kind == "node" and slots[index + 1].kind == "node"
                        and not slot.joins[row]):
                strips.append(strip)
                strip = []
        for strip in strips:
            gates = [index for index in strip if slots[index].kind == "gate"]
            left = slots[strip[0]].x - END_NODE
            right = slots[strip[-1]].x + END_NODE
            for index in gates:
                x = slots[index].x - p.GATE_LENGTH / 2
                low, high = _band(row, devices[name_of(slots[index])].width)
                if only is None or index in only:
                    canvas.box("Activ", x, low, x + p.GATE_LENGTH, high)
            draw = only is None or strip[0] in only
            # node runs between gates
            edges = [left] + [edge for index in gates
                              for edge in (slots[index].x - p.GATE_LENGTH / 2,
                                           slots[index].x + p.GATE_LENGTH / 2)] + [right]
            neighbours = [None] + gates + [None]
            for run in range(len(gates) + 1):
                x0, x1 = edges[2 * run], edges[2 * run + 1]
                before, after = neighbours[run], neighbours[run + 1]
                widths = [devices[name_of(slots[index])].width
                          for index in (before, after) if index is not None]
                narrow, wide = min(widths), max(widths)
                low, high = _band(row, narrow)
                target = canvas if draw else Plan()  # measured, drawn elsewhere
                target.box("Activ", p.snap(x0), low, p.snap(x1), high)
                if wide > narrow:
                    low, high = _band(row, wide)
                    if before is not None and devices[name_of(slots[before])].width == wide:
                        target.box("Activ", p.snap(x0), low, p.snap(x1 - p.ACT_C), high)
                    else:
                        target.box("Activ", p.snap(x0 + p.ACT_C), low, p.snap(x1), high)
                low, high = _band(row, narrow)
                for index in strip:
                    slot = slots[index]
                    if slot.kind == "node" and x0 <= slot.x <= x1 and name_of(slot):
                        floor = low + p.ACTIV_ENCLOSURE
                        if row == 0 and name_of(slot) != "VSS":
                            floor = max(floor, RAIL_CLEAR)
                        bottom, top = p.contact_column(target, slot.x, floor,
                                                       high - p.ACTIV_ENCLOSURE)
                        bottom, top = bottom - p.M1_END_ENCLOSURE, top + p.M1_END_ENCLOSURE
                        if row == 0:
                            top = max(top, bottom + p.CONTACT_METAL_HEIGHT)
                        else:
                            bottom = min(bottom, top - p.CONTACT_METAL_HEIGHT)
                        found[(index, row)] = (bottom, top, narrow)
                    elif slot.kind == "node" and x0 <= slot.x <= x1:
                        found[(index, row)] = (None, None, narrow)
    return found


def columns(slots, devices, rows):
    """Channel columns, with the reach of each side from the drawn rows."""
    found = []
    clearance = p.M1_SPACE + LANDING[1] / 2
    for index, slot in enumerate(slots):
        if slot.kind == "node":
            low_metal = rows.get((index, 0), (None, None, 0))[1]
            high_metal = rows.get((index, 1), (None, None, 0))[0]
            high = HIGHEST_VIA if high_metal is None else high_metal - clearance
            low = LOWEST_VIA if low_metal is None else low_metal + clearance
            found.append(Column(slot.x, "node", *tracks_of(slot, devices), low, high))
            continue
        bottom, top = tracks_of(slot, devices)
        pad_low, pad_high = pad_range(slot, devices, slots)
        kind = "gate" if bottom == top else "half"
        found.append(Column(slot.x, kind, bottom, top, pad_low + STACK_CLEARANCE,
                            pad_high - STACK_CLEARANCE))
    return found


def pad_range(slot, devices, slots=None):
    """Lowest and highest centre of a poly pad in the gap of a gate slot,
    clear of its own Activ and of the wider Activ of the gates beside it."""
    n_width, p_width = devices[slot.bottom].width, devices[slot.top].width
    if slots is not None:
        index = slots.index(slot)
        for other in (index - 2, index + 2):
            if 0 <= other < len(slots) and slots[other].kind == "gate":
                n_width = max(n_width, devices[slots[other].bottom].width)
                p_width = max(p_width, devices[slots[other].top].width)
    n_top = t.NMOS_BOTTOM + n_width
    p_bottom = t.PMOS_TOP - p_width
    margin = p.CONT_TO_POLY_ACTIV + p.CONT / 2
    return p.snap(n_top + margin), p.snap(p_bottom - margin)


def heights():
    count = int(round((HIGHEST_VIA - LOWEST_VIA) / HEIGHT_STEP))
    return [round(LOWEST_VIA + HEIGHT_STEP * step, 3) for step in range(count + 1)]


def via_gap(x0, y0, x1, y1):
    """Space between the Via1 squares centred at two points, corner to
    corner where they overlap in neither axis."""
    return math.hypot(max(0.0, abs(x0 - x1) - t.VIA1_SIZE),
                      max(0.0, abs(y0 - y1) - t.VIA1_SIZE))


def draw_routes(canvas, slots, devices, rows, assignment, only=None):
    """Gate poly and pads, Metal1 stubs and Via1 of the slots; returns the
    x of every Via1 by net."""
    half = STUB / 2
    spans = {}
    placed = []

    def via(track, x, y, owner):
        for other_x, other_y, other in placed:
            gap = via_gap(x, y, other_x, other_y)
            if gap < t.VIA1_SPACE - 1e-9:
                raise ChannelError(f"the Via1 of {owner} on {track} at x = {x:.3f}, "
                                   f"y = {y:.3f} stands {gap:.3f} um from that of {other}, "
                                   f"under V1.b's {t.VIA1_SPACE} um")
        placed.append((x, y, owner))
        half_via = t.VIA1_SIZE / 2
        canvas.box("Via1", x - half_via, y - half_via, x + half_via, y + half_via)
        p.metal(canvas, net_of(track), p.via1_landing(x, y))
        spans.setdefault(track, []).append(x)

    def stub(net, x, y0, y1):
        if abs(y1 - y0) > 1e-9:
            p.metal(canvas, net, (x - half, min(y0, y1), x + half, max(y0, y1)))

    for index, slot in enumerate(slots):
        if only is not None and index not in only:
            continue
        if slot.kind == "node":
            low = rows.get((index, 0), (None, None, 0))
            high = rows.get((index, 1), (None, None, 0))
            sides = tracks_of(slot, devices)
            for row, net, track, (m0, m1, _) in ((0, slot.bottom, sides[0], low),
                                                  (1, slot.top, sides[1], high)):
                if net is None:
                    continue
                stub(net, slot.x, m0, m1)
                if net == "VSS":
                    stub(net, slot.x, 0, m1)
                elif net == "VDD":
                    stub(net, slot.x, m0, t.ROW_HEIGHT)
                # a supply node on a track ('VDD:tie') also feeds tied gates
                if track in assignment:
                    y = assignment[track]
                    end = m1 if row == 0 else m0
                    stub(net, slot.x, end, y)
                    if not (row == 1 and sides[0] == track):
                        via(track, slot.x, y, f"the {net} node at x = {slot.x:.3f}")
            if slot.bottom and slot.bottom == slot.top:
                ends = [assignment[side] for side in sides if side in assignment]
                if len(ends) == 2 and sides[0] != sides[1]:
                    # join the net's two tracks
                    stub(slot.bottom, slot.x, *ends)
                elif len(ends) < 2:
                    stub(slot.bottom, slot.x, low[1], high[0])
            continue
        # gate poly, one pad per net, a stub to its track
        bottom, top = tracks_of(slot, devices)
        pad_low, pad_high = pad_range(slot, devices, slots)
        n_low, n_high = _band(0, devices[slot.bottom].width)
        p_low, p_high = _band(1, devices[slot.top].width)
        x0, x1 = slot.x - p.GATE_LENGTH / 2, slot.x + p.GATE_LENGTH / 2
        if bottom == top and bottom not in assignment:
            # a net on this column only, an input pin that the cell draws over the pad
            pad = p.snap((pad_low + pad_high) / 2)
            canvas.box("GatPoly", x0, n_low - p.END_CAP, x1, p_high + p.END_CAP)
            p.poly_contact(canvas, slot.x, pad)
            continue
        if bottom == top:
            y = assignment[bottom]
            pad = min(max(y, pad_low), pad_high)
            canvas.box("GatPoly", x0, n_low - p.END_CAP, x1, p_high + p.END_CAP)
            p.poly_contact(canvas, slot.x, pad)
            reach = p.CONT / 2 + p.M1_END_ENCLOSURE
            stub(net_of(bottom), slot.x, pad + reach - PAD_METAL, pad + reach)
            stub(net_of(bottom), slot.x, pad, y)
            via(bottom, slot.x, y, f"the gates of {slot.bottom} and {slot.top}")
            continue
        if pad_high - pad_low < PAD_CLEARANCE - 1e-9:
            raise ChannelError(f"the gap at x = {slot.x:.3f} holds no two poly pads, for "
                               f"{slot.bottom} on {net_of(bottom)} and {slot.top} on "
                               f"{net_of(top)}")
        canvas.box("GatPoly", x0, n_low - p.END_CAP, x1, pad_low)
        canvas.box("GatPoly", x0, pad_high, x1, p_high + p.END_CAP)
        reach = p.CONT / 2 + p.M1_END_ENCLOSURE
        for track, pad, sense, name in ((bottom, pad_low, -1, slot.bottom),
                                        (top, pad_high, 1, slot.top)):
            y = assignment[track]
            net = net_of(track)
            p.poly_contact(canvas, slot.x, pad)
            stub(net, slot.x, pad - sense * reach, pad - sense * reach + sense * PAD_METAL)
            stub(net, slot.x, pad, y)
            via(track, slot.x, y, f"the gate of {name}")

    return spans


def draw_tracks(canvas, spans, assignment, tracks):
    """The Metal2 of some tracks, across every Via1 that they hold."""
    for track in tracks:
        xs, y = spans[track], assignment[track]
        box = (min(xs) - M2_LANDING / 2, y - M2_WIDTH / 2, max(xs) + M2_LANDING / 2,
               y + M2_WIDTH / 2)
        canvas.box("Metal2", *box)
        canvas.metal2.setdefault(net_of(track), []).append(box)


def node_pin_box(x, track, bottom, top):
    """Metal1 of an output pin on a node column at x, from bottom to top,
    reaching out to the Via1 landing of the Metal2 track at x = track."""
    half = p.via1_landing(track, 0)[2] - track
    return (p.snap(min(x - STUB / 2, track - half)), bottom,
            p.snap(max(x + STUB / 2, track + half)), top)


def gate_pin_box(x, track=None):
    """Metal1 of an input pin on a gate column: a Via1 landing wide, over
    every Metal1 track crossing that a Via1 may take between the rails, so
    it covers the column's poly contact. Where the net also has a track at
    y = track, the box reaches that Via1's landing, to leave no notch."""
    usable = [t.m1_track_y(k) for k in t.SIGNAL_TRACKS
              if LOWEST_VIA <= t.m1_track_y(k) <= HIGHEST_VIA]
    low, high = p.via1_landing(x, usable[0])[1], p.via1_landing(x, usable[-1])[3]
    if track is not None:
        low = min(low, p.via1_landing(x, track)[1])
        high = max(high, p.via1_landing(x, track)[3])
    return p.landing_column(x, low, high)
