"""A module cut off in the middle of a call"""

from imports_garbled import other

WIDTH = other.width(1.0,
