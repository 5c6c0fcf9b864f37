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
| A | input | 18.77 / 9.73 | 17.79 / 9.38 |
| B | input | 16.06 / 9.07 | 15.33 / 8.63 |
| CI | input | 7.27 / 7.27 | 7.34 / 7.33 |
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
| A to S | 444.5 / 445.6 | 798.6 / 851.3 |
| A to CO | 372.5 / 416.4 | 616.9 / 678.7 |
| B to S | 442.8 / 443.5 | 792.8 / 849.5 |
| B to CO | 370.9 / 414.9 | 615.5 / 673.0 |
| CI to S | 251.4 / 188.2 | 399.1 / 292.7 |
| CI to CO | 181.2 / 187.7 | 285.3 / 293.3 |

## Delays in context

Each input is driven through two ember_inv_1, and each output drives the D input of an ember_latp_1, held closed, and 2 fF of wiring. One pattern visits all 64 input transitions. A delay runs from the 50 % crossing of a reference copy of the last input's driver to the last 50 % crossing of the output, so pulses count. The kit adder netlist runs through the same bench.

| Figure | ember_fadb_1, tt | ember_fadb_1, ss | kit adder, tt | kit adder, ss |
|---|---|---|---|---|
| Largest S delay (ps) | 476.0 | 915.9 | 220.2 | 354.6 |
| Largest CO delay (ps) | 429.5 | 710.9 | 191.5 | 302.9 |
| Largest S-to-CO gap within one transition (ps) | 90.9 | 233.1 | 115.8 | 190.6 |
| Jitter, larger spread of one output (ps) | 368.8 | 736.5 | 149.3 | 240.1 |
| Mean power, cell and last driver stages (uW) | 13.3 | 10.7 | 16.4 | 13.1 |

## Swing

| Figure | tt | ss |
|---|---|---|
| Highest settled H with A and B low (% of VDD) | 36.1 | 38.0 |
| Lowest settled HB with A and B high (% of VDD) | 65.0 | 62.7 |
| Lowest high of the fourth sum of a chain (% of VDD) | 100.0 | 100.0 |
| Highest low of the fourth sum of a chain (% of VDD) | 0.0 | 0.0 |
| Largest delay to the fourth sum of a chain (ps) | 1038.8 | 1737.8 |

## Current between the input drivers

A and CI reach source and drain terminals of the core, so a driver can send current through the cell into another driver. This current does not pass through the cell's VDD, so Liberty leakage leaves it out. The table gives its mean over the last nanosecond of a 5 ns hold of each input state, for the way into the state that gives the most, and H and HB at the end of the hold. They decay from their weak levels over hundreds of nanoseconds, so the current falls with them.

| A B CI | tt: between drivers (uA), H and HB (% of VDD) | ss: between drivers (uA), H and HB (% of VDD) |
|---|---|---|
| 0 0 0 | 0.002, 35.0, 100.0 | 0.002, 36.6, 100.0 |
| 0 0 1 | 0.603, 36.1, 100.0 | 0.396, 38.0, 100.0 |
| 0 1 0 | 0.000, 100.0, 0.0 | 0.000, 100.0, 0.0 |
| 0 1 1 | 0.000, 100.0, 0.0 | 0.001, 100.0, 0.0 |
| 1 0 0 | 0.004, 100.0, 0.0 | 0.005, 100.0, 0.0 |
| 1 0 1 | 0.004, 100.0, 0.0 | 0.005, 100.0, 0.0 |
| 1 1 0 | 0.380, 0.0, 65.0 | 0.283, 0.0, 62.7 |
| 1 1 1 | 0.000, 0.0, 88.3 | 0.000, 0.0, 85.9 |

## Specification

| Row | Figure | Corner | Limit | Measured | |
|---|---|---|---|---|---|
| fadb_gap_tt | fa64_fadb.gap_ps | tt | at most 60 ps | 90.9 | missed |
| fadb_gap_ss | fa64_fadb.gap_ps | ss | at most 95 ps | 233.1 | missed |
| fadb_jitter_tt | fa64_fadb.jitter_ps | tt | at most 75 ps | 368.8 | missed |
| fadb_jitter_ss | fa64_fadb.jitter_ps | ss | at most 115 ps | 736.5 | missed |
| fadb_gap_stretch | fa64_fadb.gap_ps | tt | at most 30 ps | 90.9 | stretch, missed |
| fadb_jitter_stretch | fa64_fadb.jitter_ps | tt | at most 37 ps | 368.8 | stretch, missed |
| xor4t_low_level | module1.h_low_pct | tt | at most 10 % of VDD | 36.1 | stretch, missed |
| xor4t_low_level | module1.h_low_pct | ss | at most 10 % of VDD | 38.0 | stretch, missed |
| xnor4t_high_level | module1.hb_high_pct | tt | at least 90 % of VDD | 65.0 | stretch, missed |
| xnor4t_high_level | module1.hb_high_pct | ss | at least 90 % of VDD | 62.7 | stretch, missed |
| chain_sum_high | chain4_fadb.s4_high_pct | tt | at least 90 % of VDD | 100.0 | met |
| chain_sum_high | chain4_fadb.s4_high_pct | ss | at least 90 % of VDD | 100.0 | met |
| chain_sum_low | chain4_fadb.s4_low_pct | tt | at most 10 % of VDD | 0.0 | met |
| chain_sum_low | chain4_fadb.s4_low_pct | ss | at most 10 % of VDD | 0.0 | met |
| goal | ember_fadb_1.area_um2 | all | at most 45.16 | 45.16 | met |

## Source of the figures

The pin capacitances and the delays from Liberty come from the files that `make lib` writes. Every other figure comes from `make benches`, which runs the committed decks in `benches/` in ngspice on the netlists of `signoff extract`, both for this cell and for the five kit cells. signoff's spec check runs the same decks again.
