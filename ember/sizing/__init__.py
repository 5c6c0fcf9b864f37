"""Transistor sizing of the adders on schematics"""

from ember.char import CharError


class SizingError(CharError):
    pass
