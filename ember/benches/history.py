"""Adder benches over every two-state history"""

import argparse
import hashlib
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ember.benches import BenchError, decks, figures, runs
from ember.char import CharError, corners as corner_list, spice
from ember.char.run import workers
from ember.sizing.bench import DONE, WAVE

COMMAND = "make history"
SOURCE = "ember/benches/history.py"
RESULTS = Path("build/benches/figures.json")
FIGURES = ["gap_ps", "gap_seen_ps", "jitter_ps", "sum_max_ps", "co_max_ps", "history_ps",
           "power_uw"]
# rows of the largest history spreads and gap bounds that a report keeps
SPREADS = 20
GAPS = 10
# share of the available memory that the runs may take together
MEMORY_SHARE = 0.75


@dataclass
class Report:
    title: str
    netlists: dict       # path: sha256 of the extracted netlist
    deck: str            # sha256 of the deck text
    run: str             # what ran, where and how long
    figures: dict        # figure: value
    spreads: list        # rows of figures.HISTORY_COLUMNS
    gaps: list           # rows of figures.GAP_COLUMNS


def report_path(folder, bench, corner):
    return Path(folder) / f"history_{bench}_{corner}.csv"


def digest(data):
    return hashlib.sha256(data).hexdigest()


def netlist_digests(deck):
    """sha256 of each extracted netlist that the deck includes."""
    return {str(path): digest(path.read_bytes()) for path in runs.netlists(deck)}


def deck_digest(deck):
    return digest(decks.text(deck, COMMAND).encode())


def available_mb():
    """MemAvailable of /proc/meminfo in MB."""
    try:
        for line in Path("/proc/meminfo").read_text().splitlines():
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) / 1024
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"cannot read the available memory ({error})") from error
    raise BenchError("/proc/meminfo has no MemAvailable line")


def expected_peak(results, bench, corner, states):
    """MB that one run of states is expected to hold at its peak: the
    measured peak of the same bench's run in `make benches`, scaled by the
    ratio of states. The whole peak is scaled, the fixed part too, so the
    estimate errs high."""
    try:
        run = results[bench][corner]
        peak, ran = float(run["peak_mb"]), len(decks.decks()[bench].bench.walk)
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the results of make benches hold no peak memory of {bench} at "
                         f"{corner} ({error}); run make benches first") from error
    if peak <= 0:
        raise BenchError(f"{bench} at {corner}: a peak of {peak} MB is no measurement")
    return peak * states / ran


