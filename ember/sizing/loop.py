"""The sizing loops"""

import csv
import dataclasses
import os
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ember.cells import fadb, fadb_core as core
from ember.char import CharError, spice
from ember.char.corners import LIMITS
from ember.char.measure import read_wrdata
from ember.layout.primitives import SMALLEST_WIDTH
from ember.sizing import SizingError, bench as benches, cache as sizing_cache, paths, \
    pattern, timing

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


def simulate(bench, corner, sizes, folder, cache=None):
    """Run a bench at a corner and widths in its own folder, or take its
    Table from the cache; returns its Table."""
    deck = benches.deck(bench, corner, sizes, COMMAND)
    folder = Path(folder)
    try:
        if cache is not None:
            table = cache.load(deck)
            if table is not None:
                _note_hit(folder, deck, cache)
                return table
        table, _ = run_deck(bench, corner, folder, deck)
    except CharError as error:
        raise SizingError(f"{bench.name} at {corner.name} in {folder}: {error}") from error
    if cache is not None:
        cache.store(deck, table)
    return table


def _note_hit(folder, deck, cache):
    """Leave the deck and the name of its cache entry in the run folder, in
    place of whatever an earlier run left there."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / sizing_cache.NOTE).write_text(f"{cache.path(cache.key(deck)[0])}\n")


def run_all(jobs, cache=None):
    """Run (bench, corner, sizes, folder) jobs, one ngspice process each, on
    as many workers as this process may use. The first job to fail stops
    the rest and names itself."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(simulate, *job, cache=cache) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def whole(bench):
    """The bench on the history-complete sequence of its inputs."""
    return dataclasses.replace(bench, sequence=tuple(pattern.de_bruijn(len(bench.inputs))))


def worst_histories(table):
    """For each transition of a run, the state before its occurrence with
    the largest delay of either output. A tie goes to the earlier
    occurrence, and an occurrence in which no output counts ranks below
    every one in which one does."""
    if not table.steps:
        raise SizingError("the run holds no transition")
    found = {}
    for step in table.steps:
        if step.history is None:
            raise SizingError(f"{step.label(table.inputs)} has no state before it")
        delays = [delay for delay in step.delays.values() if delay is not None]
        delay = max(delays) if delays else None
        key = (step.before, step.after)
        if key in found:
            _, best = found[key]
            if delay is None or (best is not None and delay <= best):
                continue
        found[key] = (step.history, delay)
    return {key: history for key, (history, _) in found.items()}


def walk(bench, table):
    """The bench on the worst-history walk of a whole run's Table."""
    states = pattern.history_walk(len(bench.inputs), worst_histories(table))
    return dataclasses.replace(bench, sequence=tuple(states))


def widened(sizes, name, change):
    return {**sizes, name: round(sizes[name] + change, 2)}


def pdp(table):
    """Power-delay product in J: mean power times the largest delay."""
    return table.power * table.largest()


@dataclass
class Iteration:
    number: int
    sizes: dict
    table: object           # Table of the present widths on the walk
    worst: tuple            # (step, output, delay) of the walk
    path: list
    trials: dict            # candidate device: its Table on the walk
    kept: str               # widened device, or '' when the loop stops
    whole: object = None    # Table of the present widths on the whole sequence
    walk: tuple = ()        # states of the walk


def _inputs(bench, state):
    """Levels of the nets that the bench drives, in a state of the pattern."""
    values = bench.values(state)
    return {name: int(values[name]) for name in bench.driven}


