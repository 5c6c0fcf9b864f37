"""Sizing benches on the schematics of ember_fadb_1"""

import textwrap
from dataclasses import dataclass, field

from ember.cells import fadb, fadb_core as core, inv
from ember.char import logic
from ember.char.corners import model_lines
from ember.char.spice import net
from ember.layout.primitives import SMALLEST_WIDTH
from ember.netlist import MODELS, parse
from ember.sizing import pattern

COMMAND = "python -m ember.sizing --write benches"

# length of every step at both corners; the settle check refuses a run in
# which an output has not settled by the end of its step
STEP_TIME = 2e-9
# the sources ramp in 100 ps, near the nominal slew of the characterisation
RAMP = 0.1e-9
# largest time step of the transient; at 2 ps the cell's delays move by
# less than 0.2 ps, and the run takes more than twice as long
MAX_STEP = 5e-12
WAVE = "wave.txt"
DONE = "pattern done"

# wiring on every net that the cell keeps inside, in F
WIRE = 0.3e-15
# wiring on each cell output, besides the latch input
OUTPUT_WIRE = 2e-15
# the C2MOS input of the latch that each cell output drives, in um
LATCH_INPUT = {"pmos": 1.00, "nmos": 0.82}

# Three gates and one source/drain on each module output, as inside the
# cell: H drives the gates of MB2, MM1 and MM4 and the source of MB3, HB the
# gates of MB1, MM2 and MM3 and the source of MB4. SI and COI take the load
# of HB. The source/drain device is held off.
MODULE_LOADS = {
    "H": ["pmos", "nmos", "pmos"], "HB": ["nmos", "pmos", "nmos"],
    "SI": ["nmos", "pmos", "nmos"], "COI": ["nmos", "pmos", "nmos"],
}
MODULE_LOAD_SOURCE = {"H": "pmos", "HB": "nmos", "SI": "nmos", "COI": "nmos"}

# the cell's ports, which the benches drive and load outside the schematic
CELL_PORTS = set(fadb.PORTS)


@dataclass
class Bench:
    name: str
    title: str
    source: str
    subckt: str
    ports: list
    inputs: list                 # pattern inputs, in the order of a state
    driven: dict                 # net driven from a source: function of the inputs
    outputs: dict                # output: function of the inputs
    devices: list                # (name, drain, gate, source, kind), flattened
    probes: dict = field(default_factory=dict)   # internal gate net: vector
    sequence: tuple = None       # states of the pattern, when not the walk
    held: dict = field(default_factory=dict)     # net driven at a fixed level: 0 or 1
    inside: dict = field(default_factory=dict)   # output inside the cell: its vector
    loaded: tuple = None         # nets that take a latch input, when not by the bench's name

    @property
    def walk(self):
        if self.sequence is not None:
            return list(self.sequence)
        return pattern.circuit(len(self.inputs))

    def values(self, state):
        """Logic level of every input, driven net and output in a state."""
        given = dict(zip(self.inputs, (bool(level) for level in state)))
        found = {**given, **{name: bool(level) for name, level in self.held.items()}}
        for name, text in {**self.driven, **self.outputs}.items():
            found[name] = logic.Function(text, self.inputs)(given)
        return found


def _module(name, ports, outputs, driven, inputs):
    entries = core.devices(name)
    gates = {gate for _, _, gate, _, _ in entries}
    probes = {gate: f"v(xdut.{gate.lower()})" for gate in sorted(gates) if gate not in ports}
    return Bench(f"fadb_{name}", f"{name} of ember_fadb_core", "ember/cells/fadb_core.py",
                 f"fadb_{name}", ports, inputs, driven, outputs, entries, probes)


