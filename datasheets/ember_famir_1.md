<!-- Written by `python -m ember.views.datasheet` from the Liberty of `make lib` and the runs of `make benches`; do not edit. -->

# ember_famir_1

Full adder, mirror adder with the carry output matched to the sum. It replaces the kit adder netlist that Yosys and ABC make on sg13g2_stdcell (sg13g2_inv_1, sg13g2_nand2_1, two sg13g2_xnor2_1 and sg13g2_o21ai_1). CO leaves the carry gate through three inverters, where the paper's 28-transistor mirror adder has one, so that it lands with S, which the sum gate makes only after the carry gate has switched. The two extra inverters are the one departure from the paper's cell.

## Function

| Output | Function |
|---|---|
| S | A^B^CI |
| CO | (A*B)+(CI*(A^B)) |

## Pins

| Pin | Direction | Capacitance tt, rise / fall (fF) | Capacitance ss, rise / fall (fF) |
|---|---|---|---|
| A | input | 9.27 / 8.95 | 9.07 / 8.72 |
| B | input | 7.94 / 7.92 | 7.81 / 7.78 |
| CI | input | 6.02 / 6.09 | 5.92 / 5.97 |
| S | output |  |  |
| CO | output |  |  |
| VDD | inout |  |  |
| VSS | inout |  |  |

## Area

| Cell | Sites | Area (um2) |
|---|---|---|
| ember_famir_1 | 32 | 51.61 |
| kit adder netlist, five kit cells | | 50.80 |

## Delays from Liberty

The default arc of each pin is the slowest of its side states, at an input slew of 96.6 ps (a straight ramp from an ideal source) and 5 fF on the output.

| Arc | tt, rise / fall (ps) | ss, rise / fall (ps) |
|---|---|---|
| A to S | 364.2 / 364.1 | 585.2 / 588.3 |
| A to CO | 292.8 / 351.1 | 467.7 / 566.4 |
| B to S | 350.2 / 350.3 | 553.7 / 564.5 |
| B to CO | 298.7 / 332.8 | 478.0 / 528.3 |
| CI to S | 353.3 / 343.0 | 562.7 / 555.7 |
| CI to CO | 283.2 / 338.8 | 452.4 / 541.8 |

Each arc starts from a settled state. After other input histories a delay can be longer, by up to the largest history spread under Delays in context, and a timer using this Liberty does not see that.

## Delays in context

Each input is driven through two ember_inv_1, and each output drives the D input of an ember_latp_1, held closed, and 2 fF of wiring. A delay runs from the 50 % crossing of a reference copy of the last input's driver to the last 50 % crossing of the output, so pulses count. The kit adder netlist runs through the same bench.

The middle nodes of the series stacks keep their charge from one state to the next, so the delay of a transition depends on the states before it. The inputs therefore run through a sequence of 514 states in which every run of three states appears once, so that every transition follows every state, and each figure is taken over every occurrence.

| Figure | ember_famir_1, tt | ember_famir_1, ss | kit adder, tt | kit adder, ss |
|---|---|---|---|---|
| Largest S delay (ps) | 360.7 | 594.1 | 222.3 | 358.1 |
| Largest CO delay (ps) | 341.0 | 567.2 | 193.7 | 306.6 |
| S-to-CO gap, one-state bound (ps) | 75.8 | 128.0 | 117.2 | 192.8 |
| Largest S-to-CO gap seen within one occurrence (ps) | 75.8 | 128.0 | 117.1 | 192.7 |
| Jitter, larger spread of one output (ps) | 203.9 | 331.3 | 151.5 | 243.7 |
| Largest spread of one transition over its histories (ps) | 20.6 | 34.9 | 20.0 | 41.7 |
| Mean power, cell and last driver stages (uW) | 11.5 | 9.3 | 16.3 | 13.1 |

### Gap over the histories

The gap that the specification rows judge is the one-state bound. For each transition it is the later output's largest delay less the other output's smallest, over every occurrence in the sequence, and the bound is the largest of these over the transitions. It covers every pairing of S and CO that one state of history can give, so it is never below the gap seen within one occurrence. Both outputs also depend on the state two steps back, so `make history` runs the same bench over a sequence of 4099 states in which every run of four states appears once, and takes the same bound there.

