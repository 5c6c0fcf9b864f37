"""The sizing loops and their end check"""

import csv
import dataclasses
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ember.char.corners import LIMITS
from ember.sizing import SizingError, paths, pattern, timing
from ember.sizing.runs import COMMAND, Job, Refused

ITERATIONS = 60
STAGE_ITERATIONS = 30
# the end check's re-run of the final point agrees with the trajectory within this share
AGREEMENT = 0.01

# a width may reach its cap within this much, in um
SLACK = 1e-9


def limits_text(plan):
    """The smallest and largest widths of a run, for its report."""
    by_kind = {}
    for name, width in plan.largest.items():
        by_kind.setdefault(plan.kind(name), set()).add(f"{width:.2f}")
    widest = ", ".join(f"{kind} {'/'.join(sorted(widths))}"
                       for kind, widths in sorted(by_kind.items()))
    return (f"smallest width {plan.smallest:.2f} um, step {plan.step:.2f} um, largest "
            f"{widest} um by device")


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


def simulated(result):
    return not isinstance(result, Refused)


def least(trials, figure=pdp):
    """The simulated trial of least figure; a tie goes to the name that sorts
    first. Refused trials take no part."""
    names = sorted(name for name, result in trials.items() if simulated(result))
    return min(names, key=lambda name: figure(trials[name]), default=None)


def present(result, folder):
    """A run of the present point, which must be simulated."""
    if not simulated(result):
        raise SizingError(f"{folder}: the present point is {result.text()}")
    return result


def trial_text(name, result, figure=pdp, scale=1e15):
    if simulated(result):
        return f"{name}:{figure(result) * scale:.4f}"
    return f"{name}:{result.outcome}"


@dataclass
class Iteration:
    number: int
    sizes: dict
    order: tuple
    netlist: str            # which netlist the present point was simulated on
    table: object           # Table of the present widths on the walk
    worst: tuple            # (step, output, delay) of the walk
    path: list
    trials: dict            # candidate device: its Table on the walk, or Refused
    kept: str               # widened device, or '' when the loop stops
    whole: object = None    # Table of the present widths on the whole sequence
    walk: tuple = ()        # states of the walk
    reorder: str = ""       # what the placement search after a kept step gave


def _inputs(bench, state):
    """Levels of the nets that the bench drives or holds, in a state of the pattern."""
    values = bench.values(state)
    return {name: int(values[name]) for name in [*bench.driven, *bench.held]}


def pdp_loop(plan, part, runner, corner, start, order, folder, limit=ITERATIONS,
             reorder=True, say=print):
    """The loop of the paper: widen, one step at a time, the device on the
    worst path whose widening lowers the power-delay product most.

    The present widths and every candidate are judged on the worst-history
    walk of the last whole run, which runs at the start and on every kept
    point. Candidates take the present order. After a kept step the
    placement search runs from the present order at the new widths, and an
    order that it finds is kept only if it lowers the product further.
    Returns the final widths, the final order and one Iteration for the
    start and for every kept point."""
    folder = Path(folder)
    bench = runner.bench(part.bench)
    complete = whole(bench)
    sizes, order = dict(start), tuple(tuple(entry) for entry in order)
    found = []
    for number in range(limit + 1):
        base = folder / f"iteration_{number:02d}"
        entire = present(runner.simulate(Job(complete, corner, sizes, order, base / "whole")),
                         base)
        walked = walk(bench, entire)
        table = present(runner.simulate(Job(walked, corner, sizes, order, base / "walk")), base)
        step, output, delay = timing.worst(table)
        route = paths.path(runner.devices(bench, sizes, order), _inputs(bench, step.before),
                           _inputs(bench, step.after), output, step.moved)
        candidates = [name for name in route if name in part.sized
                      and sizes[name] + plan.step <= plan.largest[name] + SLACK]
        netlist = runner.label(sizes, order)
        say(f"size {part.name}: iteration {number} on the {netlist} netlist, whole "
            f"{len(complete.walk)} states {entire.largest() * 1e12:.1f} ps "
            f"{entire.power * 1e6:.3f} uW PDP {pdp(entire) * 1e15:.4f} fJ, walk "
            f"{len(walked.walk)} states worst {output} in {step.label(bench.inputs)} "
            f"{delay * 1e12:.1f} ps, {table.power * 1e6:.3f} uW, PDP {pdp(table) * 1e15:.4f} fJ, "
            f"path {' '.join(route) or 'none'}")

        # the last state of a loop that hits its limit is measured, never widened
        trials = {}
        after = folder / f"iteration_{number + 1:02d}"
        if candidates and number < limit:
            jobs = [Job(walked, corner, widened(sizes, name, plan.step), order, after / name)
                    for name in candidates]
            trials = dict(zip(candidates, runner.run_all(jobs)))
        best = least(trials)
        kept = best if best and pdp(trials[best]) < pdp(table) else ""
        item = Iteration(number, dict(sizes), order, netlist, table, (step, output, delay),
                         route, trials, kept, entire, walked.sequence)
        found.append(item)
        if not kept:
            break
        sizes = widened(sizes, kept, plan.step)
        if reorder:
            order, item.reorder = _reorder(runner, walked, corner, sizes, order, trials[kept],
                                           after / "order", say)
    return sizes, order, found


