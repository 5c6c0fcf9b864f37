"""ember_inv_1"""

from ember import template as t
from ember.layout import primitives as p
from ember.netlist import parse

NAME = "ember_inv_1"
ROW = True
SITES = 3
WIDTH = SITES * t.SITE_WIDTH
KIND = "logic"
PORTS = ["A", "Y", "VDD", "VSS"]
DIRECTIONS = {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
FUNCTION = {"Y": "!A"}
TITLE = "Inverter"
KIT_TWIN = "sg13g2_inv_1"

NMOS_WIDTH = 0.80
PMOS_WIDTH = 1.20

NETLIST = parse(NAME, PORTS, f"""
MN0 Y A VSS VSS nmos w={NMOS_WIDTH:.2f} l=0.13
MP0 Y A VDD VDD pmos w={PMOS_WIDTH:.2f} l=0.13
""", DIRECTIONS)


def draw(canvas):
    p.nwell(canvas)
    p.pmos_implant(canvas)
    p.rails(canvas)
    p.supply_pins(canvas)

    # centre the source, gate and drain columns in the cell
    left = p.snap((WIDTH - 2 * p.CONTACTED - p.GATE_LENGTH) / 2)
    nmos = p.device_column(canvas, left, t.NMOS_BOTTOM, NMOS_WIDTH, "S G D")
    pmos = p.device_column(canvas, left, t.PMOS_TOP - PMOS_WIDTH, PMOS_WIDTH, "S G D")
    gate = nmos.gates[0]
    source = nmos.contacts["S"][0]
    drain = nmos.contacts["D"][0]

    # A: gate contact in the N-to-P gap under a pin on the middle Metal2 track
    x_pin = t.m2_tracks_in(WIDTH)[1]
    a_box = p.landing_column(x_pin, p.via1_landing(x_pin, t.m1_track_y(3))[1],
                             p.via1_landing(x_pin, t.m1_track_y(4))[3])
    canvas.box("GatPoly", gate, nmos.top, gate + p.GATE_LENGTH, pmos.bottom)
    p.poly_contact(canvas, gate + p.GATE_LENGTH / 2, p.snap((nmos.top + pmos.bottom) / 2))
    p.pin(canvas, "A", a_box)

    # keep the diffusion contacts clear of the A pin
    clear = p.M1_SPACE + p.M1_END_ENCLOSURE
    n_range = (nmos.bottom + p.ACTIV_ENCLOSURE, min(nmos.top - p.ACTIV_ENCLOSURE, a_box[1] - clear))
    p_range = (max(pmos.bottom + p.ACTIV_ENCLOSURE, a_box[3] + clear), pmos.top - p.ACTIV_ENCLOSURE)
    for x in (source, drain):
        n_low, n_high = p.contact_column(canvas, x, *n_range)
        p_low, p_high = p.contact_column(canvas, x, *p_range)
    n_metal = (n_low - p.M1_END_ENCLOSURE, n_high + p.M1_END_ENCLOSURE)
    p_metal = (p_low - p.M1_END_ENCLOSURE, p_high + p.M1_END_ENCLOSURE)

    # sources to the rails
    half = p.M1_WIDTH / 2
    p.metal(canvas, "VSS", (source - half, 0, source + half, n_metal[1]))
    p.metal(canvas, "VDD", (source - half, p_metal[0], source + half, t.ROW_HEIGHT))

    # Y: both drains joined down the last Metal2 track
    column = p.landing_column(t.m2_tracks_in(WIDTH)[2], n_metal[0], p_metal[1])
    right = column[2]
    p.pin(canvas, "Y", column,
          (drain - half, n_metal[0], right, n_metal[1]),
          (drain - half, p_metal[0], right, p_metal[1]))
    canvas.boundary()
