"""Corners of the specification"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ember import kit
from ember.char import CharError

# the locked limits hold the corners; the project never restates them
LIMITS = Path("signoff/central.limits.toml")
MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str

    @property
    def library(self):
        """Liberty library name, from the file name that the limits give."""
        return Path(self.liberty).stem


def load(limits=LIMITS, names=None):
    """The corners of a limits file, in its order, or those named."""
    try:
        config = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read the corners of {limits}: {error}") from error
    corners = []
    for entry in config.get("corner", []):
        try:
            libs = entry["lib"]
            if len(libs) != 1:
                raise CharError(f"{limits}: corner {entry['name']} names {len(libs)} Liberty files, "
                                "not one")
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), libs[0]))
        except KeyError as error:
            raise CharError(f"{limits}: a corner lacks {error}") from error
    if names is not None:
        missing = set(names) - {corner.name for corner in corners}
        if missing:
            raise CharError(f"{limits} has no corner {', '.join(sorted(missing))}")
        corners = [corner for corner in corners if corner.name in names]
    if not corners:
        raise CharError(f"{limits} holds no corner")
    return corners


def pdk():
    try:
        path = kit.root()
    except kit.KitError as error:
        raise CharError(str(error)) from error
    if not (path / MODEL_LIBRARY).is_file():
        raise CharError(f"no ngspice models at {path / MODEL_LIBRARY}; set PDK_ROOT")
    return path


def model_lines(corner, portable=False):
    """Deck lines that load the kit's low-voltage MOS models at a corner.
    A portable deck names the kit through $PDK_ROOT, which ngspice expands,
    so that a committed deck holds no path of this machine."""
    library = f"$PDK_ROOT/{kit.KIT}/{MODEL_LIBRARY}" if portable else pdk() / MODEL_LIBRARY
    return [f".lib {library} mos_{corner.process}",
            f".temp {corner.temp:g}"]


def spiceinit():
    """The characteriser's own .spiceinit: one thread and the kit's compact models."""
    folder = pdk() / "libs.tech/ngspice/osdi"
    lines = ["* Written by the ember-carry characteriser",
             "set num_threads=1",
             "set ng_nomodcheck",
             "set wr_singlescale",
             "set wr_vecnames"]
    lines += [f"osdi {folder / name}" for name in OSDI]
    return "\n".join(lines) + "\n"
