"""Cells drawn from a changed netlist"""

import argparse
import contextlib
import csv
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from ember.cells import fadb, fadb_core, famir, famir_plain, latp, tap
from ember.views import cdl, gds, lef

LIMITS = "signoff/central.limits.toml"
# drawn cells whose device lines can change, and the modules that hold them
DRAWN = {latp.NAME: latp, fadb.NAME: fadb, famir.NAME: famir, famir_plain.NAME: famir_plain}


class ChangeError(ValueError):
    pass


def _replace(text, lines):
    """Device lines of a text, each named in lines swapped for its new line."""
    found = []
    for line in text.strip().splitlines():
        name = line.split()[0]
        found.append(lines.get(name, line))
    return "\n" + "\n".join(found) + "\n"


def _names(text):
    return {line.split()[0] for line in text.strip().splitlines()}


@contextlib.contextmanager
def netlist(cell, lines=None, widths=None, order=None):
    """Within the block, a drawn cell's generator draws a changed netlist.
    lines maps device names to new lines 'name drain gate source kind';
    widths maps device names to new widths in um; order, for a cell placed
    by the placement search, is its device-group order. The cell's own
    netlist comes back afterwards, also after an error."""
    if cell not in DRAWN.values():
        raise ChangeError(f"{getattr(cell, 'NAME', cell)} is not a drawn cell whose "
                          f"netlist can change")
    if order is not None and not hasattr(cell, "ORDER"):
        raise ChangeError(f"{cell.NAME} has no device-group order to change")
    lines, widths = dict(lines or {}), dict(widths or {})
    for name, line in lines.items():
        words = line.split()
        if len(words) != 5 or words[0] != name:
            raise ChangeError(f"{name}: {line!r} is not 'name drain gate source kind'")
    if cell is not fadb:
        saved = (cell.DEVICES, cell.WIDTHS, cell.NETLIST)
        known = _names(cell.DEVICES)
    else:
        saved = (dict(fadb_core.MODULES), dict(fadb_core.WIDTHS), fadb_core.NETLIST,
                 fadb.STAGE, dict(fadb.STAGE_WIDTHS), fadb.NETLIST)
        known = set().union(*map(_names, fadb_core.MODULES.values()), _names(fadb.STAGE))
    unknown = sorted((set(lines) | set(widths)) - known)
    if unknown:
        raise ChangeError(f"{cell.NAME} has no device {', '.join(unknown)}")

    kept_order = getattr(cell, "ORDER", None)
    try:
        if order is not None:
            cell.ORDER = [tuple(entry) for entry in order]
        if cell is not fadb:
            cell.DEVICES = _replace(cell.DEVICES, lines)
            cell.WIDTHS = {**cell.WIDTHS, **widths}
            cell.NETLIST = cell.netlist()
        else:
            fadb_core.MODULES = {module: _replace(text, lines)
                                 for module, text in fadb_core.MODULES.items()}
            fadb_core.WIDTHS = {name: widths.get(name, width)
                                for name, width in fadb_core.WIDTHS.items()}
            fadb_core.NETLIST = fadb_core.netlist()
            fadb.STAGE = _replace(fadb.STAGE, lines)
            fadb.STAGE_WIDTHS = {name: widths.get(name, width)
                                 for name, width in fadb.STAGE_WIDTHS.items()}
            fadb.NETLIST = fadb.netlist()
        cell.layout_plan.cache_clear()
        yield cell
    finally:
        if order is not None:
            cell.ORDER = kept_order
        if cell is not fadb:
            cell.DEVICES, cell.WIDTHS, cell.NETLIST = saved
        else:
            (fadb_core.MODULES, fadb_core.WIDTHS, fadb_core.NETLIST, fadb.STAGE,
             fadb.STAGE_WIDTHS, fadb.NETLIST) = saved
        cell.layout_plan.cache_clear()


