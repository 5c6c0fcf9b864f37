"""Write every view of the library"""

import argparse
import shutil
import sys
from pathlib import Path

from ember import cells, tech
from ember.views import cdl, gds, lef, verilog

COMMITTED = ("cdl", "lef", "verilog")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ember.views")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--commit", action="store_true",
                        help="copy the built cdl, lef and verilog views into the tree")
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
        if cell.ROW:
            (folders["verilog"] / f"{cell.NAME}.v").write_text(verilog.text(cell))

    if args.commit:
        for name in COMMITTED:
            target = Path(name)
            target.mkdir(exist_ok=True)
            for path in sorted(folders[name].iterdir()):
                shutil.copyfile(path, target / path.name)
                print(f"views: {target / path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