def pdp_loop(bench, corner, start, sized, folder, limit=ITERATIONS, cache=None, say=print):
    """The loop of the paper: widen, one step at a time, the device on the
    worst path whose widening lowers the power-delay product most.

    The present widths and every candidate are judged on the worst-history
    walk of the last whole run, which runs at the start and on every kept
    point. Returns the final widths and one Iteration for the start and for
    every kept point."""
    folder = Path(folder)
    complete = whole(bench)
    sizes = dict(start)
    found = []
    for number in range(limit + 1):
        base = folder / f"iteration_{number:02d}"
        entire = simulate(complete, corner, sizes, base / "whole", cache)
        walked = walk(bench, entire)
        table = simulate(walked, corner, sizes, base / "walk", cache)
        step, output, delay = timing.worst(table)
        route = paths.path(bench.devices, _inputs(bench, step.before), _inputs(bench, step.after),
                           output, step.moved)
        candidates = [name for name in route if name in sized
                      and sizes[name] + core.STEP <= benches.largest(name) + SLACK]
        say(f"size {bench.name}: iteration {number}, whole {len(complete.walk)} states "
            f"{entire.largest() * 1e12:.1f} ps {entire.power * 1e6:.3f} uW PDP "
            f"{pdp(entire) * 1e15:.4f} fJ, walk {len(walked.walk)} states worst {output} in "
            f"{step.label(bench.inputs)} {delay * 1e12:.1f} ps, {table.power * 1e6:.3f} uW, "
            f"PDP {pdp(table) * 1e15:.4f} fJ, path {' '.join(route) or 'none'}")

        # the last state of a loop that hits its limit is measured, never widened
        trials = {}
        if candidates and number < limit:
            jobs = [(walked, corner, widened(sizes, name, core.STEP),
                     folder / f"iteration_{number + 1:02d}" / name) for name in candidates]
            trials = dict(zip(candidates, run_all(jobs, cache)))
        best = min(sorted(trials), key=lambda name: pdp(trials[name]), default=None)
        kept = best if best and pdp(trials[best]) < pdp(table) else ""
        found.append(Iteration(number, dict(sizes), table, (step, output, delay), route,
                               trials, kept, entire, walked.sequence))
        if not kept:
            break
        sizes = widened(sizes, kept, core.STEP)
    return sizes, found


def _state(state):
    return "" if state is None else "".join(map(str, state))


def write_pdp_report(path, bench, corner, sized, found):
    inputs = "".join(bench.inputs)
    header = ["iteration", "run", "states", f"history_{inputs}", f"from_{inputs}",
              f"to_{inputs}", "output", "delay_ps", "path", "candidates_pdp_fj", "widened",
              "power_uw", "pdp_fj", *sized]
    length = len(pattern.de_bruijn(len(bench.inputs)))
    rows = []
    for item in found:
        widths = [f"{item.sizes[name]:.2f}" for name in sized]
        step, output, delay = timing.worst(item.whole)
        rows.append([item.number, "whole", length, _state(step.history), _state(step.before),
                     _state(step.after), output, f"{delay * 1e12:.2f}", "", "", "",
                     f"{item.whole.power * 1e6:.4f}", f"{pdp(item.whole) * 1e15:.4f}", *widths])
        step, output, delay = item.worst
        trials = " ".join(f"{name}:{pdp(table) * 1e15:.4f}" for name, table in item.trials.items())
        rows.append([item.number, "walk", len(item.walk), _state(step.history),
                     _state(step.before), _state(step.after), output, f"{delay * 1e12:.2f}",
                     " ".join(item.path), trials, item.kept or "none",
                     f"{item.table.power * 1e6:.4f}", f"{pdp(item.table) * 1e15:.4f}",
                     *widths])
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
    whole: object = None    # StageState of the same widths on the whole sequence
    walks: dict = None      # corner name: states of the pattern that tables ran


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


def _gaps_text(state):
    return ", ".join(f"{name} gap {figure.gap * 1e12:.1f} ps jitter {figure.jitter * 1e12:.1f} ps"
                     for name, figure in state.figures.items())


