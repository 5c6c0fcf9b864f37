"""Write every view of the library"""

import argparse
import sys
from pathlib import Path

from ember import cells, tech
from ember.cells import changed
from ember.views import cdl, gds, lef

COMMITTED = ("cdl", "lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ember.views")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    print(f"views: layer map from {tech.SOURCE}")

    folders = {name: out / "views" / name for name in COMMITTED}
    folders["gds"] = out / "gds"
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    (folders["lef"] / "ember_site.lef").write_text(lef.site_text())
    for cell in cells.ALL:
        print(f"views: {cell.NAME}")
        canvas = gds.write(cell, folders["gds"] / f"{cell.NAME}.gds")
        (folders["cdl"] / f"{cell.NAME}.cdl").write_text(cdl.text(cell))
        if cell.ROW:
            (folders["lef"] / f"{cell.NAME}.lef").write_text(lef.text(cell, canvas))

    # reference cells beside the tap, in the form that signoff/candidate.toml reads
    for cell in cells.REFERENCES:
        print(f"views: {cell.NAME}, into {out / 'reference'}")
        changed.draw(cell, out / "reference", config=False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
