"""The sizing loops"""

import csv
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ember.cells import fadb, fadb_core as core
from ember.char import CharError, spice
from ember.char.corners import LIMITS
from ember.char.measure import read_wrdata
from ember.layout.primitives import SMALLEST_WIDTH
from ember.sizing import SizingError, bench as benches, paths, timing

COMMAND = "python -m ember.sizing"
ITERATIONS = 60
STAGE_ITERATIONS = 30
STAGE_ROWS = ("fadb_gap_tt", "fadb_gap_ss")

# The restoring stage starts from the best sizes of the schematic probe of
# the library architecture, held within the widths that the layout takes.
STAGE_START = {
    "MS1": 0.50, "MS2": 0.50, "MS3": 0.74, "MS4": 1.12,
    "MS5": 0.20, "MS6": 0.20, "MS7": 0.74, "MS8": 1.12,
}

# a width may reach its cap within this much, in um
SLACK = 1e-9


def stage_start():
    """STAGE_START held within the widths that the layout takes now."""
    kinds = {entry[0]: entry[4] for entry in fadb.stage_devices()}
    return {name: round(min(max(width, SMALLEST_WIDTH), fadb.LARGEST[kinds[name]]), 2)
            for name, width in STAGE_START.items()}


def limits_text():
    """The smallest and largest widths of a run, for its report."""
    return (f"smallest width {SMALLEST_WIDTH:.2f} um, step {core.STEP:.2f} um, largest "
            f"nMOS/pMOS {core.LARGEST['nmos']:.2f}/{core.LARGEST['pmos']:.2f} um in the core "
            f"and {fadb.LARGEST['nmos']:.2f}/{fadb.LARGEST['pmos']:.2f} um in the stage")


def workers():
    return len(os.sched_getaffinity(0))


def run_deck(bench, corner, folder, deck):
    """Run a bench's deck in its own folder; returns its Table and waveform,
    and removes the waveform file."""
    folder = Path(folder)
    log = spice.run(folder, deck)
    spice.check_log(log, [benches.DONE])
    wave = read_wrdata(folder / benches.WAVE, benches.columns(bench))
    table = timing.measure(wave, bench, corner.vdd)
    (folder / benches.WAVE).unlink()
    return table, wave


def simulate(bench, corner, sizes, folder):
    """Run a bench at a corner and widths in its own folder; returns its Table."""
    try:
        table, _ = run_deck(bench, corner, folder, benches.deck(bench, corner, sizes, COMMAND))
    except CharError as error:
        raise SizingError(f"{bench.name} at {corner.name} in {folder}: {error}") from error
    return table