def _reorder(runner, walked, corner, sizes, order, kept, folder, say):
    """The order to go on with after a kept step, and what the search gave."""
    searched = runner.search(sizes, order)
    if searched == order:
        return order, "same order"
    result = runner.simulate(Job(walked, corner, sizes, searched, folder))
    if not simulated(result):
        said = f"new order {result.outcome}"
    elif pdp(result) < pdp(kept):
        say(f"size: the placement search's order lowers the product to "
            f"{pdp(result) * 1e15:.4f} fJ; kept")
        return searched, f"new order kept at {pdp(result) * 1e15:.4f} fJ"
    else:
        said = f"new order not kept at {pdp(result) * 1e15:.4f} fJ"
    return order, said


def _state(state):
    return "" if state is None else "".join(map(str, state))


def device_names(plan):
    return [entry[0] for entry in plan.devices]


def write_pdp_report(path, plan, bench, corner, found, end=None):
    """The trajectory: a whole run and a walk for each kept point, then the
    end check's run of the final point on its walk."""
    inputs = "".join(bench.inputs)
    names = device_names(plan)
    header = ["iteration", "run", "netlist", "states", f"history_{inputs}", f"from_{inputs}",
              f"to_{inputs}", "output", "delay_ps", "path", "candidates_pdp_fj", "widened",
              "order", "power_uw", "pdp_fj", *names]
    length = len(pattern.de_bruijn(len(bench.inputs)))
    rows = []

    def widths(sizes):
        return [f"{sizes[name]:.2f}" for name in names]

    for item in found:
        step, output, delay = timing.worst(item.whole)
        rows.append([item.number, "whole", item.netlist, length, _state(step.history),
                     _state(step.before), _state(step.after), output, f"{delay * 1e12:.2f}",
                     "", "", "", "", f"{item.whole.power * 1e6:.4f}",
                     f"{pdp(item.whole) * 1e15:.4f}", *widths(item.sizes)])
        step, output, delay = item.worst
        trials = " ".join(trial_text(name, result) for name, result in item.trials.items())
        rows.append([item.number, "walk", item.netlist, len(item.walk), _state(step.history),
                     _state(step.before), _state(step.after), output, f"{delay * 1e12:.2f}",
                     " ".join(item.path), trials, item.kept or "none", item.reorder,
                     f"{item.table.power * 1e6:.4f}", f"{pdp(item.table) * 1e15:.4f}",
                     *widths(item.sizes)])
    if end is not None:
        step, output, delay = timing.worst(end.table)
        rows.append(["end", "walk", end.netlist, len(end.walk), _state(step.history),
                     _state(step.before), _state(step.after), output, f"{delay * 1e12:.2f}",
                     "", "", "", "", f"{end.table.power * 1e6:.4f}",
                     f"{pdp(end.table) * 1e15:.4f}", *widths(end.sizes)])
    what = f"{bench.name} at {corner.name}"
    _write_csv(path, plan, what, header, rows)


