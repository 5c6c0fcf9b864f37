"""Verilog writer"""

from ember.char import CharError, liberty, logic
from ember.char.grid import NOMINAL
from ember.netlist import SUPPLIES, NetlistError
from ember.views import header

COMMAND = "python -m ember.char"
OPERATORS = {"and": " & ", "or": " | ", "xor": " ^ "}


def _render(tree, inner=False):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "not":
        return "~" + _render(tree[1], inner=True)
    # Verilog binds & before ^, Liberty ^ before *, so every inner operation is bracketed
    text = _render(tree[1], True) + OPERATORS[kind] + _render(tree[2], True)
    return f"({text})" if inner else text


def expression(function, inputs, where):
    """A Liberty function such as '!(A*B)' as a Verilog expression."""
    try:
        return _render(logic.Function(function, inputs).tree)
    except CharError as error:
        raise NetlistError(f"{where}: {error}") from error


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


# the latch's timing checks: (pin, Liberty timing type, table, Verilog edge of D)
CHECKS = [("setup_falling", "hold_falling", "rise_constraint", "posedge"),
          ("setup_falling", "hold_falling", "fall_constraint", "negedge")]


def checks(cell, timing):
    """$setuphold and $width lines of a latch from the middle point of the
    typical Liberty's constraint tables."""
    from ember.views.latch_sheet import middle

    enable, data = cell.LATCH["enable"], cell.LATCH["data_in"]
    lines = []
    for setup_type, hold_type, table, edge in CHECKS:
        setup = middle(timing, cell.NAME, data, setup_type, table)[0]
        hold = middle(timing, cell.NAME, data, hold_type, table)[0]
        lines.append(f"    $setuphold (negedge {enable}, {edge} {data}, {setup:.3f}, {hold:.3f}, "
                     "notifier);")
    width = middle(timing, cell.NAME, enable, "min_pulse_width", "rise_constraint")[0]
    lines.append(f"    $width (posedge {enable}, {width:.3f}, 0, notifier);")
    return lines


def latch_body(cell, netlist, paths, timing):
    """A latch that is open while its enable is high."""
    enable, data = cell.LATCH["enable"], cell.LATCH["data_in"]
    state = cell.LATCH["state"]
    outputs = [port for port in netlist.ports if netlist.directions[port] == "output"]
    if [output for output in outputs if cell.FUNCTION.get(output) != state]:
        raise NetlistError(f"{netlist.cell}: every output of a latch must be {state}")
    lines = [f"  reg {state};"]
    if paths:
        lines.append("  reg notifier;")
    lines += [f"  always @({data} or {enable})", f"    if ({enable})", f"      {state} = {data};"]
    if paths:
        # a simulator that runs the timing checks marks a violated latch unknown
        lines += ["  always @(notifier)", f"    {state} = 1'bx;"]
    lines += [f"  assign {output} = {state};" for output in outputs]
    if paths:
        lines.append("  specify")
        for pin, output, rise, fall in paths:
            if pin == enable:
                lines.append(f"    (posedge {pin} => ({output} +: {data})) = "
                             f"({rise:.3f}, {fall:.3f});")
            else:
                lines.append(f"    ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines += checks(cell, timing)
        lines.append("  endspecify")
    return lines


def stored_outputs(netlist):
    """Lines for every output of an array that a latch instance drives,
    each latch with its own state, named after its output."""
    from ember.cells import by_name

    lines, found = [], set()
    for instance in netlist.instances:
        member = by_name(instance.cell)
        if getattr(member, "KIND", "") != "latch":
            continue
        nets = dict(zip(member.PORTS, instance.nets))
        enable, data = nets[member.LATCH["enable"]], nets[member.LATCH["data_in"]]
        for output, function in member.FUNCTION.items():
            if function != member.LATCH["state"]:
                raise NetlistError(f"{netlist.cell}: {instance.name} output {output} is not "
                                   "the latch's state")
            state = f"{nets[output]}_{function}"
            lines += [f"  reg {state};", f"  always @({data} or {enable})",
                      f"    if ({enable})", f"      {state} = {data};",
                      f"  assign {nets[output]} = {state};"]
            found.add(nets[output])
    return lines, found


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
    if getattr(cell, "KIND", "") == "latch":
        try:
            lines += latch_body(cell, netlist, paths, timing)
        except CharError as error:
            raise NetlistError(f"{netlist.cell}: {error}") from error
        lines += ["endmodule", "`endcelldefine"]
        return "\n".join(lines) + "\n"
    stored, held = stored_outputs(netlist)
    for port in signals:
        if netlist.directions[port] != "output" or port in held:
            continue
        if port not in cell.FUNCTION:
            raise NetlistError(f"{netlist.cell}: output {port} has no function")
        lines.append(f"  assign {port} = {expression(cell.FUNCTION[port], inputs, netlist.cell)};")
    lines += stored
    if paths:
        lines.append("  specify")
        for pin, output, rise, fall in paths:
            lines.append(f"    ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
