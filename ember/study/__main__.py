"""Study of the paper's unbuffered DB core on extracted netlists"""

import argparse
import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ember.char import CharError, corners as corner_list
from ember.study import StudyError, benches, extract, figures, layout

COMMAND = "make study"
REPORT = "study_db.csv"
# final steps whose start depends on history: H at its weak low (A = B = 0)
# or HB at its weak high (A = B = 1), left by one input
HISTORY_STEPS = [((0, 0, 0), (1, 0, 0)), ((0, 0, 1), (0, 1, 1)),
                 ((1, 1, 0), (0, 1, 0)), ((1, 1, 1), (1, 0, 1))]
STATES = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
# steps of 2 ns that H and HB are held for their rest levels
REST_STEPS = 10
# the worst step of the schematic probe, cut into parts beside the worst found here
PROBE_STEP = ((0, 1, 1), (0, 0, 1))


def run_all(jobs):
    """Run (bench, corner, folder) jobs, one ngspice process and folder each."""
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(benches.simulate, *job) for job in jobs]
        return [future.result() for future in futures]


def ps(seconds):
    # adding zero turns a rounded -0.0 into 0.0
    return round(seconds * 1e12, 1) + 0.0


def rounded(value):
    return round(value, 1) + 0.0


def study(out, reports):
    started = time.monotonic()
    folder = Path(out) / "study"
    rows = []

    def add(figure, corner, value, unit, note=""):
        rows.append((figure, corner, value, unit, note))

    # study copy and extraction of the core
    gds = folder / f"{layout.CELL}.gds"
    layout.write(layout.SOURCE, gds)
    print(f"study: {gds}, labels at {layout.port_points()}")
    found = extract.extract(gds, folder / f"{layout.CELL}.spice")
    wiring = sum(value for _, _, _, value in found.capacitors)
    print(f"study: {folder / (layout.CELL + '.spice')}, {len(found.netlist.devices)} devices "
          f"checked, {len(found.capacitors)} capacitors, {wiring * 1e15:.2f} fF")

    # the whole pattern on the core, the cell and both chains
    corners = corner_list.load(names=["tt", "ss"])
    kinds = {"core": benches.core_bench(), "cell": benches.cell_bench(),
             "chain": benches.chain_bench(False), "buffered": benches.chain_bench(True)}
    jobs = [(bench, corner, folder / f"{bench.name}_{corner.name}")
            for corner in corners for bench in kinds.values()]
    print(f"study: {len(jobs)} pattern runs")
    done = iter(run_all(jobs))
    runs = {(kind, corner.name): next(done) for corner in corners for kind in kinds}

    # history runs, the chains' slowest S4 step alone, and the worst cell step
    later = []
    for corner in corners:
        cell = runs[("cell", corner.name)]
        spread, slow, fast = figures.jitter(cell)
        steps = list(HISTORY_STEPS)
        worst = (slow.step.before, slow.step.after)
        if worst not in steps:
            steps.append(worst)
        for before, after in steps:
            for prior in STATES:
                if prior != before:
                    bench = benches.cell_bench([prior, before, after])
                    tag = f"{figures.state_text(prior)}_{figures.state_text(before)}_" \
                          f"{figures.state_text(after)}"
                    later.append((("history", corner.name, before, after, prior),
                                  (bench, corner, folder / f"history_{corner.name}_{tag}")))
        for kind in ("chain", "buffered"):
            step = figures.slowest(runs[(kind, corner.name)].table, "S4")
            bench = benches.chain_bench(kind == "buffered", [step.before, step.after])
            later.append(((kind + "_alone", corner.name),
                          (bench, corner, folder / f"{bench.name}_{corner.name}_alone")))
    for corner in corners:
        for net, entry, held in (("H", (0, 1, 0), (0, 0, 0)), ("HB", (1, 0, 0), (1, 1, 0))):
            bench = benches.core_bench([entry] + [held] * REST_STEPS)
            later.append((("rest", corner.name, net),
                          (bench, corner, folder / f"rest_{net.lower()}_{corner.name}")))
    print(f"study: {len(later)} history and check runs")
    done = run_all([job for _, job in later])
    extra = {key: run for (key, _), run in zip(later, done)}

    for corner in corners:
        name, vdd = corner.name, corner.vdd
        core = runs[("core", name)]

        # swing of the 4T XOR and XNOR, and every weak level
        level, label = figures.restricted(core, "H", False, (0, 0))
        add("h_low_pct", name, rounded(level), "%", f"H, A = B = 0, step {label[0]} to {label[1]}")
        level, label = figures.restricted(core, "HB", True, (1, 1))
        add("hb_high_pct", name, rounded(level), "%",
            f"HB, A = B = 1, step {label[0]} to {label[1]}")
        for net in ("H", "HB"):
            rest = extra[("rest", name, net)]
            level = figures.pct(rest.level(rest.bench.probes[net], REST_STEPS), vdd)
            add(f"{net.lower()}_rest_pct", name, rounded(level), "%",
                f"{net} after {2 * REST_STEPS} ns in state "
                f"{figures.state_text(rest.bench.walk[-1])}")
        for (net, value), (level, label) in figures.swing(core).items():
            rail = 100.0 if value else 0.0
            if (net, value) in (("H", False), ("HB", True)):
                continue
            if abs(rail - level) > figures.WEAK_PCT:
                kind = "high" if value else "low"
                add(f"core_{net.lower()}_{kind}_pct", name, rounded(level), "%",
                    f"weakest {kind} of {net}, step {label[0]} to {label[1]}")

        # module delays
        for module, net, count, largest, step, smallest, counted in figures.module_rows(core):
            add(f"{module}_{net.lower()}_max_ps", name, ps(largest), "ps",
                f"{count} devices, {step.label(core.bench.inputs)}")
            add(f"{module}_{net.lower()}_min_ps", name, ps(smallest), "ps",
                f"over {counted} transitions")
        add("core_power_uw", name, round(core.table.power * 1e6, 2), "uW",
            "core and last driver inverters, whole pattern")

        # chains
        for kind in ("chain", "buffered"):
            run = runs[(kind, name)]
            for output, high, low, delay, step in figures.chain_rows(run):
                prefix = f"{kind}_{output.lower()}"
                if output.startswith("S"):
                    add(f"{prefix}_high_pct", name, rounded(high), "%", "lowest high")
                    add(f"{prefix}_low_pct", name, rounded(low), "%", "highest low")
                add(f"{prefix}_ps", name, ps(delay), "ps", step.label(run.bench.inputs))
            alone = extra[(kind + "_alone", name)].table.steps[-1].delays["S4"]
            add(f"{kind}_s4_alone_ps", name, ps(alone) if alone is not None else "none", "ps",
                "slowest S4 step run alone from its operating point")

        # jitter of the whole cell, cut into parts
        cell = runs[("cell", name)]
        spread, slow, fast = figures.jitter(cell)
        add("fadb1_jitter_ps", name, ps(spread), "ps", f"spread of {slow.output}")
        for which, cut in (("slow", slow), ("fast", fast)):
            note = cut.step.label(cell.bench.inputs)
            add(f"fadb1_{which}_ps", name, ps(cut.delay), "ps", note)
            for part, value in cut.parts.items():
                add(f"fadb1_{which}_{part}_ps", name, ps(value), "ps", note)
        probe = next(step for step in cell.table.steps
                     if (step.before, step.after) == PROBE_STEP)
        named = figures.split(cell, probe, "S")
        add("fadb1_probe_ps", name, ps(named.delay), "ps", probe.label(cell.bench.inputs))
        for part, value in named.parts.items():
            add(f"fadb1_probe_{part}_ps", name, ps(value), "ps", probe.label(cell.bench.inputs))
        add("fadb1_probe_h_end_pct", name, rounded(figures.pct(named.levels["H"], vdd)), "%",
            "H at the end of that step")
        for net, level in slow.levels.items():
            add(f"fadb1_slow_{net.lower()}_end_pct", name, rounded(figures.pct(level, vdd)),
                "%", f"{net} at the end of the slowest step")

        # history of H and HB
        finals = {(key[2], key[3]) for key in extra if key[0] == "history" and key[1] == name}
        for before, after in sorted(finals):
            cases = []
            for prior in STATES:
                key = ("history", name, before, after, prior)
                if key not in extra:
                    continue
                run = extra[key]
                step = run.table.steps[-1]
                start = {net: figures.pct(run.level(run.bench.probes[net], 1), vdd)
                         for net in ("H", "HB")}
                cases.append((prior, start, step.delays))
            tag = f"{figures.state_text(before)}_{figures.state_text(after)}"
            walk = cell.bench.walk
            pattern = next(step for step in cell.table.steps
                           if (step.before, step.after) == (before, after))
            prior = walk[pattern.number - 2] if pattern.number > 1 else walk[0]
            same = extra.get(("history", name, before, after, prior))
            if same is not None and pattern.delays["S"] is not None:
                difference = same.table.steps[-1].delays["S"] - pattern.delays["S"]
                add(f"history_{tag}_pattern_ps", name, ps(difference), "ps",
                    f"S after {figures.state_text(prior)} less the same step in the pattern")
            for net in ("H", "HB"):
                levels = [case[1][net] for case in cases]
                add(f"history_{tag}_{net.lower()}_start_pct", name,
                    f"{rounded(min(levels))} to {rounded(max(levels))}", "%",
                    f"{net} at the end of {figures.state_text(before)} over "
                    f"{len(cases)} earlier states")
            for output in ("S", "CO"):
                timed = [(case[2][output], figures.state_text(case[0])) for case in cases
                         if case[2][output] is not None]
                if not timed:
                    add(f"history_{tag}_{output.lower()}_ps", name, "none", "ps", "does not count")
                    continue
                low, high = min(timed), max(timed)
                add(f"history_{tag}_{output.lower()}_ps", name,
                    f"{ps(low[0])} to {ps(high[0])}", "ps",
                    f"fastest after {low[1]}, slowest after {high[1]}")

    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / REPORT
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by `{COMMAND}` (python -m ember.study --out build); "
                     "do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["figure", "corner", "value", "unit", "note"])
        writer.writerows(rows)
    for row in rows:
        print("study: " + ", ".join(map(str, row)))
    print(f"study: {path}, {len(rows)} figures, {time.monotonic() - started:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ember.study")
    parser.add_argument("--out", default="build")
    parser.add_argument("--reports", default="reports")
    args = parser.parse_args(argv)
    try:
        study(args.out, args.reports)
    except (StudyError, CharError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