def side_by_side(peaks, available, cores):
    """Runs that can go at once: as many as MEMORY_SHARE of the available
    memory holds at the largest expected peak, at most one a core."""
    largest = max(peaks)
    count = int(available * MEMORY_SHARE // largest)
    if count < 1:
        raise BenchError(f"one run is expected to hold {largest:.0f} MB, more than "
                         f"{MEMORY_SHARE:.0%} of the {available:.0f} MB available")
    return min(count, cores, len(peaks))


def commit():
    """The checked-out commit, marked when the tree differs from it."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"cannot name the commit ({error})") from error
    return found.stdout.strip()


def run_one(bench, corner, out):
    """One whole run of a bench's order-4 deck, never split."""
    deck = decks.two_state(bench)
    folder = Path(out) / "history" / bench / corner.name
    started = time.monotonic()
    try:
        log, usage = spice.run_measured(folder, runs.own_deck(deck, corner))
        spice.check_log(log, [DONE])
        wave = figures.wave_of(folder / WAVE, deck)
        found, table = figures.fa64(wave, deck, corner.vdd)
    except CharError as error:
        raise BenchError(f"{bench} at {corner.name}, order {deck.order}: {error}") from error
    wall = time.monotonic() - started
    return Report(
        f"{bench} at {corner.name} over every two-state history: {len(deck.bench.walk)} "
        f"states of a de Bruijn sequence of order {deck.order}",
        netlist_digests(deck), deck_digest(deck),
        f"commit {commit()}, {wall:.0f} s wall, {usage.cpu_s:.0f} CPU-s, peak "
        f"{usage.peak_mb:.0f} MB",
        found, figures.history_rows(table, depth=2)[:SPREADS],
        figures.gap_rows(table, depth=2)[:GAPS])


def report_text(report):
    lines = [f"# {report.title}",
             f"# Written by `{COMMAND}` (python -m ember.benches.history) from {SOURCE}; "
             "do not edit."]
    lines += [f"# netlist {path} sha256 {value}" for path, value in report.netlists.items()]
    lines += [f"# deck sha256 {report.deck}", f"# run: {report.run}", "", "figure,value"]
    lines += [f"{name},{report.figures[name]:.2f}" for name in FIGURES]
    return "\n".join(lines) + "\n\n" + figures.csv_text(report.spreads, figures.HISTORY_COLUMNS) \
        + "\n" + figures.csv_text(report.gaps, figures.GAP_COLUMNS)


def read_report(path):
    """A report of make history; refuses a missing, short or garbled one."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"no history report at {path} ({error.strerror})") from error
    blocks = [block.splitlines() for block in text.strip("\n").split("\n\n")]
    if len(blocks) != 4:
        raise BenchError(f"{path}: {len(blocks)} blocks, not a header and three tables")
    header, values, spreads, gaps = blocks

    # header lines
    found = {"netlists": {}, "deck": None, "run": None}
    if len(header) < 2 or not all(line.startswith("# ") for line in header[:2]):
        raise BenchError(f"{path}: no title and generator line")
    for line in header[2:]:
        words = line.split()
        if line.startswith("# netlist ") and len(words) == 5 and words[3] == "sha256":
            found["netlists"][words[2]] = words[4]
        elif line.startswith("# deck sha256 ") and len(words) == 4:
            found["deck"] = words[3]
        elif line.startswith("# run: "):
            found["run"] = line[len("# run: "):]
        else:
            raise BenchError(f"{path}: cannot read the header line '{line}'")
    if not found["netlists"] or found["deck"] is None or found["run"] is None:
        raise BenchError(f"{path}: the header lacks the netlists, the deck or the run")

    # the figures, then the two tables
    if values[0] != "figure,value":
        raise BenchError(f"{path}: the figures block starts with '{values[0]}'")
    numbers = {}
    for line in values[1:]:
        try:
            name, value = line.split(",")
            numbers[name] = float(value)
        except ValueError as error:
            raise BenchError(f"{path}: cannot read the figure line '{line}'") from error
    if list(numbers) != FIGURES:
        raise BenchError(f"{path}: figures {list(numbers)}, not {FIGURES}")
    return Report(header[0][2:], found["netlists"], found["deck"], found["run"], numbers,
                  _table(path, spreads, figures.HISTORY_COLUMNS),
                  _table(path, gaps, figures.GAP_COLUMNS))


def _table(path, lines, columns):
    if lines[0].split(",") != columns:
        raise BenchError(f"{path}: a table starts with '{lines[0]}', not {','.join(columns)}")
    rows = []
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(columns):
            raise BenchError(f"{path}: the line '{line}' has {len(cells)} fields, not "
                             f"{len(columns)}")
        rows.append(dict(zip(columns, cells)))
    return rows


def check_report(path, bench):
    """Refuse a report that ran on another extracted netlist or another deck
    than this build's."""
    report = read_report(path)
    deck = decks.two_state(bench)
    built = netlist_digests(deck)
    if report.netlists != built:
        differ = sorted(name for name in set(built) | set(report.netlists)
                        if built.get(name) != report.netlists.get(name))
        raise BenchError(f"{path} ran on another netlist than this build's: "
                         f"{', '.join(differ)}; run {COMMAND}")
    if report.deck != deck_digest(deck):
        raise BenchError(f"{path} ran on another deck than {bench} of this source; run "
                         f"{COMMAND}")
    return report


def run_all(out, reports, names=None, corner_names=None, results_path=RESULTS):
    chosen = list(names or decks.TWO_STATE)
    corners = corner_list.load(names=corner_names)
    try:
        results = json.loads(Path(results_path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the results of make benches at {results_path} "
                         f"({error})") from error
    jobs = [(bench, corner) for bench in chosen for corner in corners]
    states = len(decks.two_state(chosen[0]).bench.walk)
    peaks = [expected_peak(results, bench, corner.name, states) for bench, corner in jobs]
    available = available_mb()
    count = side_by_side(peaks, available, workers())
    print(f"history: {len(jobs)} runs of {states} states, each expected to peak below "
          f"{max(peaks):.0f} MB; {count} at once in {available:.0f} MB available")

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(run_one, bench, corner, out) for bench, corner in jobs]
        outcomes, failed = [], []
        for (bench, corner), future in zip(jobs, futures):
            try:
                outcomes.append((bench, corner, future.result()))
            except BenchError as error:
                failed.append(str(error))

    # write every finished report; a run that died fails the whole command
    for bench, corner, report in outcomes:
        path = report_path(reports, bench, corner.name)
        path.write_text(report_text(report))
        print(f"history: {bench} at {corner.name}: gap {report.figures['gap_ps']:.1f} ps, "
              f"seen {report.figures['gap_seen_ps']:.1f} ps, jitter "
              f"{report.figures['jitter_ps']:.1f} ps; {report.run}; wrote {path}")
    print(f"history: {time.monotonic() - started:.0f} s wall")
    if failed:
        raise BenchError("; ".join(failed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ember.benches.history",
                                     description=__doc__)
    parser.add_argument("--out", default="build", help="folder of the runs (build)")
    parser.add_argument("--reports", default="reports", help="folder of the reports (reports)")
    parser.add_argument("--only", nargs="+", choices=decks.TWO_STATE,
                        help="run these benches only")
    parser.add_argument("--corner", nargs="+", help="run at these corners only")
    args = parser.parse_args(argv)
    try:
        run_all(args.out, args.reports, args.only, args.corner)
    except CharError as error:
        print(f"history: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
