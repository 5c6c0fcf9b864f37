# Written by `python -m ember.place ember_famir_plain` (make place); do not edit.
"""Device-group order of ember_famir_plain, from the placement search"""

# seed 1, 20000 looks at an order, the best found at look 12470, 19737 orders refused
# Metal2 spans: weak nets 15.510 um, inputs 25.470 um, every net 40.980 um
ORDER = [
    ("carry_series", True, True),
    ("carry_parallel", True, True),
    ("co_inverter", False, False),
    ("sum_parallel", True, True),
    ("sum_series", False, False),
    ("s_inverter", True, True),
]
