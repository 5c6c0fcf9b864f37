<!-- Written by `python -m ember.views.datasheet` from the Liberty of `make lib` and the runs of `make bound` and `make benches`; do not edit. -->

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
| A | input | 16.61 / 9.44 | 16.05 / 9.20 |
| B | input | 15.10 / 8.25 | 14.55 / 7.80 |
| CI | input | 9.01 / 9.01 | 9.05 / 9.03 |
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
| A to S | 447.5 / 432.5 | 850.6 / 827.2 |
| A to CO | 296.5 / 375.9 | 483.5 / 615.5 |
| B to S | 457.6 / 434.6 | 857.0 / 830.6 |
| B to CO | 298.3 / 381.2 | 486.7 / 615.2 |
| CI to S | 241.4 / 195.0 | 379.5 / 303.8 |
| CI to CO | 154.9 / 180.8 | 236.8 / 276.6 |

Each arc starts from a settled state. After other input histories a delay can be longer, by up to the largest history spread under Delays in context, and a timer using this Liberty does not see that.

The ss Liberty does not bound ember_fadb_1 on slow silicon below 125 C: at 1.08 V and 25 C, A to S rising with B low and CI high takes 1793.3 ps against 850.6 ps, and 7 of its 36 arcs exceed the ss default arc by more than 5 % or 2 ps (`make bound` of this build).

## Delays in context

Each input is driven through two ember_inv_1, and each output drives the D input of an ember_latp_1, held closed, and 2 fF of wiring. A delay runs from the 50 % crossing of a reference copy of the last input's driver to the last 50 % crossing of the output, so pulses count. The kit adder netlist runs through the same bench.

Some internal nodes of the cell float, so the delay of a transition depends on the states before it. The inputs therefore run through a sequence of 514 states in which every run of three states appears once, so that every transition follows every state, and each figure is taken over every occurrence.

| Figure | ember_fadb_1, tt | ember_fadb_1, ss | kit adder, tt | kit adder, ss |
|---|---|---|---|---|
| Largest S delay (ps) | 465.9 | 894.7 | 222.3 | 358.1 |
| Largest CO delay (ps) | 388.9 | 646.5 | 193.7 | 306.6 |
| S-to-CO gap, one-state bound (ps) | 223.5 | 354.7 | 117.2 | 192.8 |
| Largest S-to-CO gap seen within one occurrence (ps) | 223.5 | 353.8 | 117.1 | 192.7 |
| Jitter, larger spread of one output (ps) | 354.5 | 708.9 | 151.5 | 243.7 |
| Largest spread of one transition over its histories (ps) | 213.9 | 483.7 | 20.0 | 41.7 |
| Mean power, cell and last driver stages (uW) | 13.5 | 10.8 | 16.3 | 13.1 |

### Gap over the histories

The gap that the specification rows judge is the one-state bound. For each transition it is the later output's largest delay less the other output's smallest, over every occurrence in the sequence, and the bound is the largest of these over the transitions. It covers every pairing of S and CO that one state of history can give, so it is never below the gap seen within one occurrence. Both outputs also depend on the state two steps back, so `make history` runs the same bench over a sequence of 4099 states in which every run of four states appears once, and takes the same bound there.

| Figure | ember_fadb_1, tt | ember_fadb_1, ss | kit adder, tt | kit adder, ss | Run |
|---|---|---|---|---|---|
| One-state bound (ps) | 223.5 | 354.7 | 117.2 | 192.8 | `make benches` of this build |
| Largest gap seen within one occurrence (ps) | 223.5 | 353.8 | 117.1 | 192.7 | `make benches` of this build |
| Two-state bound (ps) | 223.6 | 354.9 | 117.4 | 193.3 | `make history`, commit 0367179 |
| Largest gap seen within one occurrence, two-state sequence (ps) | 223.6 | 353.9 | 117.3 | 193.2 | `make history`, commit 0367179 |

The transitions of ember_fadb_1 with the largest one-state bound, 3 at each corner. Each names the step of the sequence and the state before it for the occurrence of the later output's largest delay and for that of the other output's smallest:

