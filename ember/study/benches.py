"""Study testbenches on extracted netlists"""

import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ember.cells import fadb, fadb_core as core, inv
from ember.char import CharError, spice
from ember.char.run import subckt_ports
from ember.sizing import bench as benches, pattern, runs, timing
from ember.study import StudyError

COMMAND = "python -m ember.study --out build"
CORE_NETLIST = Path("build/study/ember_fadb_core.spice")
CELL_NETLIST = Path("build/extracted/ember_fadb_1.spice")
INVERTER_NETLIST = Path("build/extracted/ember_inv_1.spice")
STAGES = 4
# cores followed by a buffer in the buffered chain: every other core
BUFFERED = (2, 4)
CARRY = fadb.FUNCTION["CO"]

SCHEMATIC_MARK = "* schematics at the widths of the cell sources"
DUT_MARK = "* device under test and its loads"


@dataclass
class Sequence(benches.Bench):
    """A sizing bench that walks a given list of states instead of the
    whole pattern, when one is given."""
    states: tuple = ()
    netlists: tuple = ()

    @property
    def walk(self):
        if self.states:
            return [tuple(state) for state in self.states]
        return pattern.circuit(len(self.inputs))


def core_bench(states=(), netlist=CORE_NETLIST):
    """The extracted core, each input through two ember_inv_1 and each
    output with a module load of three gates and one source/drain."""
    return Sequence("study_core", "ember_fadb_core, extracted by the study", str(CORE_NETLIST),
                    core.NAME, list(core.PORTS), ["A", "B", "CI"],
                    {pin: pin for pin in ("A", "B", "CI")},
                    {"SI": fadb.FUNCTION["S"], "COI": CARRY}, core.devices(),
                    {"H": "v(h)", "HB": "v(hb)"}, states=tuple(states),
                    netlists=(INVERTER_NETLIST, Path(netlist)))


def cell_bench(states=(), netlist=CELL_NETLIST):
    """The sizing bench of the whole cell, on signoff's extracted netlist."""
    base = benches.benches()["fadb_cell"]
    fields = {field.name: getattr(base, field.name) for field in dataclasses.fields(base)}
    return Sequence(**{**fields, "source": str(netlist)}, states=tuple(states),
                    netlists=(INVERTER_NETLIST, Path(netlist)))


def chain_functions():
    """Sum of every stage and the last carry, with every stage on A and B."""
    carry, found = "CI", {}
    for stage in range(1, STAGES + 1):
        found[f"S{stage}"] = f"A^B^({carry})"
        carry = CARRY.replace("CI", f"({carry})")
    found[f"CO{STAGES}"] = carry
    return found


def chain_bench(buffered, states=(), netlist=CORE_NETLIST):
    driven = {"CI": "CI"}
    for stage in range(1, STAGES + 1):
        driven[f"A{stage}"] = "A"
        driven[f"B{stage}"] = "B"
    ports = [*driven, *chain_functions(), "VDD", "VSS"]
    probes = {f"C{stage}": f"v(xdut.c{stage})" for stage in range(1, STAGES)}
    probes.update({f"SI{stage}": f"v(xdut.si{stage})" for stage in range(1, STAGES + 1)})
    name = "study_chain4_buffered" if buffered else "study_chain4"
    title = (f"ripple chain of four extracted cores"
             + (f", a buffer after cores {' and '.join(map(str, BUFFERED))}" if buffered else ""))
    return Sequence(name, title, str(netlist), name, ports, ["A", "B", "CI"], driven,
                    chain_functions(), [], probes, states=tuple(states),
                    netlists=(INVERTER_NETLIST, Path(netlist)))


def _instance(name, cell, netlist, nets):
    order = subckt_ports(netlist, cell)
    if sorted(order) != sorted(nets):
        raise StudyError(f"{netlist}: {cell} has ports {order}, the study wires {sorted(nets)}")
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def chain_lines(bench):
    """The chain as a subcircuit: four cores, carry out to carry in, with
    a buffer of two ember_inv_1 after every other core when asked for."""
    buffered = bench.name.endswith("buffered")
    inverter, netlist = bench.netlists
    lines = [f".subckt {bench.subckt} {' '.join(bench.ports)}"]
    carry = "CI"
    for stage in range(1, STAGES + 1):
        last = stage == STAGES
        carry_out = f"c{stage}" if not last else f"co{stage}_core"
        sum_out = f"si{stage}"
        lines.append(_instance(f"xcore{stage}", core.NAME, netlist, {
            "A": f"A{stage}", "B": f"B{stage}", "CI": carry, "H": f"h{stage}",
            "HB": f"hb{stage}", "SI": sum_out, "COI": carry_out, "VDD": "VDD", "VSS": "VSS"}))
        pairs = [(sum_out, f"S{stage}"), (carry_out, f"CO{stage}" if last else None)]
        for source, target in pairs:
            if target is None:
                continue
            if buffered and stage in BUFFERED:
                lines += _buffer(source, target, inverter)
            else:
                lines.append(f"vjoin_{target.lower()} {source} {target} 0")
        if not last and buffered and stage in BUFFERED:
            lines += _buffer(carry_out, f"cb{stage}", inverter)
            carry = f"cb{stage}"
        elif not last:
            carry = carry_out
    # one ember_inv_1 gate on each output, as the paper's output buffers
    for output in bench.outputs:
        lines.append(_instance(f"xload_{output.lower()}", inv.NAME, inverter, {
            "A": output, "Y": f"load_{output.lower()}", "VDD": "VDD", "VSS": "VSS"}))
    lines.append(".ends")
    return lines


