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
    "prBoundary": (189, 4),
}


def _from_ihp_gdsfactory():
    from ihp.tech import LAYER

    table = {}
    for name, (layer, purpose) in DRAWN.items():
        entry = getattr(LAYER, layer + purpose)
        table[name] = (int(entry.layer), int(entry.datatype))
    return table


def _load():
    try:
        return _from_ihp_gdsfactory(), "ihp-gdsfactory"
    except Exception as error:  # any failure of the package, its import or a layer
        print(f"ember.tech: ihp-gdsfactory layer map unusable ({error!r}), "
              "using the project's own map", file=sys.stderr)
        return dict(OWN_MAP), "ember"


LAYERS, SOURCE = _load()


def layer(name):
    """(layer, datatype) of a drawn layer, by the library's name."""
    if name not in LAYERS:
        raise KeyError(f"ember.tech: no layer named {name!r}")
    return LAYERS[name]