def benches():
    """The four sizing benches, by name."""
    found = [
        _module("module1", ["A", "B", "H", "HB", "VDD", "VSS"],
                {"H": "A^B", "HB": "!(A^B)"}, {"A": "A", "B": "B"}, ["A", "B"]),
        _module("module2", ["H", "HB", "CI", "SI", "VDD", "VSS"],
                {"SI": "H^CI"}, {"H": "H", "HB": "!H", "CI": "CI"}, ["H", "CI"]),
        _module("module3", ["H", "HB", "A", "CI", "COI", "VDD", "VSS"],
                {"COI": "(H*CI)+(!H*A)"}, {"H": "H", "HB": "!H", "A": "A", "CI": "CI"},
                ["H", "A", "CI"]),
    ]
    entries = core.devices() + fadb.stage_devices()
    gates = {gate for _, _, gate, _, _ in entries}
    probes = {gate: f"v(xdut.{gate.lower()})" for gate in sorted(gates) if gate not in CELL_PORTS}
    found.append(Bench("fadb_cell", "ember_fadb_1, core and restoring stage",
                       "ember/cells/fadb_core.py and ember/cells/fadb.py", fadb.NAME,
                       list(fadb.PORTS), ["A", "B", "CI"], {pin: pin for pin in ("A", "B", "CI")},
                       dict(fadb.FUNCTION), entries, probes))
    return {bench.name: bench for bench in found}


def widths():
    """The widths that the cell sources hold now, core and stage together."""
    return {**core.WIDTHS, **fadb.STAGE_WIDTHS}


def _um(value):
    return f"{value:.2f}u"


def _device_line(device):
    fingers = f" ng={device.fingers}" if device.fingers > 1 else ""
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{MODELS[device.kind]} w={_um(device.width)} l={_um(device.length)}{fingers}")


def _subckt(name, ports, netlist, wired=True, outer=()):
    """A schematic subcircuit with WIRE on every net that the cell keeps
    inside, less the nets that an inner subcircuit has already wired."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [_device_line(device) for device in netlist.devices]
    lines += [f"{instance.name} {' '.join(instance.nets)} {instance.cell}"
              for instance in netlist.instances]
    if wired:
        inside = sorted(netlist.nets() - CELL_PORTS - set(outer))
        lines += [f"CW_{wire} {wire} VSS {WIRE * 1e15:g}f" for wire in inside]
    lines.append(".ends")
    return lines


def _directions(ports):
    return {port: "inout" for port in ports}


def schematic(bench, sizes):
    """Subcircuit lines of ember_inv_1 and of the bench's schematic at the widths."""
    lines = _subckt(inv.NAME, inv.PORTS, inv.NETLIST, wired=False)
    if bench.name == "fadb_cell":
        core_netlist = parse(core.NAME, core.PORTS, core.spice_lines(core.devices(), sizes),
                             core.DIRECTIONS)
        lines += _subckt(core.NAME, core.PORTS, core_netlist)
        instance = f"XCORE {' '.join(core.PORTS)} {core.NAME}\n"
        top = parse(fadb.NAME, fadb.PORTS,
                    instance + core.spice_lines(fadb.stage_devices(), sizes),
                    _directions(fadb.PORTS))
        lines += _subckt(fadb.NAME, fadb.PORTS, top, outer=core.PORTS)
        return lines
    netlist = parse(bench.subckt, bench.ports, core.spice_lines(bench.devices, sizes),
                    _directions(bench.ports))
    return lines + _subckt(bench.subckt, bench.ports, netlist)