| Corner | Transition (A B CI) | Bound (ps) | Later output (ps), step, after | Other output (ps), step, after | Seen (ps) |
|---|---|---|---|---|---|
| tt | 110 to 010 | 223.5 | S 435.7, 132, 000 | CO 212.2, 132, 000 | 223.5 |
| tt | 100 to 110 | 143.9 | S 460.4, 454, 100 | CO 316.6, 474, 110 | 143.5 |
| tt | 010 to 110 | 142.9 | S 465.9, 202, 001 | CO 323.0, 358, 111 | 142.9 |
| ss | 100 to 110 | 354.7 | S 887.1, 454, 100 | CO 532.3, 474, 110 | 353.8 |
| ss | 010 to 110 | 353.1 | S 894.7, 202, 001 | CO 541.6, 370, 110 | 353.1 |
| ss | 110 to 010 | 346.3 | S 719.4, 132, 000 | CO 373.1, 132, 000 | 346.3 |

The same figures before the re-size, from the `make benches` run of commit f78b95d, on the re-laid layout at the widths of the schematic sizing loop, beside those of this build (re-sized by the sizing loop on extracted netlists):

| Figure | re-laid, tt | re-sized, tt | re-laid, ss | re-sized, ss |
|---|---|---|---|---|
| Largest S delay (ps) | 469.8 | 465.9 | 908.1 | 894.7 |
| Largest CO delay (ps) | 376.3 | 388.9 | 625.2 | 646.5 |
| Largest S-to-CO gap seen within one occurrence (ps) | 218.7 | 223.5 | 350.3 | 353.8 |
| Jitter, larger spread of one output (ps) | 353.4 | 354.5 | 714.2 | 708.9 |
| Largest spread of one transition over its histories (ps) | 202.7 | 213.9 | 464.1 | 483.7 |
| Mean power, cell and last driver stages (uW) | 13.1 | 13.5 | 10.5 | 10.8 |

The same figures over a pattern that takes each transition once, in one order, show how much of them only the full history reveals.

| Figure | ember_fadb_1, tt | ember_fadb_1, ss | kit adder, tt | kit adder, ss |
|---|---|---|---|---|
| Largest S delay (ps) | 465.9 | 894.6 | 220.2 | 354.6 |
| Largest CO delay (ps) | 388.7 | 646.0 | 191.5 | 302.9 |
| S-to-CO gap, one-state bound (ps) | 143.5 | 353.8 | 115.8 | 190.6 |
| Largest S-to-CO gap seen within one occurrence (ps) | 143.5 | 353.8 | 115.8 | 190.6 |
| Jitter, larger spread of one output (ps) | 354.4 | 708.2 | 149.3 | 240.1 |
| Mean power, cell and last driver stages (uW) | 13.3 | 10.7 | 16.4 | 13.1 |

The largest history spreads of ember_fadb_1, 5 at each corner, each with the state before the transition that gives its smallest and its largest delay:

| Corner | Transition (A B CI) | Output | Smallest (ps), after | Largest (ps), after | Spread (ps) |
|---|---|---|---|---|---|
| tt | 111 to 110 | S | 127.0, 000 | 340.9, 101 | 213.9 |
| tt | 000 to 001 | S | 119.8, 111 | 275.2, 101 | 155.4 |
| tt | 110 to 010 | CO | 212.2, 000 | 324.4, 001 | 112.1 |
| tt | 000 to 010 | S | 335.0, 011 | 415.1, 111 | 80.1 |
| tt | 000 to 100 | S | 299.9, 101 | 361.7, 111 | 61.8 |
| ss | 111 to 110 | S | 207.0, 000 | 690.7, 101 | 483.7 |
| ss | 000 to 001 | S | 193.3, 111 | 558.0, 101 | 364.7 |
| ss | 110 to 010 | CO | 373.1, 000 | 548.1, 001 | 175.0 |
| ss | 000 to 010 | S | 548.5, 011 | 689.6, 111 | 141.1 |
| ss | 111 to 000 | CO | 249.8, 110 | 359.1, 101 | 109.3 |

## Swing

The columns before the re-size come from the `make benches` run of commit f78b95d, on the re-laid layout at the widths of the schematic sizing loop.

| Figure | tt | ss | tt, before the re-size | ss, before the re-size |
|---|---|---|---|---|
| Highest settled H with A and B low (% of VDD) | 35.2 | 36.9 | 35.7 | 37.6 |
| Lowest settled HB with A and B high (% of VDD) | 65.9 | 63.8 | 65.4 | 63.0 |
| Lowest high of the fourth sum of a chain (% of VDD) | 100.0 | 100.0 | 100.0 | 100.0 |
| Highest low of the fourth sum of a chain (% of VDD) | 0.0 | 0.0 | 0.0 | 0.0 |
| Largest delay to the fourth sum of a chain (ps) | 929.7 | 1554.3 | 931.4 | 1553.4 |

