"""Agreement of the project's bench figures with signoff's"""

import json
import tomllib
from pathlib import Path

from ember.benches import BenchError

SHARE = 0.05
FLOOR_PS = 2.0
LIMITS = (Path("signoff/central.limits.toml"), Path("signoff/ember.limits.toml"))


def tolerance(own, theirs):
    """5 % of the smaller value or 2 ps, whichever is larger."""
    return max(SHARE * min(abs(own), abs(theirs)), FLOOR_PS)


def agrees(own, theirs):
    return abs(own - theirs) <= tolerance(own, theirs)


def _read(path, what):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"no {what} at {path} ({error.strerror})") from error
    except ValueError as error:
        raise BenchError(f"cannot read the {what} {path}: {error}") from error


def rows(figure, limits=LIMITS):
    """{corner: row name} of the specification rows that judge a figure at
    one corner only, as signoff reports a row's value under its name."""
    found = {}
    for path in limits:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BenchError(f"no limits at {path} ({error.strerror})") from error
        for row in tomllib.loads(text).get("spec", []):
            corners = row.get("corners", [])
            if row.get("figure") == figure and len(corners) == 1 and not row.get("stretch"):
                found[corners[0]] = row["name"]
    if not found:
        raise BenchError(f"no specification row judges {figure} at one corner")
    return found


def signoff_figures(path, figure, limits=LIMITS):
    """{corner: value} of one bench figure in a signoff report."""
    report = _read(path, "report")
    values = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(values, dict):
        raise BenchError(f"{path} holds no figures")
    found = {}
    for corner, name in rows(figure, limits).items():
        key = f"spec.{name}"
        if key not in values:
            raise BenchError(f"{path} holds no {key}, the row of {figure} at {corner}")
        found[corner] = float(values[key])
    return found


def own_figures(path, bench, figure):
    """{corner: value} of one figure of `make benches`."""
    results = _read(path, "bench results")
    try:
        return {corner: run["figures"][figure] for corner, run in results[bench].items()}
    except (KeyError, TypeError) as error:
        raise BenchError(f"{path} holds no {bench}.{figure} ({error})") from error
