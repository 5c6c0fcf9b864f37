"""Verilog writer"""

import re

from ember.netlist import SUPPLIES, NetlistError
from ember.views import header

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


def text(cell):
    """Behavioural Verilog of a cell, from its ports and function."""
    netlist = cell.NETLIST
    signals = [port for port in netlist.ports if port not in SUPPLIES]
    inputs = [port for port in signals if netlist.directions[port] == "input"]
    lines = [header("//", cell), "`timescale 1ns/1ps", "`celldefine",
             f"module {netlist.cell} ({', '.join(signals)});"]
    for port in signals:
        lines.append(f"  {netlist.directions[port]} {port};")
    for port in signals:
        if netlist.directions[port] != "output":
            continue
        if port not in cell.FUNCTION:
            raise NetlistError(f"{netlist.cell}: output {port} has no function")
        lines.append(f"  assign {port} = {expression(cell.FUNCTION[port], inputs, netlist.cell)};")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