def run_all(jobs):
    """Run (bench, corner, sizes, folder) jobs, one ngspice process each, on
    as many workers as this process may use."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        return [future.result() for future in futures]


def widened(sizes, name, change):
    return {**sizes, name: round(sizes[name] + change, 2)}


def pdp(table):
    """Power-delay product in J: mean power times the largest delay."""
    return table.power * table.largest()


@dataclass
class Iteration:
    number: int
    sizes: dict
    table: object
    worst: tuple            # (step, output, delay)
    path: list
    trials: dict            # candidate device: its Table
    kept: str               # widened device, or '' when the loop stops


def _inputs(bench, state):
    """Levels of the nets that the bench drives, in a state of the pattern."""
    values = bench.values(state)
    return {name: int(values[name]) for name in bench.driven}


def pdp_loop(bench, corner, start, sized, folder, limit=ITERATIONS, say=print):
    """The loop of the paper: widen, one step at a time, the device on the
    worst path whose widening lowers the power-delay product most.

    Returns the final widths and one Iteration per simulated state."""
    folder = Path(folder)
    sizes = dict(start)
    table = simulate(bench, corner, sizes, folder / "iteration_00" / "start")
    found = []
    for number in range(limit + 1):
        step, output, delay = timing.worst(table)
        route = paths.path(bench.devices, _inputs(bench, step.before), _inputs(bench, step.after),
                           output, step.moved)
        candidates = [name for name in route if name in sized
                      and sizes[name] + core.STEP <= benches.largest(name) + SLACK]
        say(f"size {bench.name}: iteration {number}, worst {output} in "
            f"{step.label(bench.inputs)} {delay * 1e12:.1f} ps, {table.power * 1e6:.3f} uW, "
            f"PDP {pdp(table) * 1e15:.4f} fJ, path {' '.join(route) or 'none'}")

        # the last state of a loop that hits its limit is measured, never widened
        trials = {}
        if candidates and number < limit:
            jobs = [(bench, corner, widened(sizes, name, core.STEP),
                     folder / f"iteration_{number + 1:02d}" / name) for name in candidates]
            trials = dict(zip(candidates, run_all(jobs)))
        best = min(trials, key=lambda name: pdp(trials[name]), default=None)
        kept = best if best and pdp(trials[best]) < pdp(table) else ""
        found.append(Iteration(number, dict(sizes), table, (step, output, delay), route,
                               trials, kept))
        if not kept:
            break
        sizes = widened(sizes, kept, core.STEP)
        table = trials[kept]
    return sizes, found


def write_pdp_report(path, bench, corner, sized, found):
    inputs = "".join(bench.inputs)
    header = ["iteration", f"from_{inputs}", f"to_{inputs}", "output", "delay_ps", "path",
              "candidates_pdp_fj", "widened", "power_uw", "pdp_fj", *sized]
    rows = []
    for item in found:
        step, output, delay = item.worst
        trials = " ".join(f"{name}:{pdp(table) * 1e15:.4f}" for name, table in item.trials.items())
        rows.append([item.number, "".join(map(str, step.before)), "".join(map(str, step.after)),
                     output, f"{delay * 1e12:.2f}", " ".join(item.path), trials,
                     item.kept or "none", f"{item.table.power * 1e6:.4f}",
                     f"{pdp(item.table) * 1e15:.4f}",
                     *(f"{item.sizes[name]:.2f}" for name in sized)])
    _write_csv(path, f"{bench.name} at {corner.name}", header, rows)


def _write_csv(path, what, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by `{COMMAND}` (make size), {what}; do not edit.\n")
        handle.write(f"# {limits_text()}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def gap_limits(limits=LIMITS):
    """The gap rows of the specification, in s, by corner name."""
    try:
        config = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the gap rows of {limits}: {error}") from error
    rows = {row.get("name"): row for row in config.get("spec", [])}
    found = {}
    for name in STAGE_ROWS:
        if name not in rows:
            raise SizingError(f"{limits} holds no row {name}")
        row = rows[name]
        if row.get("unit") != "ps" or len(row.get("corners", [])) != 1:
            raise SizingError(f"{limits}: row {name} is not a gap in ps at one corner")
        found[row["corners"][0]] = float(row["max"]) * 1e-12
    return found


@dataclass
class StageState:
    sizes: dict
    tables: dict            # corner name: Table
    figures: dict           # corner name: timing.Figures
    objective: float
    trials: dict = None     # change label: StageState, of the changes tried next
    kept: str = ""          # the change kept, or '' when the step stops


def _stage_state(sizes, tables, limits):
    figures = {name: timing.figures(table, "S", "CO") for name, table in tables.items()}
    objective = max(figures[name].gap / limits[name] for name in tables)
    return StageState(dict(sizes), tables, figures, objective)


def stage_candidates(sizes):
    """(label, widths) of every stage device one step wider or narrower."""
    found = []
    for name, _, _, _, kind in fadb.stage_devices():
        for change, sign in ((core.STEP, "+"), (-core.STEP, "-")):
            width = round(sizes[name] + change, 2)
            if SMALLEST_WIDTH - SLACK <= width <= fadb.LARGEST[kind] + SLACK:
                found.append((f"{name}{sign}", widened(sizes, name, change)))
    return found


def stage_step(bench, corners, start, folder, limit=STAGE_ITERATIONS, say=print):
    """Size the restoring stage towards the gap rows at every corner: keep the
    one-step change that lowers the larger of the gaps over their limits most."""
    folder = Path(folder)
    limits = gap_limits()
    missing = [corner.name for corner in corners if corner.name not in limits]
    if missing:
        raise SizingError(f"no gap row for corner {', '.join(missing)}")

    def states(candidates, base):
        jobs = [(bench, corner, sizes, base / f"{label}_{corner.name}")
                for label, sizes in candidates for corner in corners]
        tables = iter(run_all(jobs))
        return [_stage_state(sizes, {corner.name: next(tables) for corner in corners}, limits)
                for _, sizes in candidates]

    state = states([("start", dict(start))], folder / "iteration_00")[0]
    found = []
    for number in range(limit + 1):
        say(f"size stage: iteration {number}, " + ", ".join(
            f"{name} gap {figure.gap * 1e12:.1f} ps jitter {figure.jitter * 1e12:.1f} ps"
            for name, figure in state.figures.items()) + f", objective {state.objective:.4f}")

        # the last state of a step that hits its limit is measured, never changed
        candidates = stage_candidates(state.sizes) if number < limit else []
        trials = states(candidates, folder / f"iteration_{number + 1:02d}") if candidates else []
        state.trials = {label: trial for (label, _), trial in zip(candidates, trials)}
        best = min(state.trials, key=lambda label: state.trials[label].objective, default=None)
        if best is not None and state.trials[best].objective < state.objective:
            state.kept = best
        found.append((number, state))
        if not state.kept:
            break
        state = state.trials[state.kept]
    return state.sizes, found


def write_stage_report(path, corners, found):
    names = [corner.name for corner in corners]
    stage = [entry[0] for entry in fadb.stage_devices()]
    header = ["iteration", "objective"]
    for name in names:
        header += [f"gap_{name}_ps", f"gap_{name}_from_to", f"jitter_{name}_ps",
                   f"sum_max_{name}_ps", f"co_max_{name}_ps", f"power_{name}_uw"]
    header += ["candidates_objective", "change", *stage]
    rows = []
    for number, state in found:
        row = [number, f"{state.objective:.4f}"]
        for name in names:
            figure = state.figures[name]
            step = figure.gap_step
            row += [f"{figure.gap * 1e12:.2f}",
                    f"{''.join(map(str, step.before))} {''.join(map(str, step.after))}",
                    f"{figure.jitter * 1e12:.2f}", f"{figure.maxima['S'] * 1e12:.2f}",
                    f"{figure.maxima['CO'] * 1e12:.2f}", f"{state.tables[name].power * 1e6:.4f}"]
        trials = " ".join(f"{label}:{trial.objective:.4f}"
                          for label, trial in (state.trials or {}).items())
        rows.append(row + [trials, state.kept or "none",
                           *(f"{state.sizes[name]:.2f}" for name in stage)])
    _write_csv(path, "restoring stage of ember_fadb_1 at " + " and ".join(names), header,
               rows)


def core_names(module=None):
    return [entry[0] for entry in core.devices(module)]
