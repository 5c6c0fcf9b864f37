"""Middle of the chain"""

from . import bottom


def twice():
    return 2 * bottom.VALUE
