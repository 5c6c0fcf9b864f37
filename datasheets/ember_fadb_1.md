<!-- Written by `python -m ember.views.datasheet` from the Liberty of `make lib` and the runs of `make benches`; do not edit. -->

# ember_fadb_1

Full adder, cell DB with a restoring output stage. It replaces the kit adder netlist that Yosys and ABC make on sg13g2_stdcell (sg13g2_inv_1, sg13g2_nand2_1, two sg13g2_xnor2_1 and sg13g2_o21ai_1). The restoring stage, two inverters on each core output, is the one departure from cell DB of the paper.

## Function

| Output | Function |
|---|---|
| S | A^B^CI |
| CO | (A*B)+(CI*(A^B)) |

## Pins

| Pin | Direction | Capacitance tt, rise / fall (fF) | Capacitance ss, rise / fall (fF) |
|---|---|---|---|
| A | input | 16.03 / 8.37 | 15.34 / 8.05 |
| B | input | 14.80 / 8.69 | 14.27 / 8.36 |
| CI | input | 8.90 / 8.90 | 8.96 / 8.95 |
| S | output |  |  |
| CO | output |  |  |
| VDD | inout |  |  |
| VSS | inout |  |  |

## Area

| Cell | Sites | Area (um2) |
|---|---|---|
| ember_fadb_1 | 28 | 45.16 |
| kit adder netlist, five kit cells | | 50.80 |

## Delays from Liberty

The default arc of each pin is the slowest of its side states, at an input slew of 96.6 ps (a straight ramp from an ideal source) and 5 fF on the output.

| Arc | tt, rise / fall (ps) | ss, rise / fall (ps) |
|---|---|---|
| A to S | 442.3 / 438.8 | 838.3 / 843.3 |
| A to CO | 321.1 / 368.0 | 528.8 / 600.1 |
| B to S | 443.2 / 436.7 | 835.8 / 841.7 |
| B to CO | 319.4 / 367.4 | 527.6 / 595.0 |
| CI to S | 247.3 / 193.0 | 390.5 / 301.5 |
| CI to CO | 167.2 / 174.0 | 258.6 / 265.0 |

## Delays in context

Each input is driven through two ember_inv_1, and each output drives the D input of an ember_latp_1, held closed, and 2 fF of wiring. A delay runs from the 50 % crossing of a reference copy of the last input's driver to the last 50 % crossing of the output, so pulses count. The kit adder netlist runs through the same bench.

Some internal nodes of the cell float, so the delay of a transition depends on the states before it. The inputs therefore run through a sequence of 514 states in which every run of three states appears once, so that every transition follows every state, and each figure is taken over every occurrence.

| Figure | ember_fadb_1, tt | ember_fadb_1, ss | kit adder, tt | kit adder, ss |
|---|---|---|---|---|
| Largest S delay (ps) | 469.8 | 908.1 | 222.3 | 358.1 |
| Largest CO delay (ps) | 376.3 | 625.2 | 193.6 | 306.7 |
| Largest S-to-CO gap within one transition (ps) | 218.7 | 350.3 | 117.2 | 192.8 |
| Jitter, larger spread of one output (ps) | 353.4 | 714.2 | 151.5 | 243.7 |
| Largest spread of one transition over its histories (ps) | 202.7 | 464.1 | 19.8 | 42.0 |
| Mean power, cell and last driver stages (uW) | 13.1 | 10.5 | 16.3 | 13.1 |

The same figures over a pattern that takes each transition once, in one order, show how much of them only the full history reveals.

| Figure | ember_fadb_1, tt | ember_fadb_1, ss | kit adder, tt | kit adder, ss |
|---|---|---|---|---|
| Largest S delay (ps) | 469.8 | 908.1 | 220.2 | 354.6 |
| Largest CO delay (ps) | 376.1 | 624.8 | 191.5 | 302.9 |
| Largest S-to-CO gap within one transition (ps) | 123.7 | 323.2 | 115.8 | 190.6 |
| Jitter, larger spread of one output (ps) | 353.2 | 713.3 | 149.3 | 240.1 |
| Mean power, cell and last driver stages (uW) | 12.9 | 10.3 | 16.4 | 13.1 |

The largest history spreads of ember_fadb_1, 5 at each corner, each with the state before the transition that gives its smallest and its largest delay:

