"""Cell netlists"""

import re
from dataclasses import dataclass, field

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
SUPPLIES = ("VDD", "VSS")
LENGTH_MIN = 0.13
WIDTH_MIN = 0.15


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int = 1


@dataclass
class Instance:
    name: str
    cell: str
    nets: list


@dataclass
class Netlist:
    cell: str
    ports: list
    directions: dict
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        for instance in self.instances:
            found.update(instance.nets)
        return found


_NUMBER = re.compile(r"^([0-9]*\.?[0-9]+)(u|n)?$")
_COUNT = re.compile(r"^[0-9]+$")


def _length(text, where):
    match = _NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the length {text!r}")
    value = float(match.group(1))
    if match.group(2) == "n":
        value /= 1000
    return value


def parse(cell, ports, text, directions):
    """Read the small netlist that a cell module holds.

    Lines are 'M<name> D G S B nmos|pmos w=<um> l=<um> [ng=<fingers>]' or
    'X<name> <nets...> <cell>'; '*' starts a comment. w is the total
    width of every finger.
    """
    netlist = Netlist(cell=cell, ports=list(ports), directions=dict(directions))
    names = set()
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("*", 1)[0].strip()
        if not line:
            continue
        where = f"{cell}, netlist line {number}"
        words = line.split()
        name = words[0]
        if name.upper() in names:
            raise NetlistError(f"{where}: device {name} appears twice")
        names.add(name.upper())
        if name[0] in "Mm":
            netlist.devices.append(_device(words, where))
        elif name[0] in "Xx":
            if len(words) < 3:
                raise NetlistError(f"{where}: an instance needs nets and a cell")
            netlist.instances.append(Instance(name, words[-1], words[1:-1]))
        else:
            raise NetlistError(f"{where}: cannot read {line!r}")
    check(netlist)
    return netlist


def _device(words, where):
    if len(words) not in (8, 9):
        raise NetlistError(f"{where}: a device needs D G S B, a kind, w=, l= and at most "
                           f"ng=, found {len(words)} fields")
    name, drain, gate, source, bulk, kind = words[:6]
    if kind not in MODELS:
        raise NetlistError(f"{where}: unknown device kind {kind!r}")
    sizes = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if key not in ("w", "l", "ng") or not value or key in sizes:
            raise NetlistError(f"{where}: cannot read {word!r}")
        sizes[key] = value
    if not {"w", "l"} <= set(sizes):
        raise NetlistError(f"{where}: a device needs both w= and l=")
    fingers = sizes.get("ng", "1")
    if not _COUNT.match(fingers):
        raise NetlistError(f"{where}: cannot read the finger count {fingers!r}")
    if int(fingers) < 1:
        raise NetlistError(f"{where}: ng={fingers} leaves the device no finger")
    return Device(name, kind, drain, gate, source, bulk, _length(sizes["w"], where),
                  _length(sizes["l"], where), int(fingers))


def check(netlist):
    """Refuse a netlist that no view can be written from."""
    cell = netlist.cell
    if not netlist.devices and not netlist.instances and not set(SUPPLIES) <= set(netlist.ports):
        raise NetlistError(f"{cell}: an empty cell still needs VDD and VSS ports")
    if len(set(netlist.ports)) != len(netlist.ports):
        raise NetlistError(f"{cell}: a port is listed twice")
    for port in netlist.ports:
        if netlist.directions.get(port) not in ("input", "output", "inout"):
            raise NetlistError(f"{cell}: port {port} has no direction")
    for device in netlist.devices:
        where = f"{cell}, device {device.name}"
        if device.width < WIDTH_MIN:
            raise NetlistError(f"{where}: width {device.width} um is below {WIDTH_MIN} um")
        if not isinstance(device.fingers, int) or device.fingers < 1:
            raise NetlistError(f"{where}: {device.fingers!r} is no finger count")
        if device.width / device.fingers < WIDTH_MIN - 1e-9:
            raise NetlistError(f"{where}: a finger of {device.width / device.fingers:.3f} um "
                               f"is below {WIDTH_MIN} um")
        if device.length < LENGTH_MIN:
            raise NetlistError(f"{where}: length {device.length} um is below {LENGTH_MIN} um")
        wanted = "VSS" if device.kind == "nmos" else "VDD"
        if device.bulk != wanted:
            raise NetlistError(f"{where}: {device.kind} bulk is {device.bulk}, not {wanted}")
    used = set()
    for device in netlist.devices:
        used.update((device.drain, device.gate, device.source, device.bulk))
    for instance in netlist.instances:
        used.update(instance.nets)
    for port in netlist.ports:
        if port not in used and port not in SUPPLIES:
            raise NetlistError(f"{cell}: port {port} connects to nothing")
