"""Size ember_fadb_1, or write its sizing benches"""

import argparse
import resource
import sys
import time
from pathlib import Path

from ember.char import CharError, corners as corner_list
from ember.layout.primitives import SMALLEST_WIDTH
from ember.sizing import bench as benches, cache as sizing_cache, loop, timing


def write_benches(folder):
    typical = corner_list.load(names=["tt"])[0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for bench in benches.benches().values():
        path = folder / f"{bench.name}.sp"
        path.write_text(benches.deck(bench, typical, benches.widths(), portable=True))
        print(f"size: {path}")


def show(bench, table):
    for step in table.steps:
        delays = ", ".join(f"{output} {'-' if delay is None else f'{delay * 1e12:.1f} ps'}"
                           for output, delay in step.delays.items())
        print(f"  {step.label(bench.inputs)}: {delays}")
    step, output, delay = timing.worst(table)
    print(f"  worst {output} in {step.label(bench.inputs)} {delay * 1e12:.1f} ps, "
          f"power {table.power * 1e6:.3f} uW")


def measure_one(name, corner_name, out):
    bench = benches.benches()[name]
    corner = corner_list.load(names=[corner_name])[0]
    table = loop.simulate(bench, corner, benches.widths(),
                          Path(out) / "sizing" / f"{name}_{corner_name}")
    print(f"size: {name} at {corner_name}, widths of the cell sources")
    show(bench, table)


def widths_text(sizes, names):
    return "{" + ", ".join(f'"{name}": {sizes[name]:.2f}' for name in names) + "}"


def _pdp_text(table):
    return (f"largest delay {table.largest() * 1e12:.1f} ps, {table.power * 1e6:.3f} uW, "
            f"PDP {loop.pdp(table) * 1e15:.4f} fJ")


def pdp_summary(name, bench, found):
    first, last = found[0], found[-1]
    print(f"size: {name} in {len(found)} iterations, walk PDP "
          f"{loop.pdp(first.table) * 1e15:.4f} to {loop.pdp(last.table) * 1e15:.4f} fJ, "
          f"whole PDP {loop.pdp(first.whole) * 1e15:.4f} to {loop.pdp(last.whole) * 1e15:.4f} fJ")
    print(f"size: {name} at the end, whole run of {len(loop.whole(bench).walk)} states: "
          f"{_pdp_text(last.whole)}")
    print(f"size: {name} at the end, walk of {len(last.walk)} states: {_pdp_text(last.table)}")


def _figures_text(figure, table):
    return (f"gap {figure.gap * 1e12:.1f} ps, jitter {figure.jitter * 1e12:.1f} ps, S/CO "
            f"{figure.maxima['S'] * 1e12:.1f}/{figure.maxima['CO'] * 1e12:.1f} ps, "
            f"{table.power * 1e6:.3f} uW")


def stage_summary(corners, found):
    first, last = found[0][1], found[-1][1]
    print(f"size: stage in {len(found)} iterations, walk objective {first.objective:.4f} to "
          f"{last.objective:.4f}, whole objective {first.whole.objective:.4f} to "
          f"{last.whole.objective:.4f}")
    for corner in corners:
        name = corner.name
        for label, state in (("start", first), ("end", last)):
            print(f"size: stage {label} at {name}, whole run: "
                  f"{_figures_text(state.whole.figures[name], state.whole.tables[name])}")
            print(f"size: stage {label} at {name}, walk of {len(state.walks[name])} states: "
                  f"{_figures_text(state.figures[name], state.tables[name])}")


def size_all(out, reports):
    every = benches.benches()
    typical = corner_list.load(names=["tt"])[0]
    both = corner_list.load(names=["tt", "ss"])
    folder = Path(out) / "sizing"
    reports = Path(reports)
    cache = sizing_cache.Cache(folder / "cache")
    started = time.monotonic()

    # size module1 alone, from the smallest width
    stage = loop.stage_start()
    print(f"size: {loop.limits_text()}")
    print(f"size: the stage starts at {widths_text(stage, sorted(stage))}")
    print(f"size: cache in {cache.folder}, {cache.describe()}")
    start = {**{name: round(SMALLEST_WIDTH, 2) for name in loop.core_names()}, **stage}
    sized = loop.core_names("module1")
    module1, found = loop.pdp_loop(every["fadb_module1"], typical, start, sized,
                                   folder / "module1", cache=cache)
    loop.write_pdp_report(reports / "sizing_module1.csv", every["fadb_module1"], typical,
                          sized, found)
    pdp_summary("module1", every["fadb_module1"], found)

    # size the core devices in the whole cell, from the module1 result
    sized = loop.core_names()
    cell, found = loop.pdp_loop(every["fadb_cell"], typical, module1, sized, folder / "fadb",
                                cache=cache)
    loop.write_pdp_report(reports / "sizing_fadb.csv", every["fadb_cell"], typical, sized, found)
    pdp_summary("fadb", every["fadb_cell"], found)

    # size the restoring stage against the gap rows
    final, found = loop.stage_step(every["fadb_cell"], both, cell, folder / "stage",
                                   cache=cache)
    loop.write_stage_report(reports / "sizing_stage.csv", both, found)
    stage_summary(both, found)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"size: {time.monotonic() - started:.0f} s, {cache.runs} ngspice runs "
          f"({usage.ru_utime + usage.ru_stime:.0f} CPU-s), {cache.hits} from the cache")
    print(f"WIDTHS = {widths_text(final, loop.core_names())}")
    stage = [entry[0] for entry in benches.fadb.stage_devices()]
    print(f"STAGE_WIDTHS = {widths_text(final, stage)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=loop.COMMAND, description=__doc__)
    parser.add_argument("--out", default="build", help="folder of the runs (build)")
    parser.add_argument("--reports", default="reports", help="folder of the CSV reports")
    parser.add_argument("--write", metavar="FOLDER",
                        help="write the four benches at the cell sources' widths and stop")
    parser.add_argument("--measure", metavar="BENCH", choices=sorted(benches.benches()),
                        help="run one bench at the cell sources' widths and print its delays")
    parser.add_argument("--corner", default="tt", help="corner of --measure (tt)")
    args = parser.parse_args(argv)
    try:
        if args.write:
            write_benches(args.write)
        elif args.measure:
            measure_one(args.measure, args.corner, args.out)
        else:
            size_all(args.out, args.reports)
    except CharError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
