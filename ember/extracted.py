"""Strict reading of a Magic netlist of one subcircuit

signoff extract and the study's own Magic run both write an ngspice netlist
of one subcircuit: X lines for the devices and C lines for the wiring. The
wiring report and the study read it through read(), which refuses anything
it does not understand, and each turns the device lines into what it
needs."""

import math
import re
from dataclasses import dataclass

_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6}
_NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumk]?)",
                     re.IGNORECASE)


class ExtractedError(ValueError):
    pass


def number(text, where, what):
    """A SPICE number with its scale letter, which must be finite."""
    match = _NUMBER.fullmatch(text)
    if not match:
        raise ExtractedError(f"{where}: cannot read the {what} {text!r}")
    value = float(match.group(1)) * _SCALE[match.group(2).lower()]
    if not math.isfinite(value):
        raise ExtractedError(f"{where}: the {what} {text!r} is not finite")
    return value


@dataclass
class DeviceCard:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict     # lower-case key to its text, as written


@dataclass
class Cards:
    cell: str
    ports: list
    devices: list        # (where, DeviceCard) of each X line
    capacitors: list     # (name, net, net, F)


def read(text, source):
    """The subcircuit's name, ports, device lines and capacitors. A line
    that is none of these, a line outside the subcircuit, a garbled or
    negative capacitance and a netlist without .subckt or .ends fail."""
    lines = []
    for count, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ExtractedError(f"{source}, line {count}: a continuation with nothing "
                                     f"before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((count, line.strip()))

    cell, ports, ended = None, None, False
    devices, capacitors = [], []
    for count, line in lines:
        where = f"{source}, line {count} ({line})"
        words = line.split()
        head = words[0].lower()
        if ended:
            raise ExtractedError(f"{where}: a line after .ends")
        if head == ".subckt":
            if ports is not None or len(words) < 3:
                raise ExtractedError(f"{where}: cannot read the subcircuit line")
            cell, ports = words[1], words[2:]
        elif ports is None:
            raise ExtractedError(f"{where}: a line before .subckt")
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            devices.append((where, device(words, where)))
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractedError(f"{where}: a capacitor needs two nets and a value")
            farads = number(words[3], where, "capacitance")
            if farads < 0:
                raise ExtractedError(f"{where}: the capacitance is negative")
            if words[1].lower() == words[2].lower():
                raise ExtractedError(f"{where}: both ends of the capacitor are on one net")
            capacitors.append((words[0], words[1], words[2], farads))
        else:
            raise ExtractedError(f"{where}: cannot read the line")
    if ports is None:
        raise ExtractedError(f"{source}: no .subckt")
    if not ended:
        raise ExtractedError(f"{source}: no .ends, the netlist is truncated")
    return Cards(cell, ports, devices, capacitors)


def device(words, where):
    """An X line: name, drain, gate, source, bulk, model, then key=value
    parameters. Which models and keys are wanted is the caller's."""
    if len(words) < 6:
        raise ExtractedError(f"{where}: a device needs D G S B and a model")
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not text:
            raise ExtractedError(f"{where}: cannot read {word!r}")
        if key.lower() in parameters:
            raise ExtractedError(f"{where}: {key} is given twice")
        parameters[key.lower()] = text
    return DeviceCard(*words[:6], parameters)
