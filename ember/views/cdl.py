"""CDL writer"""

from ember.netlist import MODELS, check
from ember.views import header

PIN_INFO = {"input": "I", "output": "O", "inout": "B"}


def _um(value):
    return f"{value:.3f}u".replace(".000u", "u")


def subckt(netlist):
    lines = [f".SUBCKT {netlist.cell} {' '.join(netlist.ports)}"]
    info = " ".join(f"{port}:{PIN_INFO[netlist.directions[port]]}" for port in netlist.ports)
    lines.append(f"*.PININFO {info}")
    for device in netlist.devices:
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{MODELS[device.kind]} w={_um(device.width)} l={_um(device.length)} "
                     f"ng={device.fingers}")
    for instance in netlist.instances:
        lines.append(f"{instance.name} {' '.join(instance.nets)} {instance.cell}")
    lines.append(".ENDS")
    return lines


def text(cell):
    """CDL of a cell, written from its netlist, after the subcells that
    only it places."""
    from ember.cells import PARTS

    check(cell.NETLIST)
    lines = [header("*", cell), ""]
    placed = {instance.cell for instance in cell.NETLIST.instances}
    for part in PARTS:
        if part.NAME in placed:
            check(part.NETLIST)
            lines += subckt(part.NETLIST) + [""]
    lines += subckt(cell.NETLIST)
    return "\n".join(lines) + "\n"
