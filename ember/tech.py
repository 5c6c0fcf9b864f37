"""Layer map"""

import sys

# every layer that the cells draw, by the kit's layer and purpose names
DRAWN = {
    "Activ": ("Activ", "drawing"),
    "GatPoly": ("GatPoly", "drawing"),
    "Cont": ("Cont", "drawing"),
    "NWell": ("NWell", "drawing"),
    "pSD": ("pSD", "drawing"),
    "Metal1": ("Metal1", "drawing"),
    "Metal1pin": ("Metal1", "pin"),
    "Metal1text": ("Metal1", "text"),
    "Via1": ("Via1", "drawing"),
    "Metal2": ("Metal2", "drawing"),
    "Metal2pin": ("Metal2", "pin"),
    "Metal2text": ("Metal2", "text"),
    "prBoundary": ("prBoundary", "boundary"),
}

# the kit's numbers, from the layer table of the SG13G2 layout rules
OWN_MAP = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1pin": (8, 2),
    "Metal1text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2pin": (10, 2),
    "Metal2text": (10, 25),
    "prBoundary": (189, 4),
}


def _active_pdk():
    """The ihp-gdsfactory PDK, made the active gdsfactory PDK unless it is already."""
    import gdsfactory as gf
    import ihp

    try:
        active = gf.get_active_pdk()
    except Exception:  # no PDK is active, or the PDK that the environment names is absent
        active = None
    if active is None or active.name != ihp.PDK.name:
        ihp.PDK.activate()
    return ihp.PDK


def _from_ihp_gdsfactory():
    """Layer numbers and gdsfactory layers, by the library's names."""
    layers = _active_pdk().layers
    table = {}
    specs = {}
    for name, (layer, purpose) in DRAWN.items():
        entry = getattr(layers, layer + purpose)
        table[name] = (int(entry.layer), int(entry.datatype))
        specs[name] = entry
    return table, specs


def _load():
    try:
        table, specs = _from_ihp_gdsfactory()
        return table, specs, "ihp-gdsfactory"
    except Exception as error:  # any failure of the package, its import or a layer
        print(f"ember.tech: ihp-gdsfactory layer map unusable ({error!r}), "
              "drawing through klayout.db on the project's own map", file=sys.stderr)
        return dict(OWN_MAP), {}, "ember"


LAYERS, SPECS, SOURCE = _load()


def layer(name):
    """(layer, datatype) of a drawn layer, by the library's name."""
    if name not in LAYERS:
        raise KeyError(f"ember.tech: no layer named {name!r}")
    return LAYERS[name]


def spec(name):
    """The active ihp-gdsfactory PDK's layer for a drawn layer."""
    if name not in SPECS:
        raise KeyError(f"ember.tech: no gdsfactory layer named {name!r} (layer map from {SOURCE})")
    return SPECS[name]
