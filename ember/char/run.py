"""Characterisation runs and their Liberty cells"""

import os
import re
import resource
import shutil
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from ember import cells, template as t
from ember.char import CharError, grid, liberty, logic, measure, sequential, spice
from ember.netlist import SUPPLIES

_STATE = re.compile(r"^state (\d+) = (\S+)$")

# the netlists of signoff extract, which Liberty is characterised on
EXTRACTED = Path("build/extracted")


@dataclass
class Target:
    name: str
    ports: list
    inputs: list
    functions: dict
    area: float
    netlist: Path
    physical: bool = False
    settle: float = grid.SETTLE_BASE
    latch: sequential.Latch = None

    @property
    def arcs(self):
        if self.latch:
            return [sequential.data_arc(self.latch)]
        return logic.arcs(self.inputs, self.functions)

    @property
    def states(self):
        if self.latch:
            return sequential.leakage_states(self.latch)
        return logic.states(self.inputs)


def subckt_ports(netlist, name):
    """Port order of a cell in a SPICE netlist."""
    try:
        source = Path(netlist).read_text()
    except OSError as error:
        raise CharError(f"{name}: no extracted netlist at {netlist}; run signoff extract "
                        f"first ({error.strerror})") from error
    for line in source.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise CharError(f"{name}: {netlist} holds no .subckt {name}")


def target(name, inputs, functions, area, netlist, physical=False, settle=grid.SETTLE_BASE,
           storage=None):
    """A cell to characterise; storage is the latch group {state, inverted,
    enable, data_in} of a latch."""
    ports = subckt_ports(netlist, name) if not physical else list(SUPPLIES)
    missing = [port for port in [*inputs, *functions, *SUPPLIES] if port not in ports]
    if missing:
        raise CharError(f"{name}: the netlist {netlist} lacks ports {', '.join(missing)}")
    found = sequential.Latch.of(name, storage, functions) if storage else None
    if found and sorted(inputs) != sorted([found.enable, found.data]):
        raise CharError(f"{name}: a latch's inputs must be {found.data} and {found.enable}, "
                        f"not {', '.join(inputs)}")
    return Target(name, ports, list(inputs), dict(functions), area, Path(netlist), physical,
                  settle, found)


def library_targets():
    """A target for every row cell of the library, on its extracted netlist."""
    found = []
    for cell in cells.ROW_CELLS:
        area = cell.WIDTH * t.ROW_HEIGHT
        netlist = EXTRACTED / f"{cell.NAME}.spice"
        if cell.KIND == "tap":
            found.append(target(cell.NAME, [], {}, area, netlist, physical=True))
        else:
            inputs = [port for port in cell.PORTS if cell.DIRECTIONS[port] == "input"]
            storage = cell.LATCH if cell.KIND == "latch" else None
            found.append(target(cell.NAME, inputs, cell.FUNCTION, area, netlist,
                                settle=getattr(cell, "SETTLE_NS", grid.SETTLE_BASE),
                                storage=storage))
    return found


@dataclass
class Job:
    corner: object
    target: Target
    arc: object          # a logic.Arc, "gate", a sequential.Constraint, or None for leakage
    folder: Path

    @property
    def where(self):
        if self.arc is None:
            what = "leakage"
        elif self.arc == "gate":
            what = f"arc {self.target.latch.enable} to {self.target.latch.output}"
        elif isinstance(self.arc, sequential.Constraint):
            what = self.arc.label
        else:
            what = f"arc {self.arc.label}"
        return f"{self.target.name}, {what}, corner {self.corner.name}"


def _run_points(job, deck, points):
    """Run a deck that sweeps the points, naming the point at which it stopped."""
    try:
        log = spice.run(job.folder, deck)
        spice.check_log(log, [f"point {number} done" for number in range(len(points))])
    except CharError as error:
        log = (job.folder / "run.log").read_text(errors="replace") \
            if (job.folder / "run.log").is_file() else ""
        stopped = len(re.findall(r"^point \d+ done$", log, re.M))
        point = points[min(stopped, len(points) - 1)]
        raise CharError(f"{job.where}, {point.label}: {error}") from error


