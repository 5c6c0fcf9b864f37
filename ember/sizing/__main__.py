"""Size ember_fadb_1, or write its sizing benches"""

import argparse
import sys
import time
from pathlib import Path

from ember.char import CharError, corners as corner_list
from ember.layout.primitives import SMALLEST_WIDTH
from ember.sizing import bench as benches, loop, timing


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


def size_all(out, reports):
    every = benches.benches()
    typical = corner_list.load(names=["tt"])[0]
    both = corner_list.load(names=["tt", "ss"])
    folder = Path(out) / "sizing"
    reports = Path(reports)
    started = time.monotonic()

    # size module1 alone, from the smallest width
    stage = loop.stage_start()
    print(f"size: {loop.limits_text()}")
    print(f"size: the stage starts at {widths_text(stage, sorted(stage))}")
    start = {**{name: round(SMALLEST_WIDTH, 2) for name in loop.core_names()}, **stage}
    sized = loop.core_names("module1")
    module1, found = loop.pdp_loop(every["fadb_module1"], typical, start, sized,
                                   folder / "module1")
    loop.write_pdp_report(reports / "sizing_module1.csv", every["fadb_module1"], typical,
                          sized, found)
    first, last = found[0], found[-1]
    print(f"size: module1 in {len(found)} iterations, PDP {loop.pdp(first.table) * 1e15:.4f} "
          f"to {loop.pdp(last.table) * 1e15:.4f} fJ, largest delay "
          f"{first.table.largest() * 1e12:.1f} to {last.table.largest() * 1e12:.1f} ps")

    # size the core devices in the whole cell, from the module1 result
    sized = loop.core_names()
    cell, found = loop.pdp_loop(every["fadb_cell"], typical, module1, sized, folder / "fadb")
    loop.write_pdp_report(reports / "sizing_fadb.csv", every["fadb_cell"], typical, sized, found)
    first, last = found[0], found[-1]
    print(f"size: fadb in {len(found)} iterations, PDP {loop.pdp(first.table) * 1e15:.4f} "
          f"to {loop.pdp(last.table) * 1e15:.4f} fJ, largest delay "
          f"{first.table.largest() * 1e12:.1f} to {last.table.largest() * 1e12:.1f} ps")

    # size the restoring stage against the gap rows
    final, found = loop.stage_step(every["fadb_cell"], both, cell, folder / "stage")
    loop.write_stage_report(reports / "sizing_stage.csv", both, found)
    first, last = found[0][1], found[-1][1]
    print(f"size: stage in {len(found)} iterations, objective {first.objective:.4f} to "
          f"{last.objective:.4f}")
    for corner in both:
        before, after = first.figures[corner.name], last.figures[corner.name]
        print(f"size: stage at {corner.name}, gap "
              f"{before.gap * 1e12:.1f} to {after.gap * 1e12:.1f} ps, jitter "
              f"{before.jitter * 1e12:.1f} to {after.jitter * 1e12:.1f} ps, power "
              f"{first.tables[corner.name].power * 1e6:.3f} to "
              f"{last.tables[corner.name].power * 1e6:.3f} uW")

    print(f"size: {time.monotonic() - started:.0f} s")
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
