"""Testbenches of the specification figures"""

from ember.char import CharError


class BenchError(CharError):
    pass