def _remove_waveforms(job, points):
    for number in range(len(points)):
        (job.folder / spice.data_name(number)).unlink()


def _arc(job, points):
    _run_points(job, spice.arc_deck(job.target, job.arc, job.corner, points), points)
    edges = measure_points(job, points)
    _remove_waveforms(job, points)
    return edges, len(points)


def _gate(job, points):
    storage = job.target.latch
    _run_points(job, sequential.gate_deck(job.target, storage, job.corner, points), points)
    edges = sequential.measure_gate(job.folder, job.where, storage, points, job.corner.vdd)
    _remove_waveforms(job, points)
    return edges, len(points)


def _constraint(job):
    storage = job.target.latch
    deck = sequential.constraint_deck(job.target, storage, job.corner, job.arc)
    with spice.Session(job.folder, deck) as session:
        try:
            return sequential.search_table(session, storage, job.arc, job.corner, job.where)
        except CharError as error:
            if job.where in str(error):
                raise
            raise CharError(f"{job.where}: {error}") from error


def measure_points(job, points):
    """(point, input rise edge, input fall edge) of every point of an arc
    from the waveforms in the job's folder."""
    vectors = spice.arc_vectors(job.arc)
    names = [vectors[key] for key in ("input", "output", "supply", "source")]
    output_first = job.arc.sense == "positive_unate"
    vdd = job.corner.vdd
    edges = []
    for number, point in enumerate(points):
        try:
            wave = measure.read_wrdata(job.folder / spice.data_name(number), names)
            if abs(wave["time"][-1] - point.stop * 1e-9) > 1e-12:
                raise CharError(f"the waveform ends at {wave['time'][-1]:.4g} s, "
                                f"not at {point.stop:.4g} ns")
            load = point.load * 1e-12
            first, second = point.windows
            rising = measure.edge(wave, vectors, first, True, output_first, vdd, load)
            falling = measure.edge(wave, vectors, second, False, not output_first, vdd, load)
        except CharError as error:
            raise CharError(f"{job.where}, {point.label}: {error}") from error
        edges.append((point, rising, falling))
    return edges


def _leakage(job, states):
    if job.target.latch:
        deck = sequential.leakage_deck(job.target, job.target.latch, job.corner, states)
    else:
        deck = spice.leakage_deck(job.target, job.corner, states)
    try:
        log = spice.run(job.folder, deck)
    except CharError as error:
        raise CharError(f"{job.where}: {error}") from error
    return parse_leakage(log, states, job.where), len(states)


def parse_leakage(log, states, where):
    """Static supply power of every state, in W, from a leakage run's log."""
    try:
        spice.check_log(log, [])
    except CharError as error:
        raise CharError(f"{where}: {error}") from error
    values = {}
    for line in log.splitlines():
        match = _STATE.match(line.strip())
        if match:
            try:
                values[int(match.group(1))] = float(match.group(2))
            except ValueError as error:
                raise CharError(f"{where}: cannot read {line.strip()!r}") from error
    missing = [number for number in range(len(states)) if number not in values]
    if missing:
        state = " ".join(f"{pin}={int(level)}" for pin, level in states[missing[0]])
        raise CharError(f"{where}, state {state}: no leakage in the log")
    return [values[number] for number in range(len(states))]


def workers():
    return len(os.sched_getaffinity(0))


