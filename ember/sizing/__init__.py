"""Transistor sizing of the adders on their extracted layouts"""

from ember.char import CharError


class SizingError(CharError):
    pass
