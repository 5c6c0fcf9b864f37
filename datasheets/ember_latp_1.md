<!-- Written by `python -m ember.views.datasheet` from the Liberty of `make lib` and `make kitref`, and the runs of `make benches` and `make grid`; do not edit. -->

# ember_latp_1

Positive latch, clocked-inverter input. Q follows D while GATE is high and holds its value while GATE is low. D drives only the gates of a clocked inverter, so a pass-transistor output can drive it. The nearest kit cell is sg13g2_dlhq_1.

## Function

| GATE | D | Q |
|---|---|---|
| 1 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | any | Q held |

## Pins

| Pin | Direction | Capacitance tt, rise / fall (fF) | Capacitance ss, rise / fall (fF) |
|---|---|---|---|
| D | input | 3.07 / 2.99 | 2.93 / 2.85 |
| GATE | input | 2.69 / 2.69 | 2.62 / 2.62 |
| Q | output |  |  |
| VDD | inout |  |  |
| VSS | inout |  |  |

## Area

| Cell | Sites | Area (um2) |
|---|---|---|
| ember_latp_1 | 16 | 25.80 |
| sg13g2_dlhq_1 | | 30.84 |

## Delays from Liberty

Input slew 96.6 ps (20 % to 80 %, a straight ramp from an ideal source) and 5 fF on Q.

| Arc | tt, rise / fall (ps) | ss, rise / fall (ps) |
|---|---|---|
| GATE to Q | 209.6 / 210.4 | 319.9 / 320.2 |
| D to Q | 125.6 / 162.6 | 187.0 / 245.5 |

## Clock to Q beside the kit latch

Both latches run in one bench on the netlists of `signoff extract`. GATE is an ideal ramp of 96.6 ps (20 % to 80 %), D settles long before it rises, and Q carries 5 fF. Each delay runs from the 50 % crossing of GATE to that of Q.

| Figure (ps) | ember_latp_1, tt | ember_latp_1, ss | sg13g2_dlhq_1, tt | sg13g2_dlhq_1, ss |
|---|---|---|---|---|
| GATE to Q, Q rising | 209.6 | 319.8 | 204.7 | 309.2 |
| GATE to Q, Q falling | 210.4 | 320.2 | 217.2 | 330.3 |
| Magnitude of rise minus fall | 0.8 | 0.3 | 12.4 | 21.1 |

The balance holds at these two corners; on slow silicon at 1.08 V and 25 C the mismatch is above the 3 ps target.

## Rise and fall mismatch over the Liberty grid

The mismatch in the bench above is taken at the nominal point only. If you size a pipeline whose latches drive heavier loads, use the figures below instead. At each corner, the table gives the point of the Liberty grid (GATE slews of 40 to 800 ps and loads of 1 to 75 fF on Q) where cell_rise minus cell_fall of GATE to Q has its largest magnitude. On a tie, the point with the smaller slew, and then the smaller load, is given. The sg13g2_dlhq_1 rows come from the kit twin, which is characterised by the same code on the kit's extracted layout.

The bench column is the latch deck run at that slew and load, with every time of the deck stretched so that Q settles in each pulse. It must agree with Liberty within 1 ps.

| Cell | Corner | Largest magnitude (ps) | Rise minus fall (ps) | GATE slew (ps) | Load on Q (fF) | Bench, rise minus fall (ps) |
|---|---|---|---|---|---|---|
| ember_latp_1 | tt | 25.7 | +25.7 | 200 | 75 | +25.7 |
| ember_latp_1 | ss | 28.3 | +28.3 | 400 | 75 | +28.5 |
| sg13g2_dlhq_1 | tt | 33.1 | +33.1 | 800 | 75 | +33.1 |
| sg13g2_dlhq_1 | ss | 26.1 | +26.1 | 800 | 75 | +26.0 |

## Setup, hold and pulse width

Each value is the middle point of its Liberty table, at the slews given (the constrained pin first, then GATE). A negative setup means that D may still change after GATE has fallen.

| Constraint | tt (ps) | ss (ps) | Slews (ps) |
|---|---|---|---|
| Setup of rising D to falling GATE | -33.8 | -34.8 | 200 / 200 |
| Setup of falling D to falling GATE | 84.6 | 135.2 | 200 / 200 |
| Hold of rising D after falling GATE | 55.5 | 65.3 | 200 / 200 |
| Hold of falling D after falling GATE | -62.4 | -93.6 | 200 / 200 |
| Minimum width of GATE high | 219.9 | 299.2 | 200 |

## Specification

| Row | Figure | Corner | Limit | Measured | |
|---|---|---|---|---|---|
| latp_cq_mismatch | latch_latp.cq_mismatch_ps | tt | at most 3 ps | 0.8 | met |
| latp_cq_mismatch | latch_latp.cq_mismatch_ps | ss | at most 3 ps | 0.3 | met |
| goal | ember_latp_1.area_um2 | all | at most 27.42 | 25.80 | met |

## Source of the figures

Pin capacitances, delays and constraints come from the Liberty files that `make lib` writes. The clock-to-Q figures come from `make benches`, which runs the committed deck benches/latch_latp.sp in ngspice on the netlists of `signoff extract`. signoff's spec check runs the same deck again. The mismatch over the grid comes from the Liberty of `make lib` and the kit twin of `make kitref`, and `make grid` runs the same deck at each of its points.
