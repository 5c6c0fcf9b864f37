"""Study figures from extracted-netlist runs"""

from dataclasses import dataclass

from pathlib import Path

import numpy as np

from ember.cells import fadb_core as core
from ember.char import CharError, logic, spice
from ember.char.corners import model_lines
from ember.char.measure import read_wrdata
from ember.char.run import subckt_ports
from ember.sizing import bench as benches, timing
from ember.study import StudyError

CORE_NETS = ("H", "HB", "SI", "COI")
# a level farther than this from its rail, in % of the supply, is weak
WEAK_PCT = 10.0
# the core output that each cell output follows, and the nets before it
INNER = {"S": "SI", "CO": "COI"}


def weakest(entries, high):
    """The weakest of (level, label) entries: the lowest high or the highest
    low; the earlier entry wins a tie."""
    found = None
    for entry in entries:
        if found is None or (entry[0] < found[0] if high else entry[0] > found[0]):
            found = entry
    if found is None:
        raise StudyError("no level to pick from")
    return found


def slowest(table, output):
    """The step with the largest delay of an output; the earlier wins a tie."""
    found = None
    for step in table.steps:
        delay = step.delays[output]
        if delay is not None and (found is None or delay > found.delays[output]):
            found = step
    if found is None:
        raise StudyError(f"{output} counts in no transition")
    return found


def fastest(table, output):
    """The step with the smallest delay of an output; the earlier wins a tie."""
    found = None
    for step in table.steps:
        delay = step.delays[output]
        if delay is not None and (found is None or delay < found.delays[output]):
            found = step
    if found is None:
        raise StudyError(f"{output} counts in no transition")
    return found


def state_text(state):
    return "".join(map(str, state))


def pct(level, vdd):
    return 100.0 * level / vdd


def swing(run):
    """Weak levels of the core nets at the end of every step of a run."""
    bench, vdd = run.bench, run.corner.vdd
    functions = {net: logic.Function(text, bench.inputs) for net, text in core.FUNCTION.items()}
    rows = {}
    for net in CORE_NETS:
        vector = bench.probes.get(net) or benches.vectors(bench)["output"][net]
        entries = {True: [], False: []}
        for number, state in enumerate(bench.walk):
            value = functions[net](dict(zip(bench.inputs, map(bool, state))))
            before = bench.walk[number - 1] if number else None
            label = (state_text(before) if before else "start", state_text(state), number)
            entries[bool(value)].append((pct(run.level(vector, number), vdd), label))
        for value in (True, False):
            level, label = weakest(entries[value], value)
            rows[(net, value)] = (level, label)
    return rows


def restricted(run, net, value, inputs):
    """Weakest level of a net over the steps that end in states whose
    first inputs equal the given ones."""
    bench, vdd = run.bench, run.corner.vdd
    vector = bench.probes[net]
    entries = []
    for number, state in enumerate(bench.walk):
        if tuple(state[:len(inputs)]) == tuple(inputs):
            before = bench.walk[number - 1] if number else None
            label = (state_text(before) if before else "start", state_text(state), number)
            entries.append((pct(run.level(vector, number), vdd), label))
    return weakest(entries, value)


def probe_delays(run, vector):
    """Delay from each step's reference to the last 50 % crossing of a probe."""
    found = []
    for step in run.table.steps:
        end = (step.number + 1) * benches.STEP_TIME
        moment = run.last_crossing(vector, step.reference, end)
        if moment is not None:
            found.append((moment - step.reference, step))
    return found


def module_rows(run):
    """Largest and smallest delay of each module output over the pattern."""
    rows = []
    outputs = {"module1": ["H", "HB"], "module2": ["SI"], "module3": ["COI"]}
    for module, nets in outputs.items():
        for net in nets:
            vector = run.bench.probes.get(net) or benches.vectors(run.bench)["output"][net]
            delays = probe_delays(run, vector)
            if not delays:
                raise StudyError(f"{net} crosses 50 % in no transition")
            largest = max(delays, key=lambda entry: entry[0])
            smallest = min(delays, key=lambda entry: entry[0])
            rows.append((module, net, len(core.devices(module)), largest[0], largest[1],
                         smallest[0], len(delays)))
    return rows


