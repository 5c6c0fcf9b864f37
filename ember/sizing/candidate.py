"""Devices of a sizing candidate"""

from ember import extracted
from ember.netlist import MODELS
from ember.sizing import SizingError

KINDS = {model: kind for kind, model in MODELS.items()}
# widths and lengths agree within this much, in um
TOLERANCE = 5e-4


def _logical_lines(text, source):
    """(line number, words) of each line that is neither blank nor a comment,
    with continuation lines joined."""
    found = []
    for count, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise SizingError(f"{source}, line {count}: a continuation with nothing "
                                  f"before it")
            found[-1] = (found[-1][0], found[-1][1] + line[1:].split())
        else:
            found.append((count, line.split()))
    return found


def _subckts(text, source):
    """Each subcircuit of a CDL text: name to (ports, [(line, words)])."""
    found, current = {}, None
    for count, words in _logical_lines(text, source):
        head = words[0].upper()
        if head == ".SUBCKT":
            if current is not None or len(words) < 3:
                raise SizingError(f"{source}, line {count}: cannot read the subcircuit line")
            current = words[1]
            if current in found:
                raise SizingError(f"{source}, line {count}: {current} is defined twice")
            found[current] = (words[2:], [])
        elif head == ".ENDS":
            if current is None:
                raise SizingError(f"{source}, line {count}: .ENDS outside a subcircuit")
            current = None
        elif current is None:
            raise SizingError(f"{source}, line {count}: a line outside a subcircuit")
        else:
            found[current][1].append((count, words))
    if current is not None:
        raise SizingError(f"{source}: {current} has no .ENDS, the netlist is truncated")
    return found


def _sizes(card, where):
    """Width and length in um of a device of the cell."""
    if card.model not in KINDS:
        raise SizingError(f"{where}: {card.model} is no device of the cell")
    try:
        width = extracted.number(card.parameters["w"], where, "width") * 1e6
        length = extracted.number(card.parameters["l"], where, "length") * 1e6
    except KeyError as error:
        raise SizingError(f"{where}: the device has no {error.args[0]}=") from error
    except extracted.ExtractedError as error:
        raise SizingError(str(error)) from error
    return width, length


def cdl_devices(text, cell, source):
    """Every device of a cell's CDL, its subcells flattened, as (name,
    drain, gate, source, kind, width um, length um). A net inside a subcell
    that is no port of it is named as Magic names it in the cell's
    extraction: the instance name in lower case, '_', then the net."""
    subckts = _subckts(text, source)
    if cell not in subckts:
        raise SizingError(f"{source}: no subcircuit {cell}")
    found, names = [], set()

    def flatten(name, nets, prefix, depth):
        if depth > len(subckts):
            raise SizingError(f"{source}: {name} places itself")
        ports, lines = subckts[name]
        for count, words in lines:
            where = f"{source}, line {count}"
            head = words[0][0].upper()

            def net(word):
                return nets.get(word, f"{prefix}{word}")

            if head == "M":
                try:
                    card = extracted.device(words, where)
                except extracted.ExtractedError as error:
                    raise SizingError(str(error)) from error
                width, length = _sizes(card, where)
                if card.name in names:
                    raise SizingError(f"{where}: a second device {card.name}")
                names.add(card.name)
                found.append((card.name, net(card.drain), net(card.gate), net(card.source),
                              KINDS[card.model], width, length))
            elif head == "X":
                inner = words[-1]
                if inner not in subckts:
                    raise SizingError(f"{where}: {inner} is not defined")
                inner_ports = subckts[inner][0]
                given = words[1:-1]
                if len(given) != len(inner_ports):
                    raise SizingError(f"{where}: {len(given)} nets for the {len(inner_ports)} "
                                      f"ports of {inner}")
                flatten(inner, {port: net(word) for port, word in zip(inner_ports, given)},
                        f"{prefix}{words[0].lower()}_", depth + 1)
            else:
                raise SizingError(f"{where}: cannot read {words[0]!r}")

    flatten(cell, {port: port for port in subckts[cell][0]}, "", 0)
    return found


def _key(kind, gate, drain, source):
    return (kind, gate.lower(), tuple(sorted((drain.lower(), source.lower()))))


def _describe(key):
    kind, gate, (one, other) = key
    return f"{kind} with gate {gate} between {one} and {other}"


def _totals(devices):
    """Total width and the lengths of the devices under each key."""
    found = {}
    for kind, gate, drain, source, width, length in devices:
        total, lengths = found.get(_key(kind, gate, drain, source), (0.0, set()))
        found[_key(kind, gate, drain, source)] = (total + width, lengths | {round(length, 3)})
    return found


def extracted_devices(text, source):
    """(kind, gate, drain, source, width um, length um) of each device of an
    extracted netlist; a device with m= counts m times."""
    try:
        cards = extracted.read(text, source)
    except extracted.ExtractedError as error:
        raise SizingError(str(error)) from error
    found = []
    for where, card in cards.devices:
        width, length = _sizes(card, where)
        try:
            times = extracted.number(card.parameters.get("m", "1"), where, "multiplier")
        except extracted.ExtractedError as error:
            raise SizingError(str(error)) from error
        if "nf" in card.parameters or "ng" in card.parameters:
            raise SizingError(f"{where}: a finger count, which the width check does not read")
        if times != int(times) or times < 1:
            raise SizingError(f"{where}: m={card.parameters['m']} is no device count")
        found.append((KINDS[card.model], card.gate, card.drain, card.source,
                      width * int(times), length))
    return cards, found


def check_widths(netlist_text, cdl_text, cell, source):
    """Stop on ports that are not the candidate's in its order, on any
    device whose width or length in the extracted netlist is not the
    candidate's, and on a device that either holds and the other does not. Extraction renumbers the devices, so each is matched by its
    kind, its gate net and the pair of its drain and source nets, fingers
    summed. Returns the number of devices compared."""
    cards, found = extracted_devices(netlist_text, source)
    if cards.cell != cell:
        raise SizingError(f"{source}: the netlist is of {cards.cell}, not {cell}")
    devices = cdl_devices(cdl_text, cell, f"the CDL of {source}")
    ports = _subckts(cdl_text, f"the CDL of {source}")[cell][0]
    if [port.lower() for port in cards.ports] != [port.lower() for port in ports]:
        raise SizingError(f"{source}: the ports {' '.join(cards.ports)} are not the "
                          f"candidate's {' '.join(ports)}, in which order the bench joins them")
    wanted = _totals([(kind, gate, drain, other, width, length)
                      for _, drain, gate, other, kind, width, length in devices])
    got = _totals(found)
    problems = []
    for key in sorted(set(wanted) | set(got)):
        if key not in got:
            problems.append(f"{_describe(key)} is in the candidate's CDL only")
        elif key not in wanted:
            problems.append(f"{_describe(key)} is in the extracted netlist only")
        else:
            (width, lengths), (extracted_width, extracted_lengths) = wanted[key], got[key]
            if abs(width - extracted_width) > TOLERANCE:
                problems.append(f"{_describe(key)} is {width:.3f} um wide in the candidate and "
                                f"{extracted_width:.3f} um in the extracted netlist")
            if lengths != extracted_lengths:
                problems.append(f"{_describe(key)} is {sorted(lengths)} um long in the "
                                f"candidate and {sorted(extracted_lengths)} um extracted")
    if problems:
        more = f" and {len(problems) - 3} more" if len(problems) > 3 else ""
        raise SizingError(f"{source} is not the candidate's netlist: "
                          f"{'; '.join(problems[:3])}{more}")
    return len(found)
