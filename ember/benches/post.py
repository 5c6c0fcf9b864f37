"""Figures of a bench run that signoff made"""

import os
import sys
from pathlib import Path

from ember.benches import BenchError, decks, figures
from ember.sizing.bench import WAVE


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    every = decks.decks()
    if len(argv) != 1 or argv[0] not in figures.MEASURES:
        print(f"usage: python -m ember.benches.post {{{','.join(sorted(figures.MEASURES))}}}",
              file=sys.stderr)
        return 2
    name = argv[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"post {name}: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 2

    # measure the waveform that the deck wrote into the run folder
    deck = every[name]
    try:
        wave = figures.wave_of(folder / WAVE, deck)
        found, table = figures.MEASURES[name](wave, deck, vdd)
        if name in figures.HISTORY_BENCHES:
            figures.write_history(folder / figures.HISTORY, figures.history_rows(table))
            figures.write_gaps(folder / figures.GAPS, figures.gap_rows(table))
    except BenchError as error:
        print(f"post {name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