def _write(cell, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = gds.build(cell, layout)
    layout.write(str(folder / f"{cell.NAME}.gds"), gds.options(canvas))
    (folder / f"{cell.NAME}.cdl").write_text(cdl.text(cell))
    (folder / f"{cell.NAME}.lef").write_text(lef.text(cell, canvas))


def draw(cell, folder, lines=None, widths=None, order=None, config=True):
    """GDS, CDL and LEF of a changed cell in a folder of its own, beside the
    tap and site that signoff needs, with a configuration that judges them
    unless config is false. The generator's refusal passes on as its
    ChannelError."""
    folder = Path(folder)
    with netlist(cell, lines, widths, order):
        cell.layout_plan()
        folder.mkdir(parents=True, exist_ok=True)
        _write(cell, folder)
    _write(tap, folder)
    (folder / "ember_site.lef").write_text(lef.site_text())
    if not config:
        return None
    config = folder / "config.toml"
    config.write_text(f'include = ["{LIMITS}"]\nname = "changed-{folder.name}"\n\n'
                      f'[library]\ncells = ["{cell.NAME}", "{tap.NAME}"]\n'
                      f'layout = "{folder}/{{cell}}.gds"\n'
                      f'schematic = "{folder}/{{cell}}.cdl"\n'
                      f'lef = ["{folder}/{{cell}}.lef", "{folder}/ember_site.lef"]\n'
                      f'tap = "{tap.NAME}"\n')
    return config


CHECKS = ("drc", "lvs")


def judge(config, checks=CHECKS):
    """signoff's drc and lvs on a drawn folder: the failed items of each
    check, empty when all pass. A run that gives no report of a check fails."""
    config = Path(config)
    name = next((line.split("=", 1)[1].strip().strip('"')
                 for line in config.read_text().splitlines() if line.startswith("name =")),
                config.stem)
    report = Path("build/signoff") / name / "report.json"
    report.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "run", str(config), "--only", ",".join(checks)],
                          capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip().splitlines()
    try:
        found = json.loads(report.read_text())["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise ChangeError(f"{config}: no report from signoff ({error}; "
                          f"{said[-1] if said else 'no output'})") from error
    failed = []
    for check in checks:
        if check not in found or not found[check].get("items"):
            raise ChangeError(f"{config}: signoff's report has no {check} items "
                              f"({said[-1] if said else 'no output'})")
        failed += [f"{check} {item['name']}: {item.get('text', '')}"
                   for item in found[check]["items"] if item.get("status") != "pass"]
    return failed


def one_terminal_changes(cell):
    """Every change of one drain, gate or source of a drawn cell to another
    net of the cell or to a new net, as (device, terminal, old net, new line)."""
    with netlist(cell):
        devices = (fadb_core.NETLIST.devices + fadb.NETLIST.devices if cell is fadb
                   else cell.NETLIST.devices)
    nets = sorted({net for device in devices
                   for net in (device.drain, device.gate, device.source)} | {NEW_NET})
    found = []
    for device in devices:
        words = [device.name, device.drain, device.gate, device.source, device.kind]
        for place, terminal in ((1, "drain"), (2, "gate"), (3, "source")):
            for net in nets:
                if net != words[place]:
                    line = words[:place] + [net] + words[place + 1:]
                    found.append((device.name, terminal, words[place], " ".join(line)))
    return found


NEW_NET = "nnew"
PROBE_FIELDS = ["cell", "device", "terminal", "was", "line", "outcome", "said"]


def probe(cell, out, workers=4):
    """Draw every one-terminal change of a cell, then judge each drawn one in
    signoff's drc and lvs; one row per change."""
    rows, drawn = [], []
    for name, terminal, was, line in one_terminal_changes(cell):
        row = {"cell": cell.NAME, "device": name, "terminal": terminal, "was": was,
               "line": line}
        folder = Path(out) / f"{cell.NAME}_{line.replace(' ', '_')}"
        try:
            drawn.append((row, draw(cell, folder, lines={name: line})))
            row["outcome"], row["said"] = "drawn", ""
        except ValueError as error:
            row["outcome"], row["said"] = f"refused ({type(error).__name__})", str(error)
        except Exception as error:
            row["outcome"], row["said"] = f"crashed ({type(error).__name__})", str(error)
        rows.append(row)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        verdicts = list(pool.map(lambda item: judge(item[1]), drawn))
    for (row, _), failed in zip(drawn, verdicts):
        row["outcome"] = "drawn, clean" if not failed else "drawn, failed"
        row["said"] = "; ".join(failed)
    return rows


def summary(rows):
    """Count of each outcome by cell."""
    found = {}
    for row in rows:
        key = (row["cell"], row["outcome"].split(" (")[0])
        found[key] = found.get(key, 0) + 1
    return found


def write(rows, path):
    """The report: a count of each outcome, then every change that was not
    refused, as the summary of a run that draws the rest."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by `{COMMAND}`; do not edit.\n")
        for (cell, outcome), count in sorted(summary(rows).items()):
            handle.write(f"# {cell}: {count} {outcome}\n")
        writer = csv.DictWriter(handle, fieldnames=PROBE_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(row for row in rows if not row["outcome"].startswith("refused"))


COMMAND = "python -m ember.cells.changed"
REPORT = Path("reports/changed_netlists.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Draw every one-terminal "
                                     "change of the drawn cells and judge the drawn ones.")
    parser.add_argument("--out", default="build/changed/probe", help="folder of the runs")
    parser.add_argument("--report", default=str(REPORT), help=f"CSV to write ({REPORT})")
    parser.add_argument("--workers", type=int, default=4, help="signoff runs at once")
    args = parser.parse_args(argv)
    rows = []
    for cell in DRAWN.values():
        print(f"changed: {cell.NAME}: {len(one_terminal_changes(cell))} changes", flush=True)
        rows += probe(cell, args.out, args.workers)
    for (cell, outcome), count in sorted(summary(rows).items()):
        print(f"changed: {cell}: {count} {outcome}")
    write(rows, args.report)
    print(f"changed: wrote {args.report}")
    crashed = [row for row in rows if row["outcome"].startswith(("crashed", "drawn, failed"))]
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
