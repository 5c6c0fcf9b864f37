<!-- Written by `python -m ember.views.datasheet` from the Liberty of `make lib` and `make kitref`; do not edit. -->

# ember_inv_1

Inverter. The nearest kit cell is sg13g2_inv_1.

## Function

| Output | Function |
|---|---|
| Y | !A |

## Pins

| Pin | Direction | Capacitance tt, rise / fall (fF) | Capacitance ss, rise / fall (fF) |
|---|---|---|---|
| A | input | 3.32 / 3.32 | 3.19 / 3.19 |
| Y | output |  |  |
| VDD | inout |  |  |
| VSS | inout |  |  |

## Area

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| ember_inv_1 | 1.44 (3 sites) | 3.36 | 4.84 |
| sg13g2_inv_1 | 1.44 | 3.78 | 5.44 |

The specification bounds these figures of the cell:

| Figure | At least | At most |
|---|---|---|
| ember_inv_1.area_um2 |  | 4.84 |

## Timing and energy at the nominal point

Input slew 96.6 ps (20 % to 80 %, a straight ramp) and 5 fF on the output. Delays are taken between 50 % crossings. The kit twin is the kit cell characterised by the same code on its extracted layout, at tt only.

| Figure | ember_inv_1, tt | ember_inv_1, ss | sg13g2_inv_1, tt |
|---|---|---|---|
| A to Y delay, Y rising (ps) | 59.6 | 78.0 | 60.6 |
| A to Y delay, Y falling (ps) | 56.1 | 73.6 | 57.5 |
| Y rise transition, 20 % to 80 % (ps) | 41.2 | 48.9 | 41.8 |
| Y fall transition, 80 % to 20 % (ps) | 34.2 | 40.9 | 35.0 |
| Internal energy, one rise and one fall of Y (fJ) | 3.57 | 2.97 | 3.22 |
| Leakage, mean over the input states (pW) | 49 | 325 | 46 |

## Source of the figures

Every figure comes from the Liberty files that `make lib` writes for the tt (ember_tt_1p20V_25C) and ss (ember_ss_1p08V_125C) corners, characterised in ngspice on the netlist of `signoff extract`. The sg13g2_inv_1 column comes from the kit twin of `make kitref` (ember_kitref_tt_1p20V_25C). Internal energy is the supply's energy less leakage and less the load's CV2 on the rising output.