| Figure | ember_famir_1, tt | ember_famir_1, ss | kit adder, tt | kit adder, ss | Run |
|---|---|---|---|---|---|
| One-state bound (ps) | 75.8 | 128.0 | 117.2 | 192.8 | `make benches` of this build |
| Largest gap seen within one occurrence (ps) | 75.8 | 128.0 | 117.1 | 192.7 | `make benches` of this build |
| Two-state bound (ps) | 75.8 | 128.6 | 117.4 | 193.3 | `make history`, commit 0367179 and commit 0aba456-dirty |
| Largest gap seen within one occurrence, two-state sequence (ps) | 75.8 | 128.0 | 117.3 | 193.2 | `make history`, commit 0367179 and commit 0aba456-dirty |

The transitions of ember_famir_1 with the largest one-state bound, 3 at each corner. Each names the step of the sequence and the state before it for the occurrence of the later output's largest delay and for that of the other output's smallest:

| Corner | Transition (A B CI) | Bound (ps) | Later output (ps), step, after | Other output (ps), step, after | Seen (ps) |
|---|---|---|---|---|---|
| tt | 100 to 110 | 75.8 | S 344.7, 468, 111 | CO 268.9, 468, 111 | 75.8 |
| tt | 111 to 000 | 74.4 | S 284.8, 43, 001 | CO 210.4, 85, 011 | 73.5 |
| tt | 001 to 110 | 74.1 | S 340.9, 264, 010 | CO 266.8, 261, 111 | 71.7 |
| ss | 100 to 110 | 128.0 | S 574.4, 468, 111 | CO 446.4, 468, 111 | 128.0 |
| ss | 111 to 000 | 126.8 | S 476.0, 43, 001 | CO 349.2, 85, 011 | 125.5 |
| ss | 010 to 110 | 125.6 | S 575.3, 358, 111 | CO 449.7, 358, 111 | 125.6 |

The largest history spreads of ember_famir_1, 5 at each corner, each with the state before the transition that gives its smallest and its largest delay:

| Corner | Transition (A B CI) | Output | Smallest (ps), after | Largest (ps), after | Spread (ps) |
|---|---|---|---|---|---|
| tt | 111 to 000 | S | 264.1, 111 | 284.8, 001 | 20.6 |
| tt | 000 to 011 | CO | 256.2, 111 | 273.1, 001 | 17.0 |
| tt | 000 to 111 | S | 156.8, 001 | 172.9, 000 | 16.1 |
| tt | 110 to 100 | S | 311.1, 000 | 326.2, 101 | 15.1 |
| tt | 110 to 100 | CO | 300.0, 000 | 314.8, 101 | 14.8 |
| ss | 111 to 000 | S | 441.1, 111 | 476.0, 001 | 34.9 |
| ss | 000 to 011 | CO | 427.2, 111 | 456.7, 001 | 29.6 |
| ss | 000 to 111 | S | 262.8, 001 | 292.1, 000 | 29.3 |
| ss | 110 to 100 | S | 514.5, 000 | 540.3, 101 | 25.7 |
| ss | 110 to 100 | CO | 499.0, 000 | 524.3, 101 | 25.3 |

## Specification

| Row | Figure | Corner | Limit | Measured | |
|---|---|---|---|---|---|
| famir_gap_tt | fa64_famir.gap_ps | tt | at most 60 ps | 75.8 | missed |
| famir_gap_tt, two-state bound | fa64_famir.gap_ps of `make history` | tt | at most 60 ps | 75.8 | missed |
| famir_gap_ss | fa64_famir.gap_ps | ss | at most 95 ps | 128.0 | missed |
| famir_gap_ss, two-state bound | fa64_famir.gap_ps of `make history` | ss | at most 95 ps | 128.6 | missed |
| famir_jitter_tt | fa64_famir.jitter_ps | tt | at most 75 ps | 203.9 | missed |
| famir_jitter_ss | fa64_famir.jitter_ps | ss | at most 115 ps | 331.3 | missed |
| goal | ember_famir_1.area_um2 | all | at most 45.16 | 51.61 | missed |

## Source of the figures

The pin capacitances and the delays from Liberty come from the files that `make lib` writes. Every other figure comes from `make benches`, which runs the committed decks in `benches/` in ngspice on the netlists of `signoff extract`, both for this cell and for the five kit cells. signoff's spec check runs the same decks again.