| Corner | Transition (A B CI) | Output | Smallest (ps), after | Largest (ps), after | Spread (ps) |
|---|---|---|---|---|---|
| tt | 111 to 110 | S | 125.3, 000 | 327.9, 101 | 202.7 |
| tt | 000 to 001 | S | 122.9, 111 | 275.3, 101 | 152.4 |
| tt | 110 to 010 | CO | 172.7, 000 | 286.0, 110 | 113.2 |
| tt | 000 to 100 | S | 340.7, 101 | 433.0, 111 | 92.3 |
| tt | 001 to 101 | CO | 174.8, 111 | 254.8, 010 | 80.0 |
| ss | 111 to 110 | S | 205.5, 000 | 669.6, 101 | 464.1 |
| ss | 000 to 001 | S | 199.1, 111 | 557.6, 101 | 358.5 |
| ss | 110 to 010 | CO | 292.3, 000 | 476.0, 110 | 183.7 |
| ss | 000 to 100 | S | 558.2, 101 | 721.3, 111 | 163.1 |
| ss | 001 to 101 | CO | 297.4, 111 | 433.8, 010 | 136.4 |

## Swing

| Figure | tt | ss |
|---|---|---|
| Highest settled H with A and B low (% of VDD) | 35.7 | 37.6 |
| Lowest settled HB with A and B high (% of VDD) | 65.4 | 63.0 |
| Lowest high of the fourth sum of a chain (% of VDD) | 100.0 | 100.0 |
| Highest low of the fourth sum of a chain (% of VDD) | 0.0 | 0.0 |
| Largest delay to the fourth sum of a chain (ps) | 931.4 | 1553.4 |

## Current between the input drivers

A and CI reach source and drain terminals of the core, so a driver can send current through the cell into another driver. This current does not pass through the cell's VDD, so Liberty leakage leaves it out. The table gives its mean over the last nanosecond of a 5 ns hold of each input state, for the way into the state that gives the most, and H and HB at the end of the hold. They decay from their weak levels over hundreds of nanoseconds, so the current falls with them.

| A B CI | tt: between drivers (uA), H and HB (% of VDD) | ss: between drivers (uA), H and HB (% of VDD) |
|---|---|---|
| 0 0 0 | 0.000, 34.5, 100.0 | 0.000, 35.8, 100.0 |
| 0 0 1 | 0.543, 35.7, 100.0 | 0.364, 37.6, 100.0 |
| 0 1 0 | 0.000, 100.0, 0.0 | 0.000, 100.0, 0.0 |
| 0 1 1 | 0.000, 100.0, 0.0 | 0.001, 100.0, 0.0 |
| 1 0 0 | 0.004, 100.0, 0.0 | 0.005, 100.0, 0.0 |
| 1 0 1 | 0.004, 100.0, 0.0 | 0.005, 100.0, 0.0 |
| 1 1 0 | 0.358, 0.0, 65.4 | 0.273, 0.0, 63.0 |
| 1 1 1 | 0.000, 0.0, 100.0 | 0.000, 0.0, 97.4 |

## Specification

| Row | Figure | Corner | Limit | Measured | |
|---|---|---|---|---|---|
| fadb_gap_tt | fa64_fadb.gap_ps | tt | at most 60 ps | 218.7 | missed |
| fadb_gap_ss | fa64_fadb.gap_ps | ss | at most 95 ps | 350.3 | missed |
| fadb_jitter_tt | fa64_fadb.jitter_ps | tt | at most 75 ps | 353.4 | missed |
| fadb_jitter_ss | fa64_fadb.jitter_ps | ss | at most 115 ps | 714.2 | missed |
| fadb_gap_stretch | fa64_fadb.gap_ps | tt | at most 30 ps | 218.7 | stretch, missed |
| fadb_jitter_stretch | fa64_fadb.jitter_ps | tt | at most 37 ps | 353.4 | stretch, missed |
| xor4t_low_level | module1.h_low_pct | tt | at most 10 % of VDD | 35.7 | stretch, missed |
| xor4t_low_level | module1.h_low_pct | ss | at most 10 % of VDD | 37.6 | stretch, missed |
| xnor4t_high_level | module1.hb_high_pct | tt | at least 90 % of VDD | 65.4 | stretch, missed |
| xnor4t_high_level | module1.hb_high_pct | ss | at least 90 % of VDD | 63.0 | stretch, missed |
| chain_sum_high | chain4_fadb.s4_high_pct | tt | at least 90 % of VDD | 100.0 | met |
| chain_sum_high | chain4_fadb.s4_high_pct | ss | at least 90 % of VDD | 100.0 | met |
| chain_sum_low | chain4_fadb.s4_low_pct | tt | at most 10 % of VDD | 0.0 | met |
| chain_sum_low | chain4_fadb.s4_low_pct | ss | at most 10 % of VDD | 0.0 | met |
| goal | ember_fadb_1.area_um2 | all | at most 45.16 | 45.16 | met |

## Source of the figures

The pin capacitances and the delays from Liberty come from the files that `make lib` writes. Every other figure comes from `make benches`, which runs the committed decks in `benches/` in ngspice on the netlists of `signoff extract`, both for this cell and for the five kit cells. signoff's spec check runs the same decks again.
