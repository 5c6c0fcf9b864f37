"""Size an adder on its extracted layouts, or on its schematic"""

import argparse
import resource
import sys
import time
from pathlib import Path

from ember.cells import by_name
from ember.char import CharError, corners as corner_list
from ember.layout import placement
from ember.sizing import SizingError, bench as benches, cache as sizing_cache, loop, plan, plans, \
    runs, timing

CELL = "ember_fadb_1"


def cell_plan(name):
    try:
        cell = by_name(name)
    except KeyError as error:
        raise SizingError(str(error.args[0])) from error
    return plans.find(cell)


def write_benches(found, folder):
    typical = corner_list.load(names=["tt"])[0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for bench in found.benches.values():
        path = folder / f"{bench.name}.sp"
        path.write_text(benches.deck(bench, typical, found.schematic_widths, portable=True))
        print(f"size: {path}")


def show(bench, table):
    for step in table.steps:
        delays = ", ".join(f"{output} {'-' if delay is None else f'{delay * 1e12:.1f} ps'}"
                           for output, delay in step.delays.items())
        print(f"  {step.label(bench.inputs)}: {delays}")
    step, output, delay = timing.worst(table)
    print(f"  worst {output} in {step.label(bench.inputs)} {delay * 1e12:.1f} ps, "
          f"power {table.power * 1e6:.3f} uW")


def measure_one(found, name, corner_name, out):
    if name not in found.benches:
        raise SizingError(f"no bench {name}; {found.cell.NAME} has "
                          f"{', '.join(sorted(found.benches))}")
    bench = found.benches[name]
    corner = corner_list.load(names=[corner_name])[0]
    runner = runs.Schematic(found)
    table = runner.simulate(runs.Job(bench, corner, found.schematic_widths, (),
                                     Path(out) / "sizing" / f"{name}_{corner_name}"))
    print(f"size: {name} at {corner_name}, widths of the cell sources")
    show(bench, table)


def widths_text(sizes, names):
    return "{" + ", ".join(f'"{name}": {sizes[name]:.2f}' for name in names) + "}"


def _pdp_text(table):
    return (f"largest delay {table.largest() * 1e12:.1f} ps, {table.power * 1e6:.3f} uW, "
            f"PDP {loop.pdp(table) * 1e15:.4f} fJ")


def pdp_summary(name, found):
    first, last = found[0], found[-1]
    print(f"size: {name} in {len(found)} iterations, walk PDP "
          f"{loop.pdp(first.table) * 1e15:.4f} to {loop.pdp(last.table) * 1e15:.4f} fJ, "
          f"whole PDP {loop.pdp(first.whole) * 1e15:.4f} to {loop.pdp(last.whole) * 1e15:.4f} fJ")
    print(f"size: {name} at the end, whole run: {_pdp_text(last.whole)}")
    print(f"size: {name} at the end, walk of {len(last.walk)} states: {_pdp_text(last.table)}")


def _figures_text(figure, table, stage):
    return (f"gap {figure.gap * 1e12:.1f} ps, jitter {figure.jitter * 1e12:.1f} ps, "
            f"{stage.first}/{stage.second} {figure.maxima[stage.first] * 1e12:.1f}/"
            f"{figure.maxima[stage.second] * 1e12:.1f} ps, {table.power * 1e6:.3f} uW")


def stage_summary(stage, corners, found):
    first, last = found[0][1], found[-1][1]
    print(f"size: {stage.name} in {len(found)} iterations, objective {first.objective:.4f} "
          f"to {last.objective:.4f} on whole runs")
    for corner in corners:
        name = corner.name
        for label, state in (("start", first), ("end", last)):
            print(f"size: {stage.name} {label} at {name}, whole run: "
                  f"{_figures_text(state.figures[name], state.tables[name], stage)}")


def end_text(end):
    said = "; ".join(end.problems) if end.problems else "none lowers it"
    return (f"size: end check of {end.part}: the final point gives {end.figure:.6g} run "
            f"again against {end.trajectory:.6g} in the trajectory, "
            f"{len(end.neighbours)} neighbours: {said}")


def size_all(found, out, reports, schematic=False, reorder=True):
    """The loops of the plan, the stage step and the end check of each; the
    trajectories go into reports, and the final widths, after an end check
    that finds nothing, into the plan's widths file."""
    typical = corner_list.load(names=["tt"])[0]
    both = corner_list.load(names=["tt", "ss"])
    kind = "schematic" if schematic else "extracted"
    folder = Path(out) / "sizing" / kind
    reports = Path(reports)
    prefix = "sizing_schematic_" if schematic else "sizing_"
    cache = sizing_cache.Cache(Path(out) / "sizing" / "cache")
    started = time.monotonic()
    if schematic:
        runner, fresh = runs.Schematic(found, cache), runs.Schematic(found)
    else:
        runner = runs.Extracted(found, folder, cache)
        fresh = runs.Extracted(found, folder / "end", cache, fresh=True)
    order = tuple(tuple(entry) for entry in getattr(found.cell, "ORDER", ()))

    print(f"size: {found.cell.NAME} on the {kind} netlists; {loop.limits_text(found)}")
    print(f"size: cache in {cache.folder}, {cache.describe()}")
    if not schematic:
        print(f"size: {sizing_cache.magic_version()} (Magic), {sizing_cache.signoff_version()}")
    results, ends = {}, []
    sizes = dict(found.start)
    for part in found.loops:
        start = dict(found.start) if part.start == "smallest" else results[part.start]
        bench = runner.bench(part.bench)
        sizes, order, items = loop.pdp_loop(found, part, runner, typical, start, order,
                                            folder / part.name, reorder=reorder and
                                            not schematic)
        results[part.name] = sizes
        pdp_summary(part.name, items)
        end = loop.end_loop(found, part, fresh, typical, sizes, order, items[-1],
                            folder / "end" / part.name)
        print(end_text(end))
        ends.append(end)
        loop.write_pdp_report(reports / f"{prefix}{part.name}.csv", found, bench, typical,
                              items, end)

    stage = found.stage
    if stage is not None:
        sizes, order, states = loop.stage_step(found, stage, runner, both, sizes, order,
                                               folder / stage.name)
        stage_summary(stage, both, states)
        end = loop.end_stage(found, stage, fresh, both, sizes, order, states[-1][1],
                             folder / "end" / stage.name)
        print(end_text(end))
        ends.append(end)
        loop.write_stage_report(reports / f"{prefix}{stage.name}.csv", found, stage, both,
                                states, end)
    loop.write_end_report(reports / f"{prefix}end{found.suffix}.csv", found, ends)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"size: {time.monotonic() - started:.0f} s, {cache.runs} ngspice runs stored "
          f"({usage.ru_utime + usage.ru_stime:.0f} CPU-s of tools), {cache.hits} from the cache")
    names = [entry[0] for entry in found.devices]
    print(f"WIDTHS = {widths_text(sizes, names)}")
    problems = [f"{end.part}: {problem}" for end in ends for problem in end.problems]
    if problems:
        raise SizingError("the end check fails, so no widths are written: "
                          + "; ".join(problems))
    if schematic:
        return sizes
    parts = [part.name for part in found.loops] + ([stage.name] if stage else [])
    notes = [f"the loop on extracted netlists of {found.cell.NAME}: {', '.join(parts)} "
             f"(reports/{prefix}*.csv), {runner.label(sizes, order)}"]
    found.widths_file.write_text(plan.widths_text(found, sizes, f"{runs.COMMAND}", notes))
    print(f"size: wrote {found.widths_file}")
    kept = tuple(tuple(entry) for entry in getattr(found.cell, "ORDER", ()))
    if order != kept:
        write_order(found, sizes, order)
    return sizes


