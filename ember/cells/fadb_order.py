# Written by `python -m ember.place ember_fadb_1` (make place); do not edit.
"""Device-group order of ember_fadb_1, from the placement search"""

# seed 1, 20000 looks at an order, the best found at look 584, 7670 orders refused
# Metal2 spans: weak nets 17.640 um, inputs 16.590 um, every net 36.570 um
ORDER = [
    ("co_stage", False, False),
    ("mux", False, False),
    ("pairs", True, True),
    ("stacks", False, False),
    ("sum", True, True),
    ("s_stage", False, False),
]
