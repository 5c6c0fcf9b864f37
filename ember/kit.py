"""Process kit"""

import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"
RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class KitError(RuntimeError):
    pass


def root(kit=KIT):
    """Folder of a kit under PDK_ROOT."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk_root / kit
    if kit != KIT:
        raise KitError(f"the library is drawn for {KIT}, not {kit!r}")
    if not path.is_dir():
        raise KitError(f"no kit {kit!r} under PDK_ROOT ({pdk_root})")
    return path


def rules(kit=KIT):
    """The kit's DRC rule values, by rule name with '_' for '.' (M1_b)."""
    path = root(kit) / RULES
    if not path.is_file():
        raise KitError(f"the kit {kit!r} has no rule table at {RULES}")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError(f"cannot read the rule table of {kit!r}: {error}") from error