def _pwl(levels, vdd):
    """Source of one input: a level per step, each change ramped at the step's start."""
    points = [(0.0, levels[0] * vdd)]
    for step, (old, new) in enumerate(zip(levels, levels[1:]), start=1):
        if old != new:
            start = step * STEP_TIME
            points += [(start, old * vdd), (start + RAMP, new * vdd)]
    words = [f"{time * 1e9:g}n {value:g}" for time, value in points]
    rows = [" ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def _loads(bench):
    """Load devices and wiring on each output, on the bench supply."""
    lines = []
    for output in bench.loaded if bench.loaded is not None else bench.outputs:
        node = net(output)
        if bench.loaded is not None or bench.name == "fadb_cell":
            gates = [("pmos", LATCH_INPUT["pmos"]), ("nmos", LATCH_INPUT["nmos"])]
            held_off = None
            lines.append(f"cwire_{node} {node} 0 {OUTPUT_WIRE * 1e15:g}f")
        else:
            gates = [(kind, SMALLEST_WIDTH) for kind in MODULE_LOADS[output]]
            held_off = MODULE_LOAD_SOURCE[output]
        for number, (kind, width) in enumerate(gates, start=1):
            rail = "vbench" if kind == "pmos" else "0"
            lines.append(f"xload_{node}{number} {rail} {node} {rail} {rail} {MODELS[kind]} "
                         f"w={_um(width)} l={_um(core.LENGTH)}")
        if held_off:
            rail = "vbench" if held_off == "pmos" else "0"
            lines.append(f"xload_{node}_off {rail} {rail} {node} {rail} {MODELS[held_off]} "
                         f"w={_um(SMALLEST_WIDTH)} l={_um(core.LENGTH)}")
    return lines


def vectors(bench):
    """Vector names of the bench's waveform, by role and net."""
    return {"reference": {pin: f"v(ref_{net(pin)})" for pin in bench.driven},
            "output": {output: bench.inside.get(output, f"v({net(output)})")
                       for output in bench.outputs},
            "probe": dict(bench.probes),
            "supply": "i(vdut)"}


def columns(bench):
    names = vectors(bench)
    return [*names["reference"].values(), *names["output"].values(), *names["probe"].values(),
            names["supply"]]


def stop_time(bench):
    return len(bench.walk) * STEP_TIME


# the line of a deck on an extracted netlist that names the netlist; the
# run puts the netlist's path in place of the mark
INCLUDE = ".include {netlist}"


def deck(bench, corner, sizes, command=COMMAND, portable=False, extracted=False):
    """The ngspice deck of a bench at a corner and widths; a portable one,
    as committed, finds the models through $PDK_ROOT. An extracted deck
    takes the cell from the netlist that INCLUDE names, and the widths only
    in its comment; ember_inv_1 of the drivers stays a schematic."""
    walk = bench.walk
    vdd = corner.vdd
    lines = [f"{bench.name}: {bench.title}, {len(walk) - 1} transitions, {corner.name}",
             f"* Written by `{command}` from {bench.source}; do not edit.",
             *model_lines(corner, portable), ""]
    if extracted:
        words = " ".join(f"{name}={sizes[name]:.2f}" for name in sorted(sizes))
        lines += ["* the drivers' schematic, and the cell extracted from its layout at",
                  *[f"* {row}" for row in textwrap.wrap(words, 90)],
                  *_subckt(inv.NAME, inv.PORTS, inv.NETLIST, wired=False), INCLUDE, ""]
    else:
        lines += ["* schematics at the widths of the cell sources", *schematic(bench, sizes), ""]
    lines += ["* vdut feeds the cell and the last inverter of each driver; the power is "
              "taken from it",
              f"vdut vdut 0 {vdd:g}", f"vbench vbench 0 {vdd:g}"]

    # a held net takes its drivers at a fixed level, and times nothing
    for pin, level in bench.held.items():
        node = net(pin)
        lines += ["", f"* {pin}: driver held at {level}",
                  f"vsource_{node} source_{node} 0 {level * vdd:g}",
                  f"xdrive1_{node} source_{node} middle_{node} vbench 0 {inv.NAME}",
                  f"xdrive2_{node} middle_{node} {node} vdut 0 {inv.NAME}"]

    # drive each net twice: once into the cell, once into the reference
    for pin, text in bench.driven.items():
        node = net(pin)
        function = logic.Function(text, bench.inputs)
        levels = [int(function(dict(zip(bench.inputs, map(bool, state))))) for state in walk]
        lines += ["", f"* {pin}: driver and reference driver",
                  f"vsource_{node} source_{node} 0 {_pwl(levels, vdd)}",
                  f"xdrive1_{node} source_{node} middle_{node} vbench 0 {inv.NAME}",
                  f"xdrive2_{node} middle_{node} {node} vdut 0 {inv.NAME}",
                  f"xrefer1_{node} source_{node} refmiddle_{node} vbench 0 {inv.NAME}",
                  f"xrefer2_{node} refmiddle_{node} ref_{node} vbench 0 {inv.NAME}",
                  f"xrefload_{node} ref_{node} refload_{node} vbench 0 {inv.NAME}"]

    nodes = ["vdut" if port == "VDD" else net(port) for port in bench.ports]
    lines += ["", "* device under test and its loads", f"xdut {' '.join(nodes)} {bench.subckt}",
              *_loads(bench)]

    lines += ["", ".control",
              f"tran {MAX_STEP * 1e12:g}p {stop_time(bench) * 1e9:g}n 0 {MAX_STEP * 1e12:g}p",
              f"wrdata {WAVE} {' '.join(columns(bench))}",
              f"echo \"{DONE}\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