def chain_rows(run):
    """Sum levels and largest delay of every stage of a chain."""
    bench, vdd = run.bench, run.corner.vdd
    rows = []
    for output in bench.outputs:
        vector = benches.vectors(bench)["output"][output]
        entries = {True: [], False: []}
        for number, state in enumerate(bench.walk):
            value = bench.values(state)[output]
            entries[bool(value)].append((pct(run.level(vector, number), vdd), number))
        high = weakest(entries[True], True)[0]
        low = weakest(entries[False], False)[0]
        step = slowest(run.table, output)
        rows.append((output, high, low, step.delays[output], step))
    return rows


@dataclass
class Split:
    output: str
    step: object
    delay: float          # s, reference to the output's last crossing
    parts: dict           # part name: s
    levels: dict          # net: V at the end of the step


def split(run, step, output):
    """The delay of one step cut at the last crossings of H and of the
    core output inside the cell."""
    bench = run.bench
    end = (step.number + 1) * benches.STEP_TIME
    inner = INNER[output]
    moments = {net: run.last_crossing(bench.probes[net], step.reference, end)
               for net in ("H", "HB", inner)}
    last = step.reference + step.delays[output]
    if moments[inner] is None:
        raise StudyError(f"{step.label(bench.inputs)}: {inner} does not cross 50 %")
    parts = cut(step.reference, moments, inner, last)
    levels = {net: run.level(bench.probes[net], step.number) for net in ("H", "HB", inner)}
    return Split(output, step, step.delays[output], parts, levels)


def cut(reference, moments, inner, last):
    """Parts of a delay from the reference to the last output crossing: to
    the later of H and HB that crosses before the core output, on to the
    core output, and through the restoring stage."""
    earlier = [moment for net, moment in moments.items()
               if net != inner and moment is not None and moment <= moments[inner]]
    driver = max(earlier) if earlier else reference
    return {"xor": driver - reference, "pass": moments[inner] - driver,
            "stage": last - moments[inner]}


def jitter(run):
    """The output whose spread sets the jitter, with its slowest and fastest
    steps cut into parts."""
    spreads = []
    for output in ("S", "CO"):
        slow, fast = slowest(run.table, output), fastest(run.table, output)
        spreads.append((slow.delays[output] - fast.delays[output], output, slow, fast))
    spread, output, slow, fast = max(spreads, key=lambda entry: entry[0])
    return spread, split(run, slow, output), split(run, fast, output)


def ideal_deck(corner, netlists, subckt, order, states, probes, loads=()):
    """A check deck: ideal ramps straight on the input pins, no drivers."""
    lines = [f"{subckt} with ideal inputs, {corner.name}",
             "* Written by `python -m ember.study --out build`; do not edit.",
             *model_lines(corner), *[f".include {path}" for path in netlists],
             f"vdd vdd 0 {corner.vdd:g}"]
    for index, pin in enumerate(("A", "B", "CI")):
        levels = [state[index] for state in states]
        lines.append(f"vsource_{pin.lower()} {pin.lower()} 0 {benches._pwl(levels, corner.vdd)}")
    nodes = ["vdd" if port == "VDD" else spice.net(port) for port in order]
    lines.append(f"xdut {' '.join(nodes)} {subckt}")
    lines += [f"cload_{node} {node} 0 {farads * 1e15:g}f" for node, farads in loads]
    stop = len(states) * benches.STEP_TIME
    step = benches.MAX_STEP * 1e12
    lines += [".control", f"tran {step:g}p {stop * 1e9:g}n 0 {step:g}p",
              f"wrdata {benches.WAVE} {' '.join(probes)}", f"echo \"{benches.DONE}\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_at(wave, vector, step):
    end = (step + 1) * benches.STEP_TIME
    return float(wave[vector][np.searchsorted(wave["time"], end, side="right") - 1])


def ideal_run(corner, netlists, subckt, states, probes, folder, loads=()):
    """Run a check deck in its own folder; returns its waveform."""
    order = subckt_ports(netlists[-1], subckt)
    try:
        log = spice.run(folder, ideal_deck(corner, [Path(path).resolve() for path in netlists],
                                           subckt, order, states, probes, loads))
        spice.check_log(log, [benches.DONE])
        return read_wrdata(Path(folder) / benches.WAVE, probes)
    except CharError as error:
        raise StudyError(f"{subckt} with ideal inputs in {folder}: {error}") from error


def ideal_crossing(wave, vector, step, vdd):
    """Time from the ideal input's 50 % point in a step to a vector's last
    50 % crossing in that step, or None."""
    start = step * benches.STEP_TIME + benches.RAMP / 2
    found = timing.crossings(wave["time"], wave[vector], 0.5 * vdd, start,
                             (step + 1) * benches.STEP_TIME)
    return float(found[-1]) - start if found else None
