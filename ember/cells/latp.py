"""ember_latp_1, positive latch with a clocked-inverter input"""

from ember import template as t
from ember.netlist import parse

NAME = "ember_latp_1"
ROW = True
SITES = 17
WIDTH = SITES * t.SITE_WIDTH
KIND = "latch"
PORTS = ["D", "GATE", "Q", "VDD", "VSS"]
DIRECTIONS = {"D": "input", "GATE": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}
TITLE = "Positive latch, clocked-inverter input"
KIT_TWIN = "sg13g2_dlhq_1"

# Liberty's latch group: Q follows D while GATE is high and holds it after
# GATE falls
LATCH = {"state": "IQ", "inverted": "IQN", "enable": "GATE", "data_in": "D"}
FUNCTION = {"Q": "IQ"}

# GATE makes GN and G through two inverters. The input stage passes !D to
# X while GATE is high (pMOS MP3 on GN, nMOS MN3 on G, both next to X), the
# feedback stage passes XB back to X while GATE is low, and Q = !X. Each
# line is 'name drain gate source kind'.
DEVICES = """
MN1 GN GATE VSS nmos
MP1 GN GATE VDD pmos
MN2 G GN VSS nmos
MP2 G GN VDD pmos
MN4 n1 D VSS nmos
MN3 X G n1 nmos
MP4 p1 D VDD pmos
MP3 X GN p1 pmos
MN5 XB X VSS nmos
MP5 XB X VDD pmos
MN7 n2 XB VSS nmos
MN6 X GN n2 nmos
MP7 p2 XB VDD pmos
MP6 X G p2 pmos
MN8 Q X VSS nmos
MP8 Q X VDD pmos
"""

# widths in um: the input stage and the output inverter of the schematic
# probe, the feedback loop at the smallest contacted width
WIDTHS = {
    "MN1": 0.41, "MP1": 0.61, "MN2": 0.41, "MP2": 0.61,
    "MN3": 0.82, "MN4": 0.82, "MP3": 1.00, "MP4": 1.00,
    "MN5": 0.31, "MP5": 0.31, "MN6": 0.31, "MN7": 0.31, "MP6": 0.31, "MP7": 0.31,
    "MN8": 0.74, "MP8": 1.12,
}
LENGTH = 0.13


def spice_lines(widths=WIDTHS):
    lines = []
    for line in DEVICES.strip().splitlines():
        name, drain, gate, source, kind = line.split()
        bulk = "VSS" if kind == "nmos" else "VDD"
        lines.append(f"{name} {drain} {gate} {source} {bulk} {kind} "
                     f"w={widths[name]:.2f} l={LENGTH:.2f}")
    return "\n".join(lines) + "\n"


NETLIST = parse(NAME, PORTS, spice_lines(), DIRECTIONS)
