# Written by `python -m ember.sizing` (make size); do not edit.
"""Widths of ember_fadb_1 in um, from the sizing loop"""

# the loop on extracted netlists: module1, fadb and stage (reports/sizing_*.csv), extracted 84ca2b993587

CORE = {
    "MD1": 0.41, "MD2": 0.31, "MD3": 0.31, "MD4": 0.51,
    "MD5": 0.31, "MD6": 0.41, "MD7": 0.41, "MD8": 0.41,
    "MB1": 0.31, "MB2": 0.41, "MB3": 0.31, "MB4": 0.31,
    "MM1": 0.31, "MM2": 0.31, "MM3": 0.31, "MM4": 0.31,
}

STAGE = {
    "MS1": 0.50, "MS2": 0.50, "MS3": 0.70, "MS4": 0.90,
    "MS5": 0.51, "MS6": 0.31, "MS7": 0.70, "MS8": 0.90,
}