def _buffer(source, target, inverter):
    middle = f"{source}_buffer"
    return [_instance(f"xbuffer1_{source}", inv.NAME, inverter,
                      {"A": source, "Y": middle, "VDD": "VDD", "VSS": "VSS"}),
            _instance(f"xbuffer2_{source}", inv.NAME, inverter,
                      {"A": middle, "Y": target, "VDD": "VDD", "VSS": "VSS"})]


def _block(lines, mark, end):
    """First and last index of a block that starts at a mark line."""
    starts = [index for index, line in enumerate(lines) if line == mark]
    if len(starts) != 1:
        raise StudyError(f"the sizing deck holds {len(starts)} lines {mark!r}, not one")
    stop = next((index for index in range(starts[0] + 1, len(lines)) if lines[index] == end),
                None)
    if stop is None:
        raise StudyError(f"the sizing deck has no {end!r} after {mark!r}")
    return starts[0], stop


def deck(bench, corner):
    """The sizing bench's deck with its schematics swapped for the
    extracted netlists. The chain keeps the bench's drivers and writes its
    own device under test."""
    for path in bench.netlists:
        if not Path(path).is_file():
            raise StudyError(f"no extracted netlist at {path}; run make, then the study")
    chain = not bench.devices
    carrier = dataclasses.replace(bench, ports=list(core.PORTS), subckt=core.NAME,
                                  devices=core.devices(), outputs={}) if chain else bench
    lines = benches.deck(carrier, corner, benches.widths(), COMMAND).splitlines()
    lines[0] = f"{bench.name}: {bench.title}, {len(bench.walk) - 1} steps, {corner.name}"
    lines[1] = f"* Written by `{COMMAND}` on {', '.join(map(str, bench.netlists))}; do not edit."

    start, stop = _block(lines, SCHEMATIC_MARK, "")
    netlist = ["* extracted netlists"] + [f".include {Path(path).resolve()}"
                                         for path in bench.netlists]
    if chain:
        netlist += chain_lines(bench)
    lines[start:stop] = netlist

    # the device under test in the port order of its own netlist
    start, stop = _block(lines, DUT_MARK, ".control")
    order = bench.ports if chain else subckt_ports(bench.netlists[-1], bench.subckt)
    if sorted(order) != sorted(bench.ports):
        raise StudyError(f"{bench.netlists[-1]}: {bench.subckt} has ports {order}, "
                         f"the bench drives {bench.ports}")
    nodes = ["vdut" if port == "VDD" else spice.net(port) for port in order]
    dut = [index for index in range(start, stop) if lines[index].startswith("xdut ")]
    if len(dut) != 1:
        raise StudyError(f"the sizing deck holds {len(dut)} device lines, not one")
    if chain:
        lines[start:stop] = [DUT_MARK, f"xdut {' '.join(nodes)} {bench.subckt}", ""]
        start, stop = _block(lines, ".control", ".endc")
        lines[start + 2] = f"wrdata {benches.WAVE} {' '.join(benches.columns(bench))}"
    else:
        lines[dut[0]] = f"xdut {' '.join(nodes)} {bench.subckt}"
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    bench: Sequence
    corner: object
    table: timing.Table
    wave: dict

    def level(self, vector, step):
        """Level of a vector at the end of a step of the walk."""
        time = self.wave["time"]
        end = (step + 1) * benches.STEP_TIME
        return float(self.wave[vector][np.searchsorted(time, end, side="right") - 1])

    def last_crossing(self, vector, start, end):
        found = timing.crossings(self.wave["time"], self.wave[vector],
                                 0.5 * self.corner.vdd, start, end)
        return float(found[-1]) if found else None


def simulate(bench, corner, folder):
    """Run a bench at a corner in its own folder."""
    try:
        table, wave = runs.run_deck(bench, corner, folder, deck(bench, corner))
    except CharError as error:
        raise StudyError(f"{bench.name} at {corner.name} in {folder}: {error}") from error
    return Run(bench, corner, table, wave)
