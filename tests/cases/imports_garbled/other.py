"""The module that the broken one imports"""


def width(value):
    return value
