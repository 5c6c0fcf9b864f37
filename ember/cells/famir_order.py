# Written by `python -m ember.place ember_famir_1` (make place); do not edit.
"""Device-group order of ember_famir_1, from the placement search"""

# seed 1, 20000 looks at an order, the best found at look 1, 19822 orders refused
# Metal2 spans: weak nets 17.040 um, inputs 23.130 um, every net 41.970 um
ORDER = [
    ("s_inverter", False, False),
    ("sum_series", True, True),
    ("sum_parallel", False, False),
    ("carry_parallel", False, False),
    ("carry_series", False, False),
    ("co_first", True, True),
    ("co_second", True, True),
    ("co_inverter", True, True),
]
