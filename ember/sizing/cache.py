"""Cache of sizing runs"""

import functools
import hashlib
import inspect
import json
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from ember.char import measure as char_measure
from ember.char.corners import spiceinit
from ember.sizing import SizingError, timing

# form of a stored entry; a new form never reads an old entry
FORMAT = 1
ENTRY = "{key}.json"
NOTE = "cached.txt"

# a .lib line that names a file (path and section), and an include line
LIB_FILE = re.compile(r"^\s*\.lib\s+(\S+)\s+\S+", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.IGNORECASE)


def digest(data):
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()


@functools.cache
def ngspice_version():
    """The version line of the ngspice on PATH (ngspice -v)."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    lines = [line.strip(" *") for line in (result.stdout + result.stderr).splitlines()]
    found = [line for line in lines if line.startswith("ngspice-")]
    if result.returncode != 0 or not found:
        raise SizingError(f"ngspice -v gave no version line (exit {result.returncode})")
    return found[0]


def _version(command, pattern, name):
    """The first line of a tool's version output that matches pattern."""
    if shutil.which(command[0]) is None:
        raise SizingError(f"{name} is not on PATH")
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = [line.strip() for line in (result.stdout + result.stderr).splitlines()
             if re.fullmatch(pattern, line.strip())]
    if result.returncode != 0 or not found:
        raise SizingError(f"{' '.join(command)} gave no version line (exit {result.returncode})")
    return found[0]


@functools.cache
def magic_version():
    """The version of the Magic on PATH (magic --version), which signoff
    extract runs."""
    return _version(["magic", "--version"], r"[0-9]+\.[0-9]+\.[0-9]+", "magic")


@functools.cache
def signoff_version():
    """The version line of the signoff on PATH (signoff --version)."""
    return _version(["signoff", "--version"], r"signoff \S+", "signoff")


def file_digest(path):
    try:
        status = Path(path).stat()
    except OSError as error:
        raise SizingError(f"cannot read the model file {path}: {error}") from error
    return _file_digest(Path(path), status.st_mtime_ns, status.st_size)


# Keep each digest for as long as the file keeps its time and size, so that
# the compact models, a few MB, are read once a run.
@functools.cache
def _file_digest(path, modified, size):
    try:
        return digest(path.read_bytes())
    except OSError as error:
        raise SizingError(f"cannot read the model file {path}: {error}") from error


def _unquote(text):
    return text.strip("'\"")


def model_files(deck, init):
    """Kit files that a deck loads: those that its .lib lines name, every file
    that they include in turn, and the compact models that the .spiceinit
    text init loads."""
    queue = [Path(os.path.expandvars(_unquote(match.group(1))))
             for match in map(LIB_FILE.match, deck.splitlines()) if match]
    if not queue:
        raise SizingError("the deck names no model library in a .lib line")
    found = []
    while queue:
        path = queue.pop(0)
        if path in found:
            continue
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise SizingError(f"cannot read the model file {path}: {error}") from error
        found.append(path)
        for line in text.splitlines():
            match = LIB_FILE.match(line) or INCLUDE.match(line)
            if match:
                queue.append(path.parent / os.path.expandvars(_unquote(match.group(1))))
    found += [Path(match.group(1)) for match in map(OSDI.match, init.splitlines()) if match]
    return found


def models_digest(deck, init):
    return digest("\n".join(f"{path} {file_digest(path)}" for path in model_files(deck, init)))


@functools.cache
def measuring_digest():
    """Digest of the code that turns a waveform into a Table, because an
    entry holds the Table and not the waveform."""
    return digest("".join(inspect.getsource(module) for module in (timing, char_measure)))


def table_data(table):
    def state(value):
        return None if value is None else list(value)

    return {"inputs": list(table.inputs), "outputs": list(table.outputs),
            "power": table.power,
            "steps": [{"number": step.number, "before": state(step.before),
                       "after": state(step.after), "history": state(step.history),
                       "earlier": state(step.earlier), "reference": step.reference, "delays": dict(step.delays),
                       "moved": sorted(step.moved)} for step in table.steps]}


