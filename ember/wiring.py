"""Wiring and junction load of each net"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ember import cells, kit
from ember import extracted as magic

COMMAND = "python -m ember.wiring"
LIBRARY = Path("signoff/library.toml")
MODELS = "libs.tech/ngspice/models"
CORNER_LIBRARY = "cornerMOSlv.lib"
MODEL_CARDS = "sg13g2_moslv_parm.lib"
PROCESS = "tt"
KINDS = ("logic", "latch")
SUPPLIES = ("VDD", "VSS")
# device subcircuit of the extracted netlist, and the prefix of its kit model
# card (PREFIX_psp) and of its corner factors (PREFIX_cjorbot)
DEVICES = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}
# instance parameters that Magic writes; a device with any other, or with a
# multiplier or finger count other than 1, is refused
SIZES = ("w", "l", "ad", "pd", "as", "ps")
SINGLE = ("m", "ng", "nf")
IGNORED = ("pre_layout",)
# model switches that the formula assumes: the gate edge taken out of the
# perimeter (swjuncap 3), the drain with the source's parameters (swjunasym 0),
# the drawn width (swgeo 1) and no width offset of the active area (wvaro 0)
SWITCHES = {"swjuncap": 3.0, "swjunasym": 0.0, "swgeo": 1.0, "wvaro": 0.0}
class WiringError(RuntimeError):
    pass


def number(text, where, what):
    try:
        return magic.number(text, where, what)
    except magic.ExtractedError as error:
        raise WiringError(str(error)) from error


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}") from error


# kit junction parameters

@dataclass(frozen=True)
class Junction:
    bottom: float        # F/m^2, cjorbot
    sidewall: float      # F/m, cjorsti, the STI edge
    gate_edge: float     # F/m, cjorgat
    width_offset: float  # m, effective less drawn width, -2 wot

    def parts(self, area, perimeter, width):
        """Bottom, STI-edge and gate-edge capacitance at zero bias, in F.
        PSP takes the effective width out of the perimeter as the gate
        edge and clips what is left at zero."""
        edge = max(width + self.width_offset, 0.0)
        return (self.bottom * area, self.sidewall * max(perimeter - edge, 0.0),
                self.gate_edge * edge)

    def capacitance(self, area, perimeter, width):
        return sum(self.parts(area, perimeter, width))


def corner_factors(folder, process=PROCESS):
    """The .param values of one MOS section of the kit's corner library."""
    path = Path(folder) / CORNER_LIBRARY
    factors, inside, closed = {}, False, False
    for count, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1].lower() == f"mos_{process}":
            inside = True
        elif inside and head == ".endl":
            closed = True
            break
        elif inside and head == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if not match:
                raise WiringError(f"{path}, line {count}: cannot read {line.strip()!r}")
            factors[match.group(1).lower()] = number(match.group(2), f"{path}, line {count}",
                                                     "factor")
    if not inside:
        raise WiringError(f"{path} has no section mos_{process}")
    if not closed:
        raise WiringError(f"{path}: section mos_{process} has no .endl")
    return factors


def model_card(folder, name):
    """The parameters of one .model card, by lower-case name, as written."""
    path = Path(folder) / MODEL_CARDS
    lines = read_text(path).splitlines()
    heads = [[word.lower() for word in line.split()[:2]] for line in lines]
    if [".model", name] not in heads:
        raise WiringError(f"{path} has no model {name}")
    start = heads.index([".model", name])
    text = " ".join(lines[start].split()[3:])
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]

    # refuse anything that is not a name = value pair
    pair = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")
    left = pair.sub("", text).strip()
    if left:
        raise WiringError(f"{path}, model {name}: cannot read {left[:40]!r}")
    return {key.lower(): value for key, value in pair.findall(text)}


def evaluate(text, factors, where):
    """A card value: a number, or a number times one corner factor."""
    bare = text.strip("'").strip()
    match = re.fullmatch(r"(\S+?)\s*\*\s*(\w+)", bare)
    if match:
        factor = match.group(2).lower()
        if factor not in factors:
            raise WiringError(f"{where}: the corner sets no {factor}")
        return number(match.group(1), where, "value") * factors[factor]
    return number(bare, where, "value")


def junctions(folder=None, process=PROCESS):
    """Junction parameters of each device model, from the kit's model files."""
    if folder is None:
        try:
            folder = kit.root() / MODELS
        except kit.KitError as error:
            raise WiringError(str(error)) from error
    factors = corner_factors(folder, process)
    found = {}
    for device, prefix in DEVICES.items():
        card = model_card(folder, f"{prefix}_psp")

        def value(key):
            where = f"{Path(folder) / MODEL_CARDS}, {prefix}_psp {key}"
            if key not in card:
                raise WiringError(f"{where}: not on the card")
            return evaluate(card[key], factors, where)

        for key, wanted in SWITCHES.items():
            if value(key) != wanted:
                raise WiringError(f"{prefix}_psp has {key} = {card[key]}; "
                                  f"the junction formula needs {wanted:g}")
        found[device] = Junction(value("cjorbot"), value("cjorsti"), value("cjorgat"),
                                 -2 * value("wot"))
    return found


# extracted netlist

@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    sizes: dict          # SIZES in m and m^2


@dataclass
class Extracted:
    cell: str
    ports: list
    devices: list
    capacitors: list     # (name, net, net, F)


