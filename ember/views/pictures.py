"""Layout pictures for the datasheets"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from ember import cells, kit, template

# the kit's layer colours and patterns
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
PIXELS_PER_UM = 200


class PictureError(RuntimeError):
    pass


def properties():
    path = kit.root() / LAYER_PROPERTIES
    if not path.is_file():
        raise PictureError(f"the kit has no layer properties at {LAYER_PROPERTIES}")
    return path


def draw(gds, png, layers, width_um, height_um):
    """PNG of a cell's layout, all levels shown, scaled to the cell."""
    if not gds.is_file():
        raise PictureError(f"no GDS at {gds}; run make views first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), str(layers), True)
    view.max_hier()
    view.zoom_fit()
    width = max(200, round(width_um * PIXELS_PER_UM))
    height = max(200, round(height_um * PIXELS_PER_UM))
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"KLayout wrote no picture at {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ember.views.pictures")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    folder = out / "pictures"
    folder.mkdir(parents=True, exist_ok=True)
    layers = properties()
    for cell in cells.ALL:
        height = getattr(cell, "HEIGHT", template.ROW_HEIGHT)
        png = folder / f"{cell.NAME}.png"
        draw(out / "gds" / f"{cell.NAME}.gds", png, layers, cell.WIDTH, height)
        print(f"pictures: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
