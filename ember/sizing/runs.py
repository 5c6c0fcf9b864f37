"""Runs of sizing candidates"""

import json
import os
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ember.cells import changed
from ember.char import CharError, spice
from ember.char.measure import read_wrdata
from ember.layout import placement
from ember.sizing import SizingError, bench as benches, cache as sizing_cache, candidate, timing

COMMAND = "python -m ember.sizing"
CONFIG = Path("signoff/candidate.toml")
# folder of the drawn candidates, under a run's folder
LAYOUTS = "layouts"


def workers():
    return len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class Refused:
    """A candidate that is not simulated: 'no fit' when the generator cannot
    draw it in the cell's sites, 'no draw' when its layout fails signoff's drc."""
    outcome: str
    said: str

    def text(self):
        return f"{self.outcome}: {self.said}"


@dataclass(frozen=True)
class Job:
    bench: object
    corner: object
    sizes: dict
    order: tuple
    folder: Path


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


def _note_hit(folder, deck, path):
    """Leave the deck and the name of its cache entry in the run folder, in
    place of whatever an earlier run left there."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / sizing_cache.NOTE).write_text(f"{path}\n")


def _all(function, jobs):
    """function on every job, one ngspice or signoff process each, on as many
    workers as this process may use. The first job to fail stops the rest
    and names itself."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(function, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


class Schematic:
    """Candidates on the cell's schematic, with a fixed wire on each net."""
    netlist = "schematic"

    def __init__(self, plan, cache=None):
        self.plan = plan
        self.cache = cache

    def bench(self, name):
        return self.plan.benches[name]

    def devices(self, bench, sizes, order):
        return [entry[:5] for entry in bench.devices]

    def simulate(self, job):
        deck = benches.deck(job.bench, job.corner, job.sizes, COMMAND)
        folder = Path(job.folder)
        try:
            if self.cache is not None:
                table = self.cache.load(deck)
                if table is not None:
                    _note_hit(folder, deck, self.cache.path(self.cache.key(deck)[0]))
                    return table
            table, _ = run_deck(job.bench, job.corner, folder, deck)
        except CharError as error:
            raise SizingError(f"{job.bench.name} at {job.corner.name} in {folder}: "
                              f"{error}") from error
        if self.cache is not None:
            self.cache.store(deck, table)
        return table

    def run_all(self, jobs):
        return _all(self.simulate, jobs)

    def label(self, sizes, order):
        return "schematic"

    def search(self, sizes, order):
        return order


def _said(done):
    lines = (done.stdout + done.stderr).strip().splitlines()
    return lines[-1] if lines else f"no output, exit {done.returncode}"


@dataclass
class Layout:
    """A candidate drawn into its own folder: GDS, CDL and LEF of the cell,
    the tap and the site."""
    folder: Path
    sizes: dict
    order: tuple
    files: dict = None       # name of a drawn file: its digest
    refused: Refused = None