def characterise(targets, corners, out, slews=grid.SLEWS, loads=grid.LOADS):
    """Run every arc, constraint and leakage state of the targets at the
    corners; returns {corner name: [liberty.Cell]} and prints the run count
    and CPU time."""
    jobs = []
    for corner in corners:
        for cell in targets:
            if cell.physical:
                continue
            base = Path(out) / "char" / corner.library / cell.name
            if base.exists():
                shutil.rmtree(base)
            for number, arc in enumerate(cell.arcs):
                jobs.append(Job(corner, cell, arc, base / f"arc{number}_{arc.pin}_{arc.output}"))
            if cell.latch:
                storage = cell.latch
                jobs.append(Job(corner, cell, "gate",
                                base / f"arc_{storage.enable}_{storage.output}"))
                for constraint in sequential.CONSTRAINTS:
                    edge = "rise" if constraint.rising else "fall"
                    jobs.append(Job(corner, cell, constraint, base / f"{constraint.kind}_{edge}"))
            jobs.append(Job(corner, cell, None, base / "leakage"))

    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = {}
    counts = {"arc": 0, "constraint": 0, "leakage": 0}
    grids = {cell.name: grid.points(slews, loads, cell.settle) for cell in targets}
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {}
        # start the long constraint searches first
        for job in sorted(jobs, key=lambda job: not isinstance(job.arc, sequential.Constraint)):
            points = grids[job.target.name]
            if job.arc is None:
                futures[pool.submit(_leakage, job, job.target.states)] = job
            elif job.arc == "gate":
                futures[pool.submit(_gate, job, points)] = job
            elif isinstance(job.arc, sequential.Constraint):
                futures[pool.submit(_constraint, job)] = job
            else:
                futures[pool.submit(_arc, job, points)] = job
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            if future.exception():
                raise future.exception()
            job = futures[future]
            result, runs = future.result()
            results[(job.corner.name, job.target.name, job.arc)] = result
            kind = "leakage" if job.arc is None else \
                "constraint" if isinstance(job.arc, sequential.Constraint) else "arc"
            counts[kind] += runs
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)
    runs = sum(counts.values())
    print(f"char: {len(jobs)} ngspice processes, {runs} runs ({counts['arc']} arc points, "
          f"{counts['constraint']} constraint trials and {counts['leakage']} leakage states), "
          f"{workers()} workers, {time.monotonic() - started:.1f} s wall, {cpu:.1f} CPU-s, "
          f"{cpu / max(runs, 1):.3f} CPU-s a run")

    library = {}
    for corner in corners:
        library[corner.name] = [_cell(corner, cell, results, len(slews), len(loads))
                                for cell in targets]
    return library


def _cell(corner, target, results, rows, columns):
    if target.physical:
        return liberty.Cell(target.name, target.area, {}, {}, physical=True)
    vdd = corner.vdd
    arcs = target.arcs
    measured = {arc: results[(corner.name, target.name, arc)] for arc in arcs}

    capacitance = {}
    timings = []
    for pin in target.inputs:
        for output in target.functions:
            group = [arc for arc in arcs if arc.pin == pin and arc.output == output]
            if not group:
                continue
            tables = [_tables(measured[arc], arc, rows, columns) for arc in group]
            for arc, (timing, power) in zip(group, tables):
                if len(group) > 1:
                    timings.append(liberty.Timing(pin, output, arc.sense, arc.when, timing, power))
            senses = {arc.sense for arc in group}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            slowest = {name: measure.pick_slowest([timing[name] for timing, _ in tables])
                       for name in liberty.TIMING_TABLES}
            heaviest = {name: measure.pick_slowest([power[name] for _, power in tables])
                        for name in liberty.POWER_TABLES}
            timings.append(liberty.Timing(pin, output, sense, "", slowest, heaviest))
        if any(arc.pin == pin for arc in arcs):
            capacitance[pin] = _capacitance(target, pin, arcs, measured, vdd)

    storage, constraints = target.latch, []
    if storage:
        gate = results[(corner.name, target.name, "gate")]
        timing, power = _tables([(point, rising, falling) for point, rising, falling, _ in gate],
                                sequential.data_arc(storage), rows, columns)
        timings.append(liberty.Timing(storage.enable, storage.output, "non_unate", "", timing,
                                      power, kind="rising_edge"))
        capacitance[storage.enable] = _gate_capacitance(target, gate, vdd)
        constraints = _constraints(corner, target, results)
    capacitance = {pin: capacitance[pin] for pin in target.inputs}

    leakage = []
    for state, value in zip(target.states, results[(corner.name, target.name, None)]):
        when = "&".join(pin if level else f"!{pin}" for pin, level in state)
        leakage.append((when, value * 1e12))
    group = None
    if storage:
        group = {"state": storage.state, "inverted": storage.inverted or f"{storage.state}N",
                 "enable": storage.enable, "data_in": storage.data}
    return liberty.Cell(target.name, target.area, capacitance, dict(target.functions),
                        timings, leakage, latch=group, constraints=constraints)


