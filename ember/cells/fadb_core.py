"""ember_fadb_core, the 16-transistor DB core of ember_fadb_1"""

from ember.cells.fadb_widths import CORE
from ember.layout.primitives import SMALLEST_WIDTH
from ember.netlist import parse

NAME = "ember_fadb_core"
ROW = False
KIND = "part"
PORTS = ["A", "B", "CI", "H", "HB", "SI", "COI", "VDD", "VSS"]
DIRECTIONS = {"A": "input", "B": "input", "CI": "input", "H": "output", "HB": "output",
              "SI": "output", "COI": "output", "VDD": "inout", "VSS": "inout"}
FUNCTION = {"H": "A^B", "HB": "!(A^B)", "SI": "A^B^CI", "COI": "(A*B)+(CI*(A^B))"}

# The three modules of cell DB (Shams, Darwish and Bayoumi, Section III):
# design D of Fig. 3 (4T XOR and 4T XNOR making H and HB), design B of
# Fig. 6 (the transmission-function XOR making SI from H, HB and CI) and the
# multiplexer of Fig. 7 (CI to COI while H is high, A while H is low).
# Each line is 'name drain gate source kind'.
MODULES = {
    "module1": """
MD1 H A n1 nmos
MD2 n1 B VSS nmos
MD3 H A B pmos
MD4 H B A pmos
MD5 HB A B nmos
MD6 HB B A nmos
MD7 p1 A VDD pmos
MD8 HB B p1 pmos
""",
    "module2": """
MB1 SI HB CI nmos
MB2 SI H CI pmos
MB3 SI CI H pmos
MB4 SI CI HB nmos
""",
    "module3": """
MM1 COI H CI nmos
MM2 COI HB CI pmos
MM3 COI HB A nmos
MM4 COI H A pmos
""",
}

# every device starts at the template's smallest contacted width; the
# widths come from the sizing loop (make size), which writes them into
# ember/cells/fadb_widths.py
START = {name: SMALLEST_WIDTH for name in (
    "MD1 MD2 MD3 MD4 MD5 MD6 MD7 MD8 MB1 MB2 MB3 MB4 MM1 MM2 MM3 MM4".split())}
WIDTHS = dict(CORE)

# widest devices that the layout's device rows take, leaving the gap
# between them for the gate pads and the Metal1 stubs to the Metal2 tracks
LARGEST = {"nmos": 0.70, "pmos": 0.70}
STEP = 0.10
LENGTH = 0.13


def devices(module=None):
    """(name, drain, gate, source, kind) of the devices of one module, or of all."""
    names = [module] if module else list(MODULES)
    found = []
    for name in names:
        for line in MODULES[name].strip().splitlines():
            found.append(tuple(line.split()))
    return found


def spice_lines(entries, widths):
    """Device lines in the form that ember.netlist.parse reads."""
    lines = []
    for name, drain, gate, source, kind in entries:
        bulk = "VSS" if kind == "nmos" else "VDD"
        lines.append(f"{name} {drain} {gate} {source} {bulk} {kind} "
                     f"w={widths[name]:.2f} l={LENGTH:.2f}")
    return "\n".join(lines) + "\n"


def netlist():
    """The core's netlist, from MODULES and WIDTHS as they stand."""
    return parse(NAME, PORTS, spice_lines(devices(), WIDTHS), DIRECTIONS)


NETLIST = netlist()

# The core has no recipe of its own: its rows are slots of the floorplan of
# ember_fadb_1, whose draw_core draws it (PART_RECIPES of ember.cells).