class Extracted:
    """Candidates on the netlist that signoff extract writes from each one's
    own layout. Each distinct candidate is drawn once into a folder of its
    own under folder/layouts, its drc is run there, and it is extracted
    there with --to and --out in that folder and -j 1, its files named
    through -D. A fresh runner takes nothing from the cache and keeps no
    layout of another runner, for the end check."""
    netlist = "extracted"

    def __init__(self, plan, folder, cache, fresh=False):
        self.plan = plan
        self.cell = plan.cell
        self.folder = Path(folder) / LAYOUTS
        self.cache = cache
        self.fresh = fresh
        self.drawing = threading.Lock()
        self.locks = {}
        self.layouts = {}
        self.checked = {}
        self.netlists = {}

    def bench(self, name):
        return self.plan.extracted[name]

    def _lock(self, key):
        with self.drawing:
            return self.locks.setdefault(key, threading.Lock())

    def layout(self, sizes, order):
        """The candidate drawn in its own folder, once; a candidate that the
        generator refuses is 'no fit'."""
        key = sizing_cache.digest(json.dumps({"cell": self.cell.NAME, "sizes": sizes,
                                              "order": [list(entry) for entry in order]},
                                             sort_keys=True))
        with self.drawing:
            if key in self.layouts:
                return self.layouts[key]
            folder = self.folder / key[:16]
            if folder.exists():
                shutil.rmtree(folder)
            found = Layout(folder, dict(sizes), tuple(order))
            try:
                changed.draw(self.cell, folder, widths=sizes, order=order, config=False)
            except ValueError as error:
                found.refused = Refused("no fit", str(error))
            else:
                names = [f"{name}.{kind}" for name in (self.cell.NAME, "ember_tap")
                         for kind in ("gds", "cdl", "lef")] + ["ember_site.lef"]
                found.files = {name: sizing_cache.digest((folder / name).read_bytes())
                               for name in names}
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "candidate.json").write_text(json.dumps(
                {"cell": self.cell.NAME, "sizes": sizes, "order": order,
                 "refused": found.refused.text() if found.refused else None},
                indent=1, sort_keys=True) + "\n")
            self.layouts[key] = found
            return found

    def label(self, sizes, order):
        """Which netlist a row was simulated on: the digest of the drawn GDS."""
        layout = self.layout(sizes, order)
        if layout.refused:
            return layout.refused.outcome
        return f"extracted {layout.files[self.cell.NAME + '.gds'][:12]}"

    def _extra(self, layout):
        return {"cell": self.cell.NAME, "widths": layout.sizes,
                "order": [list(entry) for entry in layout.order], "files": layout.files,
                "magic": sizing_cache.magic_version(),
                "signoff": sizing_cache.signoff_version()}

    def _signoff(self, layout, command, *words):
        return subprocess.run(["signoff", command, str(CONFIG), *words,
                               "-D", f"run={layout.folder}", "-D", f"cell={self.cell.NAME}",
                               "-j", "1"],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)

    def drc(self, layout):
        """Failed items of signoff's drc on the candidate's layout, empty when
        it passes; kept in the cache beside the simulations."""
        with self._lock(("drc", layout.folder)):
            if layout.folder in self.checked:
                return self.checked[layout.folder]
            deck = f"signoff drc of {self.cell.NAME} and ember_tap\n"
            stored = None if self.fresh else self.cache.load_data(deck, self._extra(layout))
            if stored is not None:
                failed = stored.get("failed") if isinstance(stored, dict) else None
                if not isinstance(failed, list):
                    raise SizingError(f"the cache entry of the drc of {layout.folder} is "
                                      f"garbled")
            else:
                out = layout.folder / "drc"
                done = self._signoff(layout, "run", "--only", "drc", "--out", str(out))
                try:
                    report = json.loads((out / "report.json").read_text())
                    items = report["checks"]["drc"]["items"]
                except (OSError, ValueError, KeyError, TypeError) as error:
                    raise SizingError(f"{layout.folder}: no drc report from signoff ({error}; "
                                      f"{_said(done)})") from error
                names = {item.get("name") for item in items}
                if not {self.cell.NAME, "ember_tap"} <= names:
                    raise SizingError(f"{layout.folder}: signoff's drc judged "
                                      f"{', '.join(sorted(map(str, names)))}, not the candidate "
                                      f"and the tap ({_said(done)})")
                failed = [f"{item['name']}: {item.get('text', '')}".strip()
                          for item in items if item.get("status") != "pass"]
                self.cache.store_data(deck, {"failed": failed}, self._extra(layout))
            self.checked[layout.folder] = failed
            return failed

    def extracted(self, layout):
        """The candidate's netlist from signoff extract in its own folder,
        after a check that every width is the candidate's."""
        with self._lock(("extract", layout.folder)):
            if layout.folder in self.netlists:
                return self.netlists[layout.folder]
            to = layout.folder / "extracted"
            done = self._signoff(layout, "extract", self.cell.NAME, "--to", str(to),
                                 "--out", str(layout.folder / "extract"))
            netlist = to / f"{self.cell.NAME}.spice"
            if done.returncode != 0 or not netlist.is_file():
                raise SizingError(f"{layout.folder}: signoff extract failed ({_said(done)})")
            cdl = (layout.folder / f"{self.cell.NAME}.cdl").read_text()
            candidate.check_widths(netlist.read_text(), cdl, self.cell.NAME, str(netlist))
            self.netlists[layout.folder] = netlist
            return netlist

    def devices(self, bench, sizes, order):
        """The devices of the candidate's CDL, flattened, for its paths."""
        layout = self.layout(sizes, order)
        if layout.refused:
            raise SizingError(f"{layout.folder}: the present point is {layout.refused.text()}")
        text = (layout.folder / f"{self.cell.NAME}.cdl").read_text()
        return [entry[:5] for entry in candidate.cdl_devices(text, self.cell.NAME,
                                                             str(layout.folder))]

    def simulate(self, job):
        """The candidate's Table on the job's bench and corner, or why it is
        not simulated."""
        layout = self.layout(job.sizes, job.order)
        if layout.refused:
            return layout.refused
        deck = benches.deck(job.bench, job.corner, job.sizes, COMMAND, extracted=True)
        extra = self._extra(layout)
        folder = Path(job.folder)
        try:
            if not self.fresh:
                table = self.cache.load(deck, extra)
                if table is not None:
                    _note_hit(folder, deck, self.cache.path(self.cache.key(deck, extra)[0]))
                    return table
            failed = self.drc(layout)
            if failed:
                return Refused("no draw", "; ".join(failed))
            netlist = self.extracted(layout)
            text = deck.replace(benches.INCLUDE, f".include {netlist.resolve()}")
            table, _ = run_deck(job.bench, job.corner, folder, text)
        except CharError as error:
            raise SizingError(f"{job.bench.name} at {job.corner.name} in {folder}: "
                              f"{error}") from error
        self.cache.store(deck, table, extra)
        return table

    def run_all(self, jobs):
        return _all(self.simulate, jobs)

    def search(self, sizes, order):
        """The placement search at the candidate's widths, from its order,
        with the search's fixed seed and limit."""
        with self.drawing, changed.netlist(self.cell, widths=sizes, order=order):
            found = placement.search(self.cell.placement_spec(), start=order)
        return tuple(tuple(entry) for entry in found.best.order)