def _write_csv(path, plan, what, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by `{COMMAND}` (make size), {what}; do not edit.\n")
        handle.write(f"# {limits_text(plan)}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def gap_limits(rows, limits=LIMITS):
    """The gap rows of the specification, in s, by corner name."""
    try:
        config = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the gap rows of {limits}: {error}") from error
    found_rows = {row.get("name"): row for row in config.get("spec", [])}
    found = {}
    for name in rows:
        if name not in found_rows:
            raise SizingError(f"{limits} holds no row {name}")
        row = found_rows[name]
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
    trials: dict = None     # change label: StageState or Refused, of the changes tried next
    kept: str = ""          # the change kept, or '' when the step stops
    whole: object = None    # StageState of the same widths on the whole sequence
    walks: dict = None      # corner name: states of the pattern that tables ran
    netlist: str = ""


# how the stage joins its figures, each over its limit, into one objective
COMBINE = {"largest": max, "sum": sum}


def stage_limits(stage, limits=LIMITS):
    """(gap, jitter) limits in s by corner name; jitter is None for a stage
    that judges the gap alone."""
    gaps = gap_limits(stage.rows, limits)
    jitters = gap_limits(stage.jitter_rows, limits) if stage.jitter_rows else {}
    if stage.jitter_rows and set(jitters) != set(gaps):
        raise SizingError(f"the jitter rows {', '.join(stage.jitter_rows)} are not at the "
                          f"corners of the gap rows")
    return {name: (gap, jitters.get(name)) for name, gap in gaps.items()}


def _stage_state(stage, sizes, tables, limits):
    refused = [result for result in tables.values() if not simulated(result)]
    if refused:
        return refused[0]
    figures = {name: timing.figures(table, stage.first, stage.second)
               for name, table in tables.items()}
    ratios = []
    for name in tables:
        gap, jitter = limits[name]
        ratios.append(figures[name].gap / gap)
        if jitter is not None:
            ratios.append(figures[name].jitter / jitter)
    if stage.combine not in COMBINE:
        raise SizingError(f"{stage.name}: no way to combine figures named {stage.combine!r}")
    return StageState(dict(sizes), tables, figures, COMBINE[stage.combine](ratios))


def stage_candidates(plan, stage, sizes):
    """(label, widths) of every stage device one step wider or narrower."""
    return one_step(plan, stage.sized, sizes)


def _gaps_text(state):
    return ", ".join(f"{name} gap {figure.gap * 1e12:.1f} ps jitter {figure.jitter * 1e12:.1f} ps"
                     for name, figure in state.figures.items())


def _objective(state):
    return state.objective


def stage_states(runner, stage, candidates, walked, corners, order, base, limits):
    """StageState, or Refused, of each (label, widths) on each corner's bench."""
    jobs = [Job(walked[corner.name], corner, sizes, order, base / f"{label}_{corner.name}")
            for label, sizes in candidates for corner in corners]
    tables = iter(runner.run_all(jobs))
    return [_stage_state(stage, sizes, {corner.name: next(tables) for corner in corners},
                         limits) for _, sizes in candidates]


def stage_point(runner, stage, bench, corners, sizes, order, base, limits):
    """The whole runs of one point at every corner, on which the point and
    its candidates are judged; the walks of the loops miss the whole run's
    gap (see stage_step)."""
    complete = whole(bench)
    state = stage_states(runner, stage, [("whole", sizes)],
                         {corner.name: complete for corner in corners}, corners, order,
                         base, limits)[0]
    state = present(state, base)
    state.walks = {corner.name: complete.sequence for corner in corners}
    state.whole = state
    state.netlist = runner.label(sizes, order)
    return state, {corner.name: complete for corner in corners}


def stage_step(plan, stage, runner, corners, start, order, folder, limit=STAGE_ITERATIONS,
               say=print):
    """Size the output stage towards the gap rows at every corner, and the
    jitter rows where the stage names them: keep the one-step change that
    lowers the objective most, the largest or the sum of the figures over
    their limits (stage.combine).

    The present widths and every candidate are judged, at each corner, on
    the whole history-complete sequence. On the extracted cell a walk that
    enters each transition once from one state before it missed the whole
    run's gap by 60 ps at tt, whether it took the history of the largest
    delay or of the largest gap, because the floating nets remember more
    than one state."""
    folder = Path(folder)
    limits = stage_limits(stage)
    missing = [corner.name for corner in corners if corner.name not in limits]
    if missing:
        raise SizingError(f"no gap row for corner {', '.join(missing)}")
    bench = runner.bench(stage.bench)
    sizes, order = dict(start), tuple(tuple(entry) for entry in order)
    found = []
    for number in range(limit + 1):
        state, walked = stage_point(runner, stage, bench, corners, sizes, order,
                                    folder / f"iteration_{number:02d}", limits)
        say(f"size {stage.name}: iteration {number} on the {state.netlist} netlist, whole "
            f"{len(whole(bench).walk)} states: {_gaps_text(state)}, objective "
            f"{state.objective:.4f}")

        # the last state of a step that hits its limit is measured, never changed
        candidates = stage_candidates(plan, stage, sizes) if number < limit else []
        trials = (stage_states(runner, stage, candidates, walked, corners, order,
                               folder / f"iteration_{number + 1:02d}", limits)
                  if candidates else [])
        state.trials = {label: trial for (label, _), trial in zip(candidates, trials)}
        best = least(state.trials, _objective)
        if best is not None and state.trials[best].objective < state.objective:
            state.kept = best
        found.append((number, state))
        if not state.kept:
            break
        sizes = state.trials[state.kept].sizes
    return sizes, order, found


def write_stage_report(path, plan, stage, corners, found, end=None):
    names = [corner.name for corner in corners]
    header = ["iteration", "run", "netlist", "objective"]
    for name in names:
        header += [f"states_{name}", f"gap_{name}_ps", f"gap_{name}_from_to",
                   f"jitter_{name}_ps", f"sum_max_{name}_ps", f"co_max_{name}_ps",
                   f"power_{name}_uw", f"history_{name}_ps"]
    header += ["candidates_objective", "change", *device_names(plan)]
    rows = []

    def row_of(number, run, judged, state):
        row = [number, run, state.netlist, f"{judged.objective:.4f}"]
        for name in names:
            figure = judged.figures[name]
            bound = figure.bound
            row += [len(judged.walks[name]),
                    f"{figure.gap * 1e12:.2f}", f"{_state(bound.before)} {_state(bound.after)}",
                    f"{figure.jitter * 1e12:.2f}",
                    f"{figure.maxima[stage.first] * 1e12:.2f}",
                    f"{figure.maxima[stage.second] * 1e12:.2f}",
                    f"{judged.tables[name].power * 1e6:.4f}",
                    f"{figure.history * 1e12:.2f}"]
        if number != "end":
            row += [" ".join(trial_text(label, trial, _objective, 1)
                             for label, trial in (state.trials or {}).items()),
                    state.kept or "none"]
        else:
            row += ["", ""]
        return row + [f"{state.sizes[name]:.2f}" for name in device_names(plan)]

    for number, state in found:
        rows.append(row_of(number, "whole", state, state))
    if end is not None:
        rows.append(row_of("end", "whole", end.state, end.state))
    _write_csv(path, plan, f"output stage of {plan.cell.NAME} at " + " and ".join(names),
               header, rows)


# the end check

@dataclass
class End:
    part: str
    sizes: dict
    netlist: str
    figure: float                # the final point's figure, run again
    trajectory: float            # its figure in the trajectory
    neighbours: dict             # label: figure, or Refused
    kind: str = "extracted"      # the netlist that every neighbour ran on
    table: object = None         # Table of the final point on its walk (a loop)
    walk: tuple = ()
    state: object = None         # StageState of the final point (the stage step)
    problems: list = None


def one_step(plan, sized, sizes):
    """(label, widths) of each device of sized one step wider or narrower,
    within its bounds."""
    found = []
    for name in sized:
        for change, sign in ((plan.step, "+"), (-plan.step, "-")):
            width = round(sizes[name] + change, 2)
            if plan.smallest - SLACK <= width <= plan.largest[name] + SLACK:
                found.append((f"{name}{sign}", widened(sizes, name, change)))
    return found


def verdict(figure, trajectory, neighbours, agreement=AGREEMENT):
    """What the end check finds wrong: a final figure that differs from the
    trajectory's by more than agreement, and each neighbour whose figure is
    lower than the final point's. A refused neighbour lowers nothing."""
    problems = []
    if not trajectory > 0 or not figure > 0:
        problems.append(f"the final figure {figure:.6g} or the trajectory's {trajectory:.6g} "
                        f"is not positive")
    elif abs(figure - trajectory) > agreement * trajectory:
        problems.append(f"the final point gives {figure:.6g} run again, against {trajectory:.6g} "
                        f"in the trajectory, {abs(figure / trajectory - 1) * 100:.2f} % apart")
    for label in sorted(neighbours):
        value = neighbours[label]
        if simulated(value) and value < figure:
            problems.append(f"the neighbour {label} lowers the figure to {value:.6g} from "
                            f"{figure:.6g}")
    return problems


def end_loop(plan, part, runner, corner, sizes, order, last, folder):
    """The final point of a loop run again, with its one-step neighbours on
    the walk of its new whole run."""
    folder = Path(folder)
    bench = runner.bench(part.bench)
    entire = present(runner.simulate(Job(whole(bench), corner, sizes, order, folder / "whole")),
                     folder)
    walked = walk(bench, entire)
    table = present(runner.simulate(Job(walked, corner, sizes, order, folder / "walk")), folder)
    moves = one_step(plan, part.sized, sizes)
    results = runner.run_all([Job(walked, corner, widths, order, folder / label)
                              for label, widths in moves])
    neighbours = {label: pdp(result) if simulated(result) else result
                  for (label, _), result in zip(moves, results)}
    found = End(part.name, dict(sizes), runner.label(sizes, order), pdp(table),
                pdp(last.table), neighbours, runner.netlist, table, walked.sequence)
    found.problems = verdict(found.figure, found.trajectory, neighbours)
    if walked.sequence != tuple(last.walk):
        found.problems.append("the final point's walk, run again, is not the trajectory's")
    return found


def end_stage(plan, stage, runner, corners, sizes, order, last, folder):
    """The final point of the stage step run again, with its one-step
    neighbours, on whole runs."""
    folder = Path(folder)
    limits = stage_limits(stage)
    bench = runner.bench(stage.bench)
    state, walked = stage_point(runner, stage, bench, corners, sizes, order, folder, limits)
    moves = one_step(plan, stage.sized, sizes)
    results = stage_states(runner, stage, moves, walked, corners, order, folder, limits)
    neighbours = {label: result.objective if simulated(result) else result
                  for (label, _), result in zip(moves, results)}
    found = End(stage.name, dict(sizes), state.netlist, state.objective, last.objective,
                neighbours, runner.netlist, state=state)
    found.problems = verdict(found.figure, found.trajectory, neighbours)
    return found


def write_end_report(path, plan, ends):
    header = ["part", "point", "netlist", "figure", "final", "outcome"]
    rows = []
    for end in ends:
        rows.append([end.part, "final", end.netlist, f"{end.figure:.6g}", f"{end.figure:.6g}",
                     f"trajectory {end.trajectory:.6g}"])
        for label, value in end.neighbours.items():
            if simulated(value):
                outcome = "lower" if value < end.figure else "not lower"
                rows.append([end.part, label, end.kind, f"{value:.6g}", f"{end.figure:.6g}",
                             outcome])
            else:
                rows.append([end.part, label, value.outcome, "", f"{end.figure:.6g}",
                             value.text()])
    _write_csv(path, plan, "end check of the final point of each loop and its one-step "
               "neighbours (figure: PDP in J for a loop, the stage's objective for the stage)",
               header, rows)
