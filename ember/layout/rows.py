"""Fingers and series pairs of the channel rows"""

import math
from dataclasses import replace
from typing import NamedTuple

from ember import template as t
from ember.layout.channel import SUPPLIES, TRACK_MARK, ChannelError, parse_rows
from ember.layout.primitives import SMALLEST_WIDTH
from ember.netlist import WIDTH_MIN

KINDS = ("nmos", "pmos")
# gate of the always-on device of a series pair
TIED_ON = {"nmos": "VDD", "pmos": "VSS"}
TIE_SUFFIX = "tie"


def _beside(device, left, right):
    """Whether the nodes on both sides of a gate are its drain and its
    source, in either order."""
    return (left, right) in ((device.drain, device.source), (device.source, device.drain))


def _runs(slots, row):
    """Runs of node slots that one row's diffusion joins without a gate
    between them ('='), as lists of slot indices."""
    found, run = [], []
    for index, slot in enumerate(slots):
        if slot.kind != "node":
            run = []
            continue
        if not run:
            found.append(run)
        run.append(index)
        if not slot.joins[row]:
            run = []
    return found


def _hidden_terminals(device, other):
    """The terminals of a gate's device that may lie on its uncontacted
    side, given the net on its other side (None where that is unknown)."""
    terminals = [device.drain, device.source]
    if other in terminals and terminals.count(other) == 1:
        terminals.remove(other)
    return set(terminals)


def node_nets(slots, row, every):
    """The net of every node slot of one row. A contacted node has its
    token's net. An uncontacted one ('-') has the net of a contacted node
    that its diffusion runs on to, else the one terminal that the devices
    of the gates beside it can share there. Uncontacted nodes of the second
    kind are returned apart, as hidden, with the devices beside them."""
    names = [slot.top if row else slot.bottom for slot in slots]
    nets, hidden = {}, {}
    for run in _runs(slots, row):
        contacted = {names[index] for index in run if names[index] is not None}
        if len(contacted) > 1:
            raise ChannelError(f"the {KINDS[row]} diffusion through slots {run[0]} to "
                               f"{run[-1]} joins {', '.join(sorted(contacted))}")
        for index in run:
            nets[index] = next(iter(contacted)) if contacted else None
    for index, net in list(nets.items()):
        if net is not None:
            continue
        beside = [gate for gate in (index - 1, index + 1)
                  if 0 <= gate < len(slots) and names[gate] in every]
        if not beside:
            raise ChannelError(f"the uncontacted node at slot {index} of the {KINDS[row]} "
                               f"row has no gate beside it")
        shared = None
        for gate in beside:
            other = gate + (gate - index)
            terminals = _hidden_terminals(every[names[gate]], nets.get(other))
            shared = terminals if shared is None else shared & terminals
        devices = sorted({names[gate] for gate in beside})
        if len(shared) != 1:
            terminals = [f"{name} ({every[name].drain}, {every[name].source})"
                         for name in devices]
            raise ChannelError(f"the uncontacted node at slot {index} of the {KINDS[row]} "
                               f"row joins {' and '.join(terminals)}, which share "
                               f"{'no' if not shared else 'more than one'} terminal there")
        nets[index] = shared.pop()
        hidden[index] = (nets[index], devices)
    return nets, hidden


def _check_hidden(hidden, every, row):
    """A net on an uncontacted node reaches nothing but the devices beside it."""
    places = {}
    for index, (net, devices) in hidden.items():
        places.setdefault(net, []).append(index)
        users = sorted(name for name, device in every.items()
                       if net in (device.drain, device.gate, device.source))
        strangers = [name if name not in devices else f"the gate of {name}"
                     for name in users if name not in devices or every[name].gate == net]
        if strangers:
            raise ChannelError(f"{net} lies on the uncontacted node at slot {index} of the "
                               f"{KINDS[row]} row, between {' and '.join(devices)}, which "
                               f"no contact joins to {', '.join(strangers)}")
    for net, indices in places.items():
        if len(indices) > 1:
            raise ChannelError(f"{net} lies on uncontacted nodes at slots "
                               f"{', '.join(map(str, indices))} of the {KINDS[row]} row, "
                               f"which no contact joins")


def _summary(device, largest):
    needed = max(1, math.ceil(device.width / largest - 1e-9))
    return (f"{device.name} (w = {device.width:.2f} um; the {device.kind} row holds "
            f"{largest:.2f} um, so it needs {needed} slot{'s' if needed > 1 else ''})")


