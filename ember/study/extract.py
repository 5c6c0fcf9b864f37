"""Magic extraction of the study core and its device check"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ember import kit
from ember.extracted import ExtractedError, read as read_cards
from ember.cells import fadb_core as core
from ember.netlist import MODELS, NetlistError, parse
from ember.study import StudyError

SCRIPT = Path(__file__).with_name("extract_core.tcl")
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
DONE = "STUDY DONE"
# the only warnings that the study copy may raise: its bulk labels share a
# name with the supply metal, which the taps of a row join
ALLOWED = re.compile(r'^Label "(VDD|VSS)" attached to more than one unconnected node: \S+$')
# widths agree to the layout grid
WIDTH_TOLERANCE = 0.0025
KINDS = {model: kind for kind, model in MODELS.items()}


@dataclass
class Extracted:
    cell: str
    ports: list
    netlist: object          # ember.netlist.Netlist of the devices
    capacitors: list         # (name, net, net, farads)


def read(text, cell=core.NAME, source="netlist"):
    """The one subcircuit of a Magic ngspice netlist, read strictly."""
    try:
        cards = read_cards(text, source)
    except ExtractedError as error:
        raise StudyError(str(error)) from error
    if cards.cell != cell:
        raise StudyError(f"{source}: the subcircuit is {cards.cell}, not {cell}")
    devices = [_device(card, where) for where, card in cards.devices]
    try:
        netlist = parse(cell, cards.ports, "\n".join(devices),
                        {port: "inout" for port in cards.ports})
    except NetlistError as error:
        raise StudyError(f"{source}: {error}") from error
    return Extracted(cards.cell, cards.ports, netlist, cards.capacitors)


def _device(card, where):
    """A Magic device line in the form that ember.netlist.parse reads."""
    if card.model not in KINDS:
        raise StudyError(f"{where}: unknown model {card.model!r}")
    sizes = card.parameters
    if "w" not in sizes or "l" not in sizes:
        raise StudyError(f"{where}: the device has no w= or l=")
    return (f"M{card.name} {card.drain} {card.gate} {card.source} {card.bulk} "
            f"{KINDS[card.model]} w={sizes['w']} l={sizes['l']}")


def check(extracted, wanted=core.NETLIST):
    """Every device of the schematic, with its width, once; the internal
    nets of the schematic may carry any name that Magic gave them."""
    if sorted(extracted.ports) != sorted(wanted.ports):
        raise StudyError(f"{extracted.cell}: ports {sorted(extracted.ports)}, "
                         f"expected {sorted(wanted.ports)}")
    ports = set(wanted.ports)
    names = {}
    unused = list(extracted.netlist.devices)

    def same(net, found):
        if net in ports or found in ports:
            return net == found
        if net in names:
            return names[net] == found
        return found not in names.values()

    for device in sorted(wanted.devices, key=lambda device: device.name):
        joined = []
        for other in unused:
            if other.kind != device.kind or not same(device.gate, other.gate):
                continue
            for drain, source in ((other.drain, other.source), (other.source, other.drain)):
                if same(device.drain, drain) and same(device.source, source):
                    joined.append((other, drain, source))
                    break
        sized = [entry for entry in joined
                 if abs(entry[0].width - device.width) <= WIDTH_TOLERANCE]
        if not sized:
            seen = ", ".join(f"{entry[0].width:.3f}" for entry in joined)
            said = f" (found at w = {seen} um)" if joined else ""
            raise StudyError(f"{extracted.cell}: device {device.name} ({device.kind}, "
                             f"{device.drain} {device.gate} {device.source}, "
                             f"w = {device.width:.2f} um) is missing from the extracted "
                             f"netlist{said}")
        other, drain, source = sized[0]
        for net, found in ((device.drain, drain), (device.source, source),
                           (device.gate, other.gate)):
            if net not in ports:
                names[net] = found
        unused.remove(other)
    if unused:
        raise StudyError(f"{extracted.cell}: the extracted netlist has devices that the "
                         f"schematic lacks: {', '.join(device.name for device in unused)}")
    return names


def magic(gds, cell, out):
    """Run the committed Magic script on a study copy; returns its log."""
    if shutil.which("magic") is None:
        raise StudyError("magic is not on PATH")
    rc = kit.root() / MAGICRC
    if not rc.is_file():
        raise StudyError(f"no Magic set-up at {rc}")
    gds, out = Path(gds).resolve(), Path(out).resolve()
    if not gds.is_file():
        raise StudyError(f"no study layout at {gds}")
    out.unlink(missing_ok=True)
    environment = {**os.environ, "STUDY_GDS": str(gds), "STUDY_CELL": cell,
                   "STUDY_OUT": str(out)}
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)],
                          cwd=out.parent, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (out.parent / "extract.log").write_text(log)
    if done.returncode != 0 or DONE not in log.splitlines():
        raise StudyError(f"Magic did not finish the extraction (exit {done.returncode}); "
                         f"see {out.parent / 'extract.log'}")
    if "STUDY ERROR" in log:
        raise StudyError(next(line for line in log.splitlines() if "STUDY ERROR" in line))
    for line in log.splitlines():
        if line.startswith("STUDY FEEDBACK ") and not ALLOWED.match(line[15:].strip()):
            raise StudyError(f"Magic warns: {line[15:].strip()}")
    if not out.is_file():
        raise StudyError(f"Magic wrote no netlist at {out}")
    return log


def extract(gds, out):
    """Extract the study core, read it back and check it against the schematic."""
    magic(gds, core.NAME, out)
    found = read(Path(out).read_text(), core.NAME, str(out))
    check(found)
    return found