def _device(card, where):
    if card.model not in DEVICES:
        raise WiringError(f"{where}: unknown device model {card.model!r}")
    sizes = {}
    for key, text in card.parameters.items():
        if key in IGNORED:
            continue
        value = number(text, where, key)
        if key in SINGLE:
            if value != 1:
                raise WiringError(f"{where}: {key}={text} is not handled, only 1")
        elif key in SIZES:
            if value < 0:
                raise WiringError(f"{where}: {key}={text} is negative")
            sizes[key] = value
        else:
            raise WiringError(f"{where}: unknown device parameter {key!r}")
    missing = [key for key in SIZES if key not in sizes]
    if missing:
        raise WiringError(f"{where}: the device has no {', '.join(missing)}")
    return Device(card.name, card.model, card.drain, card.gate, card.source, card.bulk, sizes)


def read(path):
    """The one subcircuit of a Magic netlist, read strictly."""
    try:
        cards = magic.read(read_text(path), str(path))
    except magic.ExtractedError as error:
        raise WiringError(str(error)) from error
    devices = [_device(card, where) for where, card in cards.devices]
    if not devices:
        raise WiringError(f"{path}: the subcircuit holds no device")
    return Extracted(cards.cell, cards.ports, devices, cards.capacitors)


# report

@dataclass
class Net:
    name: str
    wiring: float = 0.0      # F
    junction: float = 0.0    # F
    gates: int = 0


def spelling(extracted, names):
    """Extracted net, lower case, to the name that the cell spells it with;
    nets that the cell does not name keep their extracted name."""
    known = {}
    for name in names:
        other = known.setdefault(name.lower(), name)
        if other != name:
            raise WiringError(f"{extracted.cell}: the cell names both {other} and {name}")
    for port in extracted.ports:
        known.setdefault(port.lower(), port)
    return known


def nets(extracted, junction, names=()):
    """Every net but the supplies, with its wiring, junction and gate load:
    the ports in their order, then the inner nets by name."""
    known = spelling(extracted, names)
    found = {}

    def net(name):
        spelled = known.setdefault(name.lower(), name)
        return found.setdefault(spelled, Net(spelled))

    for port in extracted.ports:
        net(port)
    for _, first, second, farads in extracted.capacitors:
        net(first).wiring += farads
        net(second).wiring += farads
    for device in extracted.devices:
        sizes = device.sizes
        model = junction[device.model]
        net(device.drain).junction += model.capacitance(sizes["ad"], sizes["pd"], sizes["w"])
        net(device.source).junction += model.capacitance(sizes["as"], sizes["ps"], sizes["w"])
        net(device.gate).gates += 1
        net(device.bulk)

    # ports first, supplies left out
    skipped = {name.lower() for name in SUPPLIES}
    ports = []
    for port in extracted.ports:
        if port.lower() not in skipped:
            ports.append(found[known[port.lower()]])
            skipped.add(port.lower())
    inner = sorted((item for item in found.values() if item.name.lower() not in skipped),
                   key=lambda item: item.name.lower())
    return ports + inner


def text(rows, source, process=PROCESS):
    lines = [f"# Written by `{COMMAND}` from {source} and the kit's {process} junction "
             "parameters; do not edit.",
             "# fF at zero bias; a coupling capacitor counts on both nets; "
             "VDD and VSS are left out; no total row",
             "net,wiring_ff,junction_ff,gates"]
    lines += [f"{row.name},{row.wiring * 1e15:.4f},{row.junction * 1e15:.4f},{row.gates}"
              for row in rows]
    return "\n".join(lines) + "\n"


def library_cells(library=LIBRARY):
    """Cells of the library configuration that carry logic or a latch."""
    try:
        names = tomllib.loads(Path(library).read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise WiringError(f"cannot read the cells of {library}: {error}") from error
    found = []
    for name in names:
        try:
            cell = cells.by_name(name)
        except KeyError as error:
            raise WiringError(f"{library}: {error.args[0]}") from error
        if cell.KIND in KINDS:
            found.append(name)
    if not found:
        raise WiringError(f"{library} names no logic or latch cell")
    return found


def cell_names(name):
    """Net names that the cell's own netlist spells; none for a cell outside
    the library."""
    try:
        return sorted(cells.by_name(name).NETLIST.nets())
    except KeyError:
        return []


def write(extracted_folder, reports, names, junction=None):
    junction = junction or junctions()
    folder = Path(reports)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        source = Path(extracted_folder) / f"{name}.spice"
        extracted = read(source)
        if extracted.cell != name:
            raise WiringError(f"{source}: the subcircuit is {extracted.cell}, not {name}")
        rows = nets(extracted, junction, cell_names(name))
        path = folder / f"wiring_{name}.csv"
        path.write_text(text(rows, source))
        print(f"wiring: {path}, {len(rows)} nets, {len(extracted.devices)} devices, "
              f"{len(extracted.capacitors)} capacitors")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("extracted", help="folder of the extracted netlists, CELL.spice")
    parser.add_argument("reports", help="folder for wiring_CELL.csv")
    parser.add_argument("cells", nargs="*",
                        help=f"cells; by default the logic and latch cells of {LIBRARY}")
    args = parser.parse_args(argv)
    try:
        write(args.extracted, args.reports, args.cells or library_cells())
    except WiringError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
