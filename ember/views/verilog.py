"""Verilog writer"""

import re

from ember.char import liberty
from ember.char.grid import NOMINAL
from ember.netlist import SUPPLIES, NetlistError
from ember.views import header

COMMAND = "python -m ember.char"

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!()*&+|^])")


def expression(function, inputs, where):
    """A Liberty function such as '!(A*B)' as a Verilog expression."""
    out = []
    position = 0
    while position < len(function):
        match = _TOKEN.match(function, position)
        if not match:
            raise NetlistError(f"{where}: cannot read the function {function!r}")
        token = match.group(1)
        position = match.end()
        if token[0].isalpha() or token[0] == "_":
            if token not in inputs:
                raise NetlistError(f"{where}: function {function!r} names {token}, not an input")
            out.append(token)
        else:
            out.append({"!": "~", "*": " & ", "&": " & ", "+": " | ", "|": " | ",
                        "^": " ^ ", "(": "(", ")": ")"}[token])
    return "".join(out)


def delays(cell, timing):
    """(input, output, rise, fall) of every arc, in ns, from the default arcs
    of the typical Liberty at the nominal point."""
    found = []
    if timing is None or not timing.find("cell", cell.NAME):
        return found
    slew, load = NOMINAL
    inputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "input"]
    for output in cell.FUNCTION:
        for pin in inputs:
            rise = liberty.nominal(timing, cell.NAME, pin, output, "cell_rise", slew, load)
            fall = liberty.nominal(timing, cell.NAME, pin, output, "cell_fall", slew, load)
            found.append((pin, output, rise, fall))
    return found


def text(cell, timing=None):
    """Behavioural Verilog of a cell, from its ports and function, with path
    delays from the typical Liberty when one is given."""
    netlist = cell.NETLIST
    signals = [port for port in netlist.ports if port not in SUPPLIES]
    inputs = [port for port in signals if netlist.directions[port] == "input"]
    paths = delays(cell, timing)
    extra = " and the typical Liberty" if paths else ""
    lines = [header("//", cell, COMMAND, extra), "`timescale 1ns/1ps", "`celldefine",
             f"module {netlist.cell} ({', '.join(signals)});"]
    for port in signals:
        lines.append(f"  {netlist.directions[port]} {port};")
    for port in signals:
        if netlist.directions[port] != "output":
            continue
        if port not in cell.FUNCTION:
            raise NetlistError(f"{netlist.cell}: output {port} has no function")
        lines.append(f"  assign {port} = {expression(cell.FUNCTION[port], inputs, netlist.cell)};")
    if paths:
        lines.append("  specify")
        for pin, output, rise, fall in paths:
            lines.append(f"    ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
