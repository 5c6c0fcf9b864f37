# Written by `python -m ember.sizing` (make size); do not edit.
"""Widths of ember_famir_1 in um, from the sizing loop"""

# the loop on extracted netlists of ember_famir_1: famir_stage (reports/sizing_*.csv), extracted 13efb2bd8f8d

GATES = {
    "MC1": 0.41, "MC2": 0.31, "MC3": 0.31, "MC4": 0.41,
    "MC5": 0.31, "MC6": 0.41, "MC7": 0.51, "MC8": 0.31,
    "MC9": 0.71, "MC10": 0.31, "MS1": 0.31, "MS2": 0.31,
    "MS3": 0.31, "MS4": 0.31, "MS5": 0.31, "MS6": 0.31,
    "MS7": 0.31, "MS8": 0.41, "MS9": 0.31, "MS10": 0.31,
    "MS11": 0.31, "MS12": 0.31, "MS13": 0.31, "MS14": 0.41,
}

OUTPUT = {
    "MI1": 0.31, "MI2": 0.51, "MI7": 0.31, "MI8": 0.31,
}

CHAIN = {
    "MI3": 0.31, "MI4": 0.45, "MI5": 0.31, "MI6": 0.35,
}
