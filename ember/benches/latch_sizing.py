"""Sizing of ember_latp_1 on extracted netlists"""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ember.benches import BenchError, decks, figures
from ember.benches.runs import KIT_EXTRACTED
from ember.cells import changed, latp
from ember.char import CharError, corners as corner_list, spice
from ember.char.corners import model_lines
from ember.sizing.bench import DONE, WAVE

COMMAND = "python -m ember.benches.latch_sizing"
REPORT = Path("reports/sizing_latp.csv")
# ngspice processes at once, a share of the machine
WORKERS = 4

# The schematic probe's widths, where the sizing started, in um
START = {
    "MN1": 0.41, "MP1": 0.61, "MN2": 0.41, "MP2": 0.61,
    "MN3": 0.82, "MN4": 0.82, "MP3": 1.00, "MP4": 1.00,
    "MN5": 0.31, "MP5": 0.31, "MN6": 0.31, "MN7": 0.31, "MP6": 0.31, "MP7": 0.31,
    "MN8": 0.74, "MP8": 1.12,
}

# Each sizing tried, as changes to START, in the order they were tried; the
# last row runs the widths that latp.py holds (None)
SIZINGS = [
    ("start", {}),
    ("input pMOS 0.70", {"MP3": 0.70, "MP4": 0.70}),
    ("output pMOS 1.28", {"MP8": 1.28}),
    ("output nMOS 0.50", {"MN8": 0.50}),
    ("second clock pMOS 0.91", {"MP2": 0.91}),
    ("first clock nMOS 0.31", {"MN1": 0.31}),
    ("input nMOS 0.86", {"MN3": 0.86, "MN4": 0.86}),
    ("second clock pMOS 1.01", {"MP2": 1.01}),
    ("second clock pMOS 1.21", {"MP2": 1.21}),
    ("second clock pMOS 0.91, input pMOS 0.95", {"MP2": 0.91, "MP3": 0.95, "MP4": 0.95}),
    ("second clock pMOS 0.91, output nMOS 0.70", {"MP2": 0.91, "MN8": 0.70}),
    ("second clock pMOS 0.96", {"MP2": 0.96}),
    ("second clock pMOS 1.06", {"MP2": 1.06}),
    ("final, latp.py", None),
]


def widths_of(changes):
    if changes is None:
        return dict(latp.WIDTHS)
    unknown = set(changes) - set(START)
    if unknown:
        raise BenchError(f"no devices {', '.join(sorted(unknown))} in {latp.NAME}")
    return {**START, **changes}


def draw(widths, folder):
    """GDS, CDL and LEF of the latch at some widths, beside the tap that the
    extraction needs, with a configuration of their own."""
    return changed.draw(latp, folder, widths=widths)


def extract(folder):
    """The candidate's netlist from signoff's extraction, through the
    configuration that draw wrote, which holds the project's corners."""
    config = folder / "config.toml"
    done = subprocess.run(["signoff", "extract", str(config), latp.NAME, "--to", str(folder),
                           "--out", str(folder / "extract")], capture_output=True, text=True)
    netlist = folder / f"{latp.NAME}.spice"
    if done.returncode != 0 or not netlist.is_file():
        said = (done.stdout + done.stderr).strip().splitlines()
        raise BenchError(f"{folder}: signoff extract failed ({said[-1] if said else 'no output'})")
    return netlist


def simulate(netlist, corner, folder):
    deck = decks.latch_latp()
    kit = KIT_EXTRACTED / f"{decks.KIT_LATCH}.spice"
    if not kit.is_file():
        raise BenchError(f"no extracted netlist {kit}; run make extract first")
    lines = decks.text(deck).splitlines()
    header = [*model_lines(corner), f".param vdd={corner.vdd:g}",
              f".include {netlist.resolve()}", f".include {kit.resolve()}"]
    try:
        log = spice.run(folder, "\n".join([lines[0], *header, *lines[1:]]) + "\n")
        spice.check_log(log, [DONE])
        found, _ = figures.latch(figures.wave_of(folder / WAVE, deck), deck, corner.vdd)
    except CharError as error:
        raise BenchError(f"{folder}: {error}") from error
    return found


def run(out):
    every = corner_list.load(changed.LIMITS)
    base = Path(out) / "sizing_latp"
    jobs = []
    for number, (label, changes) in enumerate(SIZINGS):
        folder = base / f"{number:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        widths = widths_of(changes)

        # draw and extract each sizing, then simulate it at every corner
        try:
            draw(widths, folder)
            status = "ok"
        except ValueError as error:
            status = f"no fit: {error}"
        netlist = extract(folder) if status == "ok" else None
        print(f"latch sizing: {number:03d} {label}: {status}")
        jobs.append((number, label, widths, status, netlist))

    tasks = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for number, _, _, status, netlist in jobs:
            if netlist is None:
                continue
            for corner in every:
                folder = base / f"{number:03d}" / corner.name
                tasks[(number, corner.name)] = pool.submit(simulate, netlist, corner, folder)
        results = {key: task.result() for key, task in tasks.items()}

    # one row per sizing, signed mismatch as rise less fall
    names = list(START)
    rows = []
    for number, label, widths, status, _ in jobs:
        row = {"sizing": number, "label": label, "status": status}
        for corner in every:
            found = results.get((number, corner.name))
            for key in ("rise", "fall"):
                row[f"{corner.name}_{key}_ps"] = (f"{found[f'cq_{key}_ps']:.2f}"
                                                  if found else "")
            row[f"{corner.name}_mismatch_ps"] = (
                f"{found['cq_rise_ps'] - found['cq_fall_ps']:+.2f}" if found else "")
            if found:
                print(f"latch sizing: {number:03d} {label} at {corner.name}: rise "
                      f"{found['cq_rise_ps']:.2f} ps, fall {found['cq_fall_ps']:.2f} ps, "
                      f"{row[f'{corner.name}_mismatch_ps']} ps")
        row.update({name: f"{widths[name]:.2f}" for name in names})
        rows.append(row)
    return rows, [corner.name for corner in every], names


def write(rows, corner_names, names, path=REPORT):
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = ["sizing", "label", "status"]
    for name in corner_names:
        fields += [f"{name}_rise_ps", f"{name}_fall_ps", f"{name}_mismatch_ps"]
    fields += names
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by `{COMMAND}` from {decks.SOURCE} and the extracted "
                     f"{latp.NAME} of each sizing; do not edit.\n")
        handle.write("# GATE to Q at the nominal point of the latch_latp bench; "
                     "mismatch is rise less fall, widths in um\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"latch sizing: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--out", default="build", help="folder of the runs (build)")
    parser.add_argument("--report", default=str(REPORT), help=f"CSV to write ({REPORT})")
    args = parser.parse_args(argv)
    try:
        rows, corner_names, names = run(args.out)
        write(rows, corner_names, names, Path(args.report))
    except CharError as error:
        print(f"latch sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
