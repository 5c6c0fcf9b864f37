* Written by `python -m ember.views` from ember/cells/edge_latch.py; do not edit.

.SUBCKT ember_edge_latch LP_D LP_GATE LP0_Q LP1_Q LP2_Q LP3_Q LP4_Q LP5_Q LP6_Q LP7_Q LP8_Q LP9_Q LP10_Q A0 Y0 LP11_Q LP12_Q A1 Y1 LP13_Q LP14_Q A2 Y2 LP15_Q VDD VSS
*.PININFO LP_D:I LP_GATE:I LP0_Q:O LP1_Q:O LP2_Q:O LP3_Q:O LP4_Q:O LP5_Q:O LP6_Q:O LP7_Q:O LP8_Q:O LP9_Q:O LP10_Q:O A0:I Y0:O LP11_Q:O LP12_Q:O A1:I Y1:O LP13_Q:O LP14_Q:O A2:I Y2:O LP15_Q:O VDD:B VSS:B
X0 LP_D LP_GATE LP0_Q VDD VSS ember_latp_1
X1 VDD VSS ember_tap
X2 LP_D LP_GATE LP1_Q VDD VSS ember_latp_1
X3 LP_D LP_GATE LP2_Q VDD VSS ember_latp_1
X4 VDD VSS ember_tap
X5 LP_D LP_GATE LP3_Q VDD VSS ember_latp_1
X6 LP_D LP_GATE LP4_Q VDD VSS ember_latp_1
X7 VDD VSS ember_tap
X8 LP_D LP_GATE LP5_Q VDD VSS ember_latp_1
X9 LP_D LP_GATE LP6_Q VDD VSS ember_latp_1
X10 VDD VSS ember_tap
X11 LP_D LP_GATE LP7_Q VDD VSS ember_latp_1
X12 VDD VSS ember_tap
X13 LP_D LP_GATE LP8_Q VDD VSS ember_latp_1
X14 VDD VSS ember_tap
X15 VDD VSS ember_tap
X16 LP_D LP_GATE LP9_Q VDD VSS ember_latp_1
X17 VDD VSS ember_tap
X18 LP_D LP_GATE LP10_Q VDD VSS ember_latp_1
X19 VDD VSS ember_tap
X20 A0 Y0 VDD VSS ember_inv_1
X21 LP_D LP_GATE LP11_Q VDD VSS ember_latp_1
X22 VDD VSS ember_tap
X23 LP_D LP_GATE LP12_Q VDD VSS ember_latp_1
X24 VDD VSS ember_tap
X25 A1 Y1 VDD VSS ember_inv_1
X26 LP_D LP_GATE LP13_Q VDD VSS ember_latp_1
X27 VDD VSS ember_tap
X28 VDD VSS ember_tap
X29 LP_D LP_GATE LP14_Q VDD VSS ember_latp_1
X30 A2 Y2 VDD VSS ember_inv_1
X31 VDD VSS ember_tap
X32 LP_D LP_GATE LP15_Q VDD VSS ember_latp_1
.ENDS