def table_from(data):
    def state(value):
        if value is None:
            return None
        if not isinstance(value, list) or any(level not in (0, 1) for level in value):
            raise ValueError(f"{value!r} is no state")
        return tuple(value)

    def number(value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{value!r} is no number")
        return float(value)

    outputs = list(data["outputs"])
    steps = []
    for entry in data["steps"]:
        delays = {output: None if entry["delays"][output] is None
                  else number(entry["delays"][output]) for output in outputs}
        if set(entry["delays"]) != set(outputs):
            raise ValueError(f"step {entry['number']} times {sorted(entry['delays'])}")
        steps.append(timing.Step(int(entry["number"]), state(entry["before"]),
                                 state(entry["after"]), number(entry["reference"]), delays,
                                 set(entry["moved"]), state(entry["history"]),
                                 state(entry["earlier"])))
    return timing.Table(list(data["inputs"]), outputs, steps, number(data["power"]))


class Cache:
    """Tables of finished runs under folder, one file each, keyed by the text
    of the deck, the ngspice version line, the kit model files and the
    measuring code."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.lock = threading.Lock()
        self.hits = 0
        self.runs = 0

    def describe(self):
        return (f"{len(list(self.folder.glob(ENTRY.format(key='*'))))} entries, "
                f"{ngspice_version()}, measuring code {measuring_digest()[:12]}")

    def key(self, deck, extra=None):
        """The entry's name and what it is keyed by. extra holds what the
        deck does not: for a deck on an extracted netlist, the candidate's
        widths, order and drawn files and the versions of Magic and signoff.
        A deck of no simulation (a check of a drawn layout) names no models
        and is keyed by extra and its text alone."""
        parts = {"format": FORMAT, "deck": digest(deck)}
        if extra is not None:
            parts["extra"] = extra
        if extra is None or any(map(LIB_FILE.match, deck.splitlines())):
            init = spiceinit()
            parts.update({"ngspice": ngspice_version(), "models": models_digest(deck, init),
                          "spiceinit": digest(init), "measuring": measuring_digest()})
        return digest(json.dumps(parts, sort_keys=True)), parts

    def path(self, key):
        return self.folder / ENTRY.format(key=key)

    def load(self, deck, extra=None):
        """The Table of an earlier run of deck, or None. A garbled entry
        stops the run, because a run must never go on from a result that
        cannot be trusted."""
        data = self.load_data(deck, extra)
        if data is None:
            return None
        try:
            return table_from(data)
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise SizingError(f"the cache entry {self.path(self.key(deck, extra)[0])} is "
                              f"garbled ({error}); delete it to run the deck again") from error

    def load_data(self, deck, extra=None):
        """The data stored for deck, or None."""
        key, parts = self.key(deck, extra)
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            if entry["key"] != parts:
                raise ValueError("its key does not match the deck")
            if entry["check"] != digest(json.dumps(entry["table"], sort_keys=True)):
                raise ValueError("its check digest does not match its table")
            data = entry["table"]
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise SizingError(f"the cache entry {path} is garbled ({error}); delete it to run "
                              "the deck again") from error
        with self.lock:
            self.hits += 1
        return data

    def store(self, deck, table, extra=None):
        """Keep the Table of a finished run; the entry appears whole or not
        at all, so a stopped run leaves no part of one."""
        path = self.store_data(deck, table_data(table), extra)
        with self.lock:
            self.runs += 1
        return path

    def store_data(self, deck, data, extra=None):
        key, parts = self.key(deck, extra)
        entry = {"key": parts, "table": data, "check": digest(json.dumps(data, sort_keys=True))}
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.path(key)
        partial = path.with_name(f"{path.name}.{threading.get_ident()}.part")
        partial.write_text(json.dumps(entry, sort_keys=True) + "\n")
        os.replace(partial, path)
        return path
