"""ember_tap"""

from ember import template as t
from ember.layout import primitives as p
from ember.netlist import parse

NAME = "ember_tap"
ROW = True
SITES = 2
WIDTH = SITES * t.SITE_WIDTH
KIND = "tap"
PORTS = ["VDD", "VSS"]
DIRECTIONS = {"VDD": "inout", "VSS": "inout"}
FUNCTION = {}

# pSD of the substrate tie stops half of pSD.b inside the sides, so that two
# taps can abut, and ends pSD.b below the neighbours' PMOS pSD
PSD_INSET = 0.155
TIE_PSD_MARGIN = 0.09

NETLIST = parse(NAME, PORTS, "", DIRECTIONS)


def draw(canvas):
    # no pSD over the NWell tie, which must stay N+
    p.nwell(canvas)
    p.rails(canvas)
    p.supply_pins(canvas)

    x0, x1 = t.TIE_SIDE, WIDTH - t.TIE_SIDE
    centre = WIDTH / 2
    half = p.M1_WIDTH / 2

    # substrate tie to VSS
    top = t.NMOS_TOP - TIE_PSD_MARGIN
    canvas.box("Activ", x0, t.NMOS_BOTTOM, x1, top)
    canvas.box("pSD", PSD_INSET, t.NMOS_BOTTOM - TIE_PSD_MARGIN, WIDTH - PSD_INSET, t.NMOS_TOP)
    low, high = p.contact_column(canvas, centre, t.NMOS_BOTTOM + p.ACTIV_ENCLOSURE,
                                 top - p.ACTIV_ENCLOSURE)
    p.metal(canvas, "VSS", (centre - half, 0, centre + half, high + p.M1_END_ENCLOSURE))

    # NWell tie to VDD
    canvas.box("Activ", x0, t.PMOS_BOTTOM, x1, t.PMOS_TOP)
    low, high = p.contact_column(canvas, centre, t.PMOS_BOTTOM + p.ACTIV_ENCLOSURE,
                                 t.PMOS_TOP - p.ACTIV_ENCLOSURE)
    p.metal(canvas, "VDD", (centre - half, low - p.M1_END_ENCLOSURE, centre + half, t.ROW_HEIGHT))
    canvas.boundary()
