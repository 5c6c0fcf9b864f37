"""Sizing plans of the cells, one module for each cell that is sized"""

import importlib

from ember.sizing import SizingError


def find(cell):
    """The sizing plan of a cell module, from the plan module of the same name."""
    name = f"{__name__}.{cell.__name__.rsplit('.', 1)[-1]}"
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        raise SizingError(f"{cell.NAME} has no sizing plan") from error
    return module.plan()
