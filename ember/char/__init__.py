"""Characterisation of the library in ngspice"""


class CharError(RuntimeError):
    pass
