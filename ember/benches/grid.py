"""Latch mismatch over the Liberty grid"""

import argparse
import json
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ember.benches import BenchError, decks, figures
from ember.benches.runs import own_deck
from ember.cells import latp
from ember.char import CharError, corners as corner_list, liberty, spice
from ember.char.run import workers
from ember.sizing.bench import DONE, WAVE

COMMAND = "python -m ember.benches.grid"
KITREF = Path("signoff/kitref.toml")
RESULT = "grid.json"
ENABLE, OUTPUT = latp.LATCH["enable"], "Q"
# the deck's figure prefix of each latch
LATCHES = {latp.NAME: "", decks.KIT_LATCH: "kit_"}
# largest gap between the deck and Liberty in rise minus fall
AGREEMENT_PS = 1.0


def agrees(table_ps, deck_ps):
    return abs(deck_ps - table_ps) <= AGREEMENT_PS


def label(slew, load):
    return f"slew{slew * 1000:g}ps_load{load * 1000:g}fF"


def paired_corners(limits=corner_list.LIMITS, kitref=KITREF):
    """(library corner, kit twin corner) of every corner of the library; the
    kit twin must be characterised at each, at the same conditions."""
    twins = {corner.name: corner for corner in corner_list.load(kitref)}
    pairs = []
    for corner in corner_list.load(limits):
        twin = twins.get(corner.name)
        if twin is None:
            raise CharError(f"{kitref} has no corner {corner.name}, so the kit latch has no "
                            "Liberty there")
        if (twin.process, twin.vdd, twin.temp) != (corner.process, corner.vdd, corner.temp):
            raise CharError(f"{kitref}, corner {corner.name}: {twin.process}, {twin.vdd:g} V, "
                            f"{twin.temp:g} C is not {corner.process}, {corner.vdd:g} V, "
                            f"{corner.temp:g} C")
        pairs.append((corner, twin))
    return pairs


def worst_points(out, pairs):
    """{corner: {latch: liberty.Mismatch}} from the library's and the kit
    twin's Liberty."""
    found = {}
    for corner, twin in pairs:
        own = liberty.read(Path(out) / "lib" / Path(corner.liberty).name)
        kit = liberty.read(twin.liberty)
        found[corner.name] = {
            latp.NAME: liberty.largest_mismatch(own, latp.NAME, ENABLE, OUTPUT),
            decks.KIT_LATCH: liberty.largest_mismatch(kit, decks.KIT_LATCH, ENABLE, OUTPUT)}
    return found


def simulate(corner, slew, load, out):
    """Clock-to-Q figures of both latches from the latch deck at one slew (ns)
    and load (pF)."""
    deck = decks.latch_latp(slew=slew * 1e-9, load=load * 1e-12)
    folder = Path(out) / "benches" / "grid" / corner.name / label(slew, load)
    try:
        log = spice.run(folder, own_deck(deck, corner))
        spice.check_log(log, [DONE])
        found, _ = figures.latch(figures.wave_of(folder / WAVE, deck), deck, corner.vdd)
    except CharError as error:
        raise BenchError(f"latch_latp at {corner.name}, {label(slew, load)}: {error}") from error
    return decks.latch_scale(slew * 1e-9, load * 1e-12), found


def entry(worst, scale, found, prefix):
    """Liberty and deck figures of one latch at its worst point, in ps."""
    table = {"rise_ps": worst.rise * 1000, "fall_ps": worst.fall * 1000,
             "difference_ps": worst.difference * 1000}
    deck = {"rise_ps": float(found[f"{prefix}cq_rise_ps"]),
            "fall_ps": float(found[f"{prefix}cq_fall_ps"])}
    deck["difference_ps"] = deck["rise_ps"] - deck["fall_ps"]
    errors = {key: deck[key] - table[key] for key in table}
    return {"slew_ns": worst.slew, "load_pf": worst.load, "scale": scale,
            "liberty": table, "deck": deck, "deck_less_liberty": errors,
            "agrees": agrees(table["difference_ps"], deck["difference_ps"])}


def run(out):
    pairs = paired_corners()
    worst = worst_points(out, pairs)

    # one deck run for each corner and distinct worst point
    jobs = sorted({(corner.name, point.slew, point.load)
                   for corner, _ in pairs for point in worst[corner.name].values()})
    by_name = {corner.name: corner for corner, _ in pairs}
    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        futures = [pool.submit(simulate, by_name[name], slew, load, out)
                   for name, slew, load in jobs]
        runs = dict(zip(jobs, (future.result() for future in futures)))
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)

    # compare each latch at its own worst point
    result = {"agreement_ps": AGREEMENT_PS, "corners": {}}
    for corner, _ in pairs:
        result["corners"][corner.name] = {}
        for name, point in worst[corner.name].items():
            scale, found = runs[(corner.name, point.slew, point.load)]
            figure = entry(point, scale, found, LATCHES[name])
            result["corners"][corner.name][name] = figure
            errors = figure["deck_less_liberty"]
            print(f"grid: {name} at {corner.name}: rise minus fall "
                  f"{figure['liberty']['difference_ps']:+.2f} ps at slew {point.slew * 1000:g} ps, "
                  f"load {point.load * 1000:g} fF; deck {figure['deck']['difference_ps']:+.2f} ps "
                  f"(deck less Liberty: rise {errors['rise_ps']:+.2f}, fall "
                  f"{errors['fall_ps']:+.2f}, rise minus fall {errors['difference_ps']:+.2f} ps)")
    path = Path(out) / "benches" / RESULT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    print(f"grid: {len(jobs)} ngspice processes, {time.monotonic() - started:.1f} s wall, "
          f"{cpu:.1f} CPU-s; wrote {path}")
    return result


def disagreements(result):
    """Lines naming every latch and corner whose deck and Liberty differ by
    more than the agreement in rise minus fall."""
    lines = []
    for corner, found in result["corners"].items():
        for name, figure in found.items():
            if not agrees(figure["liberty"]["difference_ps"], figure["deck"]["difference_ps"]):
                lines.append(f"{name} at {corner}: the deck gives rise minus fall "
                             f"{figure['deck']['difference_ps']:+.2f} ps and Liberty "
                             f"{figure['liberty']['difference_ps']:+.2f} ps, more than "
                             f"{AGREEMENT_PS:g} ps apart")
    return lines


def read(path, corners, cells=tuple(LATCHES)):
    """The result of a run, with every corner and latch, whose deck agreed
    with Liberty."""
    try:
        result = json.loads(Path(path).read_text())
    except OSError as error:
        raise CharError(f"no grid result at {path}; run make grid ({error.strerror})") from error
    except ValueError as error:
        raise CharError(f"cannot read the grid result {path}: {error}") from error
    for corner in corners:
        for cell in cells:
            try:
                figure = result["corners"][corner][cell]
                values = [figure["slew_ns"], figure["load_pf"]]
                values += [figure[side][key] for side in ("liberty", "deck")
                           for key in ("rise_ps", "fall_ps", "difference_ps")]
            except (KeyError, TypeError) as error:
                raise CharError(f"the grid result {path} lacks {cell} at {corner} "
                                f"({error})") from error
            if not all(isinstance(value, (int, float)) for value in values):
                raise CharError(f"the grid result {path} holds a value for {cell} at {corner} "
                                "that is no number")
    failed = disagreements(result)
    if failed:
        raise CharError(f"{path}: {failed[0]}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    try:
        result = run(args.out)
    except CharError as error:
        print(f"grid: error: {error}", file=sys.stderr)
        return 1
    failed = disagreements(result)
    for line in failed:
        print(f"grid: error: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