def stage_step(bench, corners, start, folder, limit=STAGE_ITERATIONS, cache=None, say=print):
    """Size the restoring stage towards the gap rows at every corner: keep the
    one-step change that lowers the larger of the gaps over their limits most.

    The present widths and every candidate are judged, at each corner, on
    the worst-history walk of that corner's last whole run, which runs at
    the start and on every kept point."""
    folder = Path(folder)
    limits = gap_limits()
    missing = [corner.name for corner in corners if corner.name not in limits]
    if missing:
        raise SizingError(f"no gap row for corner {', '.join(missing)}")
    complete = whole(bench)

    def states(candidates, walked, base):
        jobs = [(walked[corner.name], corner, sizes, base / f"{label}_{corner.name}")
                for label, sizes in candidates for corner in corners]
        tables = iter(run_all(jobs, cache))
        return [_stage_state(sizes, {corner.name: next(tables) for corner in corners}, limits)
                for _, sizes in candidates]

    sizes = dict(start)
    found = []
    for number in range(limit + 1):
        base = folder / f"iteration_{number:02d}"
        entire = states([("whole", sizes)], {corner.name: complete for corner in corners},
                        base)[0]
        entire.walks = {corner.name: complete.sequence for corner in corners}
        walked = {corner.name: walk(bench, entire.tables[corner.name]) for corner in corners}
        state = states([("walk", sizes)], walked, base)[0]
        state.whole = entire
        state.walks = {name: walked[name].sequence for name in walked}
        say(f"size stage: iteration {number}, whole {len(complete.walk)} states: "
            f"{_gaps_text(entire)}, objective {entire.objective:.4f}; walk "
            + "/".join(str(len(states_)) for states_ in state.walks.values())
            + f" states: {_gaps_text(state)}, objective {state.objective:.4f}")

        # the last state of a step that hits its limit is measured, never changed
        candidates = stage_candidates(sizes) if number < limit else []
        trials = (states(candidates, walked, folder / f"iteration_{number + 1:02d}")
                  if candidates else [])
        state.trials = {label: trial for (label, _), trial in zip(candidates, trials)}
        best = min(state.trials, key=lambda label: state.trials[label].objective, default=None)
        if best is not None and state.trials[best].objective < state.objective:
            state.kept = best
        found.append((number, state))
        if not state.kept:
            break
        sizes = state.trials[state.kept].sizes
    return sizes, found


def write_stage_report(path, corners, found):
    names = [corner.name for corner in corners]
    stage = [entry[0] for entry in fadb.stage_devices()]
    header = ["iteration", "run", "objective"]
    for name in names:
        header += [f"states_{name}", f"gap_{name}_ps", f"gap_{name}_from_to",
                   f"jitter_{name}_ps", f"sum_max_{name}_ps", f"co_max_{name}_ps",
                   f"power_{name}_uw", f"history_{name}_ps"]
    header += ["candidates_objective", "change", *stage]
    rows = []
    for number, state in found:
        for run, judged in (("whole", state.whole), ("walk", state)):
            row = [number, run, f"{judged.objective:.4f}"]
            for name in names:
                figure = judged.figures[name]
                step = figure.gap_step
                row += [len(judged.walks[name]),
                        f"{figure.gap * 1e12:.2f}", f"{_state(step.before)} {_state(step.after)}",
                        f"{figure.jitter * 1e12:.2f}", f"{figure.maxima['S'] * 1e12:.2f}",
                        f"{figure.maxima['CO'] * 1e12:.2f}",
                        f"{judged.tables[name].power * 1e6:.4f}",
                        f"{figure.history * 1e12:.2f}"]
            if run == "whole":
                row += ["", ""]
            else:
                row += [" ".join(f"{label}:{trial.objective:.4f}"
                                 for label, trial in (state.trials or {}).items()),
                        state.kept or "none"]
            rows.append(row + [f"{state.sizes[name]:.2f}" for name in stage])
    _write_csv(path, "restoring stage of ember_fadb_1 at " + " and ".join(names), header,
               rows)


def core_names(module=None):
    return [entry[0] for entry in core.devices(module)]
