"""Bench decks with the models and extracted cells of a corner"""

import os
import subprocess
from pathlib import Path

from ember.benches import BenchError, decks
from ember.char.corners import model_lines

EXTRACTED = Path("build/extracted")
KIT_EXTRACTED = Path("build/kitadder")
REFERENCE_EXTRACTED = Path("build/reference/extracted")


def write(folder):
    """Write the committed decks into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for deck in decks.decks().values():
        path = folder / f"{deck.name}.sp"
        path.write_text(decks.text(deck))
        print(f"benches: {path}")


def netlists(deck):
    """Extracted netlists of the cells that a deck instantiates."""
    found = [EXTRACTED / f"{cell}.spice" for cell in deck.cells]
    found += [KIT_EXTRACTED / f"{cell}.spice" for cell in deck.kit]
    found += [REFERENCE_EXTRACTED / f"{cell}.spice" for cell in deck.reference]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise BenchError(f"{deck.name}: no extracted netlist {', '.join(missing)}; run make "
                         "extract first")
    return found


def own_deck(deck, corner):
    """The committed deck with the characteriser's models, corner and cells."""
    lines = decks.text(deck).splitlines()
    header = [*model_lines(corner), f".param vdd={corner.vdd:g}"]
    header += [f".include {path.resolve()}" for path in netlists(deck)]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def commit():
    """The checked-out commit, marked when tracked files differ from it."""
    # without optional locks git status leaves the index alone, which
    # another process in the same tree may be writing
    quiet = {**os.environ, "GIT_OPTIONAL_LOCKS": "0"}
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True,
                              text=True, check=True, env=quiet).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True, env=quiet).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"cannot name the commit ({error})") from error
    return f"{head}-dirty" if changed.strip() else head