When A and B switch together, their coupling drives H below VSS and HB above VDD, at peak by about a junction drop, so the drain junctions on these nets are forward-biased and the devices gated by H and HB see more than the 1.6 V SOA values of the kit's model cards.

## Current between the input drivers

A and CI reach source and drain terminals of the core, so a driver can send current through the cell into another driver. This current does not pass through the cell's VDD, so Liberty leakage leaves it out. The table gives its mean over the last nanosecond of a 5 ns hold of each input state, for the way into the state that gives the most, and H and HB at the end of the hold. They decay from their weak levels over hundreds of nanoseconds, so the current falls with them.

| A B CI | tt: between drivers (uA), H and HB (% of VDD) | ss: between drivers (uA), H and HB (% of VDD) |
|---|---|---|
| 0 0 0 | 0.000, -28.1, 100.0 | 0.000, -30.4, 100.0 |
| 0 0 1 | 0.483, 35.2, 100.0 | 0.319, 36.9, 100.0 |
| 0 1 0 | 0.000, 100.0, 0.0 | 0.000, 100.0, 0.0 |
| 0 1 1 | 0.000, 100.0, 0.0 | 0.001, 100.0, 0.0 |
| 1 0 0 | 0.004, 100.0, 0.0 | 0.006, 100.0, 0.0 |
| 1 0 1 | 0.004, 100.0, 0.0 | 0.005, 100.0, 0.0 |
| 1 1 0 | 0.318, 0.0, 65.9 | 0.237, 0.0, 63.8 |
| 1 1 1 | 0.002, 0.0, 67.0 | 0.002, 0.0, 65.4 |

## Specification

| Row | Figure | Corner | Limit | Measured | |
|---|---|---|---|---|---|
| fadb_gap_tt | fa64_fadb.gap_ps | tt | at most 60 ps | 223.5 | missed |
| fadb_gap_tt, two-state bound | fa64_fadb.gap_ps of `make history` | tt | at most 60 ps | 223.6 | missed |
| fadb_gap_ss | fa64_fadb.gap_ps | ss | at most 95 ps | 354.7 | missed |
| fadb_gap_ss, two-state bound | fa64_fadb.gap_ps of `make history` | ss | at most 95 ps | 354.9 | missed |
| fadb_jitter_tt | fa64_fadb.jitter_ps | tt | at most 75 ps | 354.5 | missed |
| fadb_jitter_ss | fa64_fadb.jitter_ps | ss | at most 115 ps | 708.9 | missed |
| fadb_gap_stretch | fa64_fadb.gap_ps | tt | at most 30 ps | 223.5 | stretch, missed |
| fadb_gap_stretch, two-state bound | fa64_fadb.gap_ps of `make history` | tt | at most 30 ps | 223.6 | stretch, missed |
| fadb_jitter_stretch | fa64_fadb.jitter_ps | tt | at most 37 ps | 354.5 | stretch, missed |
| xor4t_low_level | module1.h_low_pct | tt | at most 10 % of VDD | 35.2 | stretch, missed |
| xor4t_low_level | module1.h_low_pct | ss | at most 10 % of VDD | 36.9 | stretch, missed |
| xnor4t_high_level | module1.hb_high_pct | tt | at least 90 % of VDD | 65.9 | stretch, missed |
| xnor4t_high_level | module1.hb_high_pct | ss | at least 90 % of VDD | 63.8 | stretch, missed |
| chain_sum_high | chain4_fadb.s4_high_pct | tt | at least 90 % of VDD | 100.0 | met |
| chain_sum_high | chain4_fadb.s4_high_pct | ss | at least 90 % of VDD | 100.0 | met |
| chain_sum_low | chain4_fadb.s4_low_pct | tt | at most 10 % of VDD | 0.0 | met |
| chain_sum_low | chain4_fadb.s4_low_pct | ss | at most 10 % of VDD | 0.0 | met |
| goal | ember_fadb_1.area_um2 | all | at most 45.16 | 45.16 | met |

## Source of the figures

The pin capacitances and the delays from Liberty come from the files that `make lib` writes, and the comparison on slow silicon at room temperature from `make bound`. Every other figure comes from `make benches`, which runs the committed decks in `benches/` in ngspice on the netlists of `signoff extract`, both for this cell and for the five kit cells. signoff's spec check runs the same decks again.
