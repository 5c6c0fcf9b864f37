"""Drawing primitives"""

from dataclasses import dataclass

from ember import template as t

# kit rules used by the primitives (SG13G2 layout rules, sections 5.5 to 5.16)
CONT = 0.16
CONT_SPACE = 0.18
ACTIV_ENCLOSURE = 0.07
POLY_ENCLOSURE = 0.07
CONT_TO_GATE = 0.11
GATE_LENGTH = 0.13
GATE_SPACE = 0.18
END_CAP = 0.18
M1_WIDTH = 0.16
M1_SPACE = 0.18
M1_END_ENCLOSURE = 0.05
ACT_C = 0.23
CONT_TO_POLY_ACTIV = 0.14

# width of a contacted diffusion column beside a gate
CONTACTED = ACTIV_ENCLOSURE + CONT + CONT_TO_GATE

# smallest device width that holds a contact whose Metal1 keeps M1.b from
# the VSS rail, where the sizing loop starts
SMALLEST_WIDTH = 0.31
# Metal1 over the contacts of a node, at least M1.d (0.09 um2) in area
CONTACT_METAL_HEIGHT = 0.57


def snap(value):
    return round(value / t.GRID) * t.GRID


def rails(canvas):
    half = t.RAIL_WIDTH / 2
    metal(canvas, "VSS", (0, -half, canvas.width, half))
    metal(canvas, "VDD", (0, t.ROW_HEIGHT - half, canvas.width, t.ROW_HEIGHT + half))


def nwell(canvas):
    canvas.box("NWell", -t.NWELL_OVERHANG, t.NWELL_Y,
               canvas.width + t.NWELL_OVERHANG, t.ROW_HEIGHT + t.NWELL_OVERHANG)


def pmos_implant(canvas):
    canvas.box("pSD", -t.PSD_SIDE_OVERHANG, t.PSD_Y,
               canvas.width + t.PSD_SIDE_OVERHANG, t.ROW_HEIGHT + t.PSD_TOP_OVERHANG)


def contact_column(canvas, x, y0, y1):
    """As many contacts as fit between y0 and y1, centred, at centre x."""
    count = int((y1 - y0 + CONT_SPACE) // (CONT + CONT_SPACE) + 1e-9)
    if count < 1:
        raise ValueError(f"{canvas.name}: no contact fits between {y0} and {y1}")
    span = count * CONT + (count - 1) * CONT_SPACE
    start = snap((y0 + y1 - span) / 2)
    placed = []
    for k in range(count):
        bottom = snap(start + k * (CONT + CONT_SPACE))
        canvas.box("Cont", x - CONT / 2, bottom, x + CONT / 2, bottom + CONT)
        placed.append((bottom, bottom + CONT))
    return placed[0][0], placed[-1][1]


@dataclass
class Column:
    """Diffusion shared by a row of gates: x of every contact and gate."""
    bottom: float
    top: float
    left: float
    right: float
    contacts: dict
    gates: list


def device_column(canvas, left, bottom, width, pattern):
    """Draw Activ and gates for a pattern such as 'S G D' or 'S G n G D'.

    Letters other than G name diffusion: contacted nodes are upper case, a
    lower-case letter is an uncontacted node between two series gates. The
    gates are drawn over the Activ only; the caller joins them.
    """
    x = left
    contacts = {}
    gates = []
    words = pattern.split()
    last = len(words) - 1
    for position, word in enumerate(words):
        if word == "G":
            gates.append(snap(x))
            x += GATE_LENGTH
        elif word.isupper():
            before = ACTIV_ENCLOSURE if position == 0 else CONT_TO_GATE
            after = ACTIV_ENCLOSURE if position == last else CONT_TO_GATE
            contacts.setdefault(word, []).append(snap(x + before + CONT / 2))
            x += before + CONT + after
        else:
            x += GATE_SPACE
    right = snap(x)
    canvas.box("Activ", left, bottom, right, bottom + width)
    for gate in gates:
        canvas.box("GatPoly", gate, bottom - END_CAP, gate + GATE_LENGTH, bottom + width + END_CAP)
    return Column(bottom, bottom + width, left, right, contacts, gates)


def poly_contact(canvas, x, y):
    """A gate contact centred on (x, y) with its GatPoly pad."""
    half = CONT / 2
    pad = half + POLY_ENCLOSURE
    canvas.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
    canvas.box("Cont", x - half, y - half, x + half, y + half)


def via1_landing(x, y):
    """Metal1 box that a Via1 at (x, y) needs, with end enclosure on y."""
    half = t.VIA1_SIZE / 2
    return (x - half - t.VIA1_ENCLOSURE, y - half - t.VIA1_END_ENCLOSURE,
            x + half + t.VIA1_ENCLOSURE, y + half + t.VIA1_END_ENCLOSURE)


def landing_column(x, y0, y1):
    """Metal1 box, one Via1 landing wide, on the Metal2 track at x from y0 to y1."""
    left, _, right, _ = via1_landing(x, y0)
    return (left, y0, right, y1)


def pin_crossings(box, width):
    """Track crossings (x, y) whose whole Via1 landing lies inside a Metal1 box."""
    x0, y0, x1, y1 = box
    found = []
    for x in t.m2_tracks_in(width):
        for k in t.SIGNAL_TRACKS:
            y = t.m1_track_y(k)
            lx0, ly0, lx1, ly1 = via1_landing(x, y)
            if x0 <= lx0 + 1e-9 and lx1 <= x1 + 1e-9 and y0 <= ly0 + 1e-9 and ly1 <= y1 + 1e-9:
                found.append((x, y))
    return found


def metal(canvas, net, *boxes):
    """Metal1 that belongs to a net, recorded for the LEF."""
    for box in boxes:
        canvas.box("Metal1", *box)
        canvas.metal.setdefault(net, []).append(tuple(box))


def pin(canvas, net, *boxes):
    """Metal1 of a signal pin, its pin shapes and the label, in the top cell.

    The pin must offer the template's number of Via1 crossings.
    """
    crossings = []
    for box in boxes:
        metal(canvas, net, box)
        canvas.box("Metal1pin", *box)
        crossings += pin_crossings(box, canvas.width)
    if len(crossings) < t.PIN_CROSSINGS:
        raise ValueError(f"{canvas.name}: pin {net} offers {len(crossings)} Via1 "
                         f"crossings, the template asks for {t.PIN_CROSSINGS}")
    x0, y0, x1, y1 = boxes[0]
    canvas.text("Metal1pin", net, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    canvas.pins[net] = list(boxes)
    return crossings


def supply_pins(canvas):
    """Pin shapes and labels on both rails."""
    half = t.RAIL_WIDTH / 2
    for net, y in (("VSS", 0.0), ("VDD", t.ROW_HEIGHT)):
        box = (0, y - half, canvas.width, y + half)
        canvas.box("Metal1pin", *box)
        canvas.text("Metal1pin", net, snap(canvas.width / 2), y)
        canvas.pins[net] = [box]

