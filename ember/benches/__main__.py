"""Run the adder benches on the extracted netlists, or write their decks"""

import argparse
import json
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ember.benches import BenchError, decks, figures, runs
from ember.char import CharError, corners as corner_list, spice
from ember.char.run import workers
from ember.sizing.bench import DONE, WAVE

RESULTS = "figures.json"


def run_one(deck, corner, out):
    folder = Path(out) / "benches" / deck.name / corner.name
    where = f"{deck.name} at {corner.name}"
    try:
        log, usage = spice.run_measured(folder, runs.own_deck(deck, corner))
        spice.check_log(log, [DONE])
        wave = figures.wave_of(folder / WAVE, deck)
        found, table = figures.MEASURES[deck.name](wave, deck, corner.vdd)
    except CharError as error:
        raise BenchError(f"{where}: {error}") from error
    if deck.name == "cross_fadb":
        return found
    result = {"figures": found, "peak_mb": usage.peak_mb, "cpu_s": usage.cpu_s}
    if table is not None:
        result["steps"] = [{"number": step.number,
                            "history": None if step.history is None else list(step.history),
                            "before": list(step.before), "after": list(step.after),
                            "reference_s": step.reference, "delays_s": step.delays}
                           for step in table.steps]
    if deck.name in figures.HISTORY_BENCHES:
        result["history"] = figures.history_rows(table)
        result["gaps"] = figures.gap_rows(table)
        result["worst"] = figures.worst_cases(table)
        figures.write_history(folder / figures.HISTORY, result["history"])
        figures.write_gaps(folder / figures.GAPS, result["gaps"])
    return result


def run_all(out, names=None, corner_names=None):
    every = decks.decks()
    chosen = [every[name] for name in (names or every)]
    corners = corner_list.load(names=corner_names)
    run = {"commit": runs.commit(), "command": "make benches"}
    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs = [(deck, corner) for deck in chosen for corner in corners]

    # start the whole sequences first, so that the short runs fill the
    # workers while the last of them finish
    queue = sorted(range(len(jobs)), key=lambda index: jobs[index][0].order is None)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {index: pool.submit(run_one, *jobs[index], out) for index in queue}
        outcomes = [futures[index].result() for index in range(len(jobs))]
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)

    # a partial run keeps the other benches' results
    path = Path(out) / "benches" / RESULTS
    results = {}
    if names and path.is_file():
        try:
            results = json.loads(path.read_text())
        except ValueError as error:
            raise BenchError(f"cannot read the earlier results {path}: {error}") from error
    for deck in chosen:
        results[deck.name] = {}
    for (deck, corner), outcome in zip(jobs, outcomes):
        outcome["run"] = run
        results.setdefault(deck.name, {})[corner.name] = outcome
        for figure, value in outcome.get("figures", {}).items():
            print(f"benches: {deck.name} at {corner.name}: {figure} = {value:.2f}")
    path.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    print(f"benches: {len(jobs)} ngspice processes, {workers()} workers, "
          f"{time.monotonic() - started:.1f} s wall, {cpu:.1f} CPU-s; wrote {path}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ember.benches", description=__doc__)
    parser.add_argument("--out", default="build", help="folder of the runs (build)")
    parser.add_argument("--write", metavar="FOLDER", help="write the decks and stop")
    parser.add_argument("--only", nargs="+", choices=sorted(decks.decks()),
                        help="run these benches only")
    parser.add_argument("--corner", nargs="+", help="run at these corners only")
    args = parser.parse_args(argv)
    try:
        if args.write:
            runs.write(args.write)
        else:
            run_all(args.out, args.only, args.corner)
    except CharError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