def _constraints(corner, target, results):
    """Setup and hold of D to the closing GATE edge, and the pulse width of
    GATE high, the worse of both stored values."""
    storage = target.latch
    found = {}
    for constraint in sequential.CONSTRAINTS:
        table = results[(corner.name, target.name, constraint)]
        found.setdefault(constraint.kind, {})[constraint.table] = table
    slews = sequential.CONSTRAINT_SLEWS
    pulse = measure.pick_slowest([found["pulse"]["rise_constraint"],
                                  found["pulse"]["fall_constraint"]])
    return [liberty.Constraint(storage.data, storage.enable, sequential.TIMING_TYPES["setup"],
                               found["setup"], (slews, slews)),
            liberty.Constraint(storage.data, storage.enable, sequential.TIMING_TYPES["hold"],
                               found["hold"], (slews, slews)),
            liberty.Constraint(storage.enable, storage.enable, sequential.TIMING_TYPES["pulse"],
                               {"rise_constraint": pulse}, (slews,))]


def _gate_capacitance(target, gate, vdd):
    """Rise and fall capacitance of the enable in pF: charge over swing at
    the nominal point, rising as it opens the latch and falling as it
    closes it."""
    for point, rising, _, (_, charge) in gate:
        if (point.slew, point.load) == grid.NOMINAL:
            rise, fall = rising.charge / vdd * 1e12, -charge / vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise CharError(f"{target.name}, pin {target.latch.enable}: charge over swing "
                                f"gives {rise:.4g} and {fall:.4g} pF")
            return rise, fall
    raise CharError(f"{target.name}: the grid lacks the nominal point {grid.NOMINAL}")


def _tables(edges, arc, rows, columns):
    """Liberty tables of one arc from its measured edges."""
    timing = {name: [[0.0] * columns for _ in range(rows)] for name in liberty.TIMING_TABLES}
    power = {name: [[0.0] * columns for _ in range(rows)] for name in liberty.POWER_TABLES}
    positive = arc.sense == "positive_unate"
    for point, input_rise, input_fall in edges:
        output_rise, output_fall = (input_rise, input_fall) if positive else (input_fall, input_rise)
        row, column = point.row, point.column
        timing["cell_rise"][row][column] = output_rise.delay * 1e9
        timing["rise_transition"][row][column] = output_rise.transition * 1e9
        timing["cell_fall"][row][column] = output_fall.delay * 1e9
        timing["fall_transition"][row][column] = output_fall.transition * 1e9
        power["rise_power"][row][column] = output_rise.energy * 1e12
        power["fall_power"][row][column] = output_fall.energy * 1e12
    return timing, power


def _capacitance(target, pin, arcs, measured, vdd):
    """Rise and fall capacitance of a pin in pF, charge over swing at the
    nominal point of the pin's first arc."""
    arc = next(arc for arc in arcs if arc.pin == pin)
    for point, rising, falling in measured[arc]:
        if (point.slew, point.load) == grid.NOMINAL:
            rise, fall = rising.charge / vdd * 1e12, -falling.charge / vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise CharError(f"{target.name}, pin {pin}: charge over swing gives "
                                f"{rise:.4g} and {fall:.4g} pF")
            return rise, fall
    raise CharError(f"{target.name}: the grid lacks the nominal point {grid.NOMINAL}")