def write_order(found, sizes, order):
    """The order that the loop kept, into the cell's generated order file."""
    from ember.cells import changed

    cell = found.cell
    with changed.netlist(cell, widths=sizes, order=order):
        result = placement.evaluate(cell.placement_spec(), list(order))
    path = placement.order_path(cell)
    path.write_text(placement.order_text(
        cell.NAME, f"# Written by `{runs.COMMAND}` (make size); do not edit.",
        f"Device-group order of {cell.NAME}, kept by the sizing loop",
        ["the placement search from the order before, after a kept step of the loop"],
        result))
    print(f"size: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=runs.COMMAND, description=__doc__)
    parser.add_argument("--cell", default=CELL, help=f"cell to size ({CELL})")
    parser.add_argument("--out", default="build", help="folder of the runs (build)")
    parser.add_argument("--reports", default="reports", help="folder of the CSV reports")
    parser.add_argument("--schematic", action="store_true",
                        help="size on the schematic with fixed wires, as the paper did")
    parser.add_argument("--no-reorder", action="store_true",
                        help="keep the order: no placement search after a kept step")
    parser.add_argument("--write", metavar="FOLDER",
                        help="write the schematic benches at the cell sources' widths and stop")
    parser.add_argument("--measure", metavar="BENCH",
                        help="run one schematic bench at the cell sources' widths")
    parser.add_argument("--corner", default="tt", help="corner of --measure (tt)")
    args = parser.parse_args(argv)
    try:
        found = cell_plan(args.cell)
        if args.write:
            write_benches(found, args.write)
        elif args.measure:
            measure_one(found, args.measure, args.corner, args.out)
        else:
            size_all(found, args.out, args.reports, args.schematic, not args.no_reorder)
    except CharError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