def slot_devices(devices, nmos_row, pmos_row, largest):
    """The device that every gate slot of two rows draws, by name. A device
    named in k slots is drawn as k fingers, each a one-finger copy of width
    w/k, and its netlist must say ng=k. largest holds the widest finger of
    each kind that a row takes."""
    every = {device.name: device for device in devices}
    slots = parse_rows(nmos_row, pmos_row)
    counts = dict.fromkeys(every, 0)

    # check the gate columns and the nodes beside every gate
    for index, slot in enumerate(slots):
        if (slot.bottom in every) != (slot.top in every):
            raise ChannelError(f"slot {index} holds a gate in one row only")
        slot.kind = "gate" if slot.bottom in every else "node"
    for row, kind in enumerate(KINDS):
        names = [slot.top if row else slot.bottom for slot in slots]
        for index, name in enumerate(names):
            if name not in every:
                continue
            device = every[name]
            if device.kind != kind:
                raise ChannelError(f"{name} is a {device.kind} in the {kind} row")
            if index == 0 or index == len(names) - 1:
                raise ChannelError(f"{name} ends the {kind} row at slot {index}")
            if names[index - 1] in every or names[index + 1] in every:
                raise ChannelError(f"{name} at slot {index} of the {kind} row has a "
                                   f"gate beside it where a node must be")
        nets, hidden = node_nets(slots, row, every)
        for index, name in enumerate(names):
            if name not in every:
                continue
            device = every[name]
            left, right = nets[index - 1], nets[index + 1]
            if not _beside(device, left, right):
                shown = [net if names[place] is not None else f"{net} (uncontacted)"
                         for net, place in ((left, index - 1), (right, index + 1))]
                raise ChannelError(f"{name} at slot {index} of the {kind} row lies between "
                                   f"{shown[0]} and {shown[1]}, not between its "
                                   f"drain {device.drain} and source {device.source}")
            counts[name] += 1
        _check_hidden(hidden, every, row)

    # check that every tied gate reaches its supply on a track
    nodes = {(slot.top if row else slot.bottom, slot.suffixes[row])
             for slot in slots for row in (0, 1)
             if (slot.top if row else slot.bottom) not in every}
    for slot in slots:
        for row in (0, 1):
            name = slot.top if row else slot.bottom
            if name not in every or every[name].gate not in SUPPLIES:
                continue
            gate, suffix = every[name].gate, slot.suffixes[row]
            track = f"{gate}{TRACK_MARK}{suffix}"
            if not suffix or (gate, suffix) not in nodes:
                raise ChannelError(f"{name}: its gate is tied to {gate}, so it needs a track "
                                   f"such as {gate}{TRACK_MARK}{TIE_SUFFIX} that a {gate} node "
                                   f"also names, and {track if suffix else gate} has none")

    # measure the fingers
    found = {}
    for name, device in every.items():
        limit = largest[device.kind]
        summary = _summary(device, limit)
        count = counts[name]
        if count == 0:
            raise ChannelError(f"{summary} is in no slot")
        if device.width / count > limit + 1e-9:
            raise ChannelError(f"{summary} is named in only {count} "
                               f"slot{'s' if count > 1 else ''}")
        if count != device.fingers:
            raise ChannelError(f"{summary} is named in {count} slot{'s' if count > 1 else ''}, "
                               f"but its netlist says ng={device.fingers}")
        finger = device.width / count
        if finger < SMALLEST_WIDTH - 1e-9:
            raise ChannelError(f"{summary}: a finger of {finger:.3f} um is below the "
                               f"smallest contacted width, {SMALLEST_WIDTH:.2f} um")
        if abs(finger / t.GRID - round(finger / t.GRID)) > 1e-6:
            raise ChannelError(f"{summary}: a finger of {finger:.4f} um is off the "
                               f"{t.GRID} um grid")
        found[name] = replace(device, width=round(finger, 3), fingers=1)
    return found


class SeriesPair(NamedTuple):
    lines: list     # netlist lines, as ember.netlist.parse reads them
    row: str        # row tokens from drain to source


def series_pair(name, drain, gate, source, kind, width, length=0.13, suffix=TIE_SUFFIX):
    """A device weaker than the smallest contacted width, as two devices of
    that width in series, with the inner node (name_s) uncontacted. The
    drain is the output side. width only marks the device as weak, and
    every width below the smallest contacted one gives the same pair.

    The always-on device (name_t) sits next to the drain and the gated one
    next to the source. The input's gate-to-drain overlap then loads the
    inner node rather than the output, so an input edge kicks the weak
    output less, and the gated device's source stays on the source net,
    which keeps it free of body effect where that net is a rail. The tied gate takes the track suffix given, which
    a node of its supply must also carry."""
    if kind not in KINDS:
        raise ChannelError(f"{name}: unknown device kind {kind!r}")
    where = f"{name} (w = {width:.3f} um)"
    if width >= SMALLEST_WIDTH - 1e-9:
        raise ChannelError(f"{where}: a device at or above the smallest contacted width, "
                           f"{SMALLEST_WIDTH:.2f} um, is drawn as it is, not as a series pair")
    if width < WIDTH_MIN - 1e-9:
        raise ChannelError(f"{where}: the width is below the kit's {WIDTH_MIN} um")
    if not suffix:
        raise ChannelError(f"{name}: the tied gate needs a track suffix")

    inner, tied = f"{name}_s", f"{name}_t"
    bulk = "VSS" if kind == "nmos" else "VDD"
    sizes = f"w={SMALLEST_WIDTH:.2f} l={length:.2f}"
    lines = [f"{tied} {drain} {TIED_ON[kind]} {inner} {bulk} {kind} {sizes}",
             f"{name} {inner} {gate} {source} {bulk} {kind} {sizes}"]
    row = f"{drain} {tied}{TRACK_MARK}{suffix} - {name} {source}"
    return SeriesPair(lines, row)
