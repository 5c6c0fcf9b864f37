* Written by `python -m ember.views` from ember/cells/edge.py; do not edit.

.SUBCKT ember_edge A0 Y0 A1 Y1 A2 Y2 A3 Y3 A4 Y4 A5 Y5 A6 Y6 A7 Y7 A8 Y8 A9 Y9 A10 Y10 A11 Y11 A12 Y12 A13 Y13 A14 Y14 A15 Y15 A16 Y16 A17 Y17 A18 Y18 A19 Y19 VDD VSS
*.PININFO A0:I Y0:O A1:I Y1:O A2:I Y2:O A3:I Y3:O A4:I Y4:O A5:I Y5:O A6:I Y6:O A7:I Y7:O A8:I Y8:O A9:I Y9:O A10:I Y10:O A11:I Y11:O A12:I Y12:O A13:I Y13:O A14:I Y14:O A15:I Y15:O A16:I Y16:O A17:I Y17:O A18:I Y18:O A19:I Y19:O VDD:B VSS:B
X0 A0 Y0 VDD VSS ember_inv_1
X1 VDD VSS ember_tap
X2 A1 Y1 VDD VSS ember_inv_1
X3 A2 Y2 VDD VSS ember_inv_1
X4 VDD VSS ember_tap
X5 A3 Y3 VDD VSS ember_inv_1
X6 A4 Y4 VDD VSS ember_inv_1
X7 VDD VSS ember_tap
X8 A5 Y5 VDD VSS ember_inv_1
X9 A6 Y6 VDD VSS ember_inv_1
X10 VDD VSS ember_tap
X11 A7 Y7 VDD VSS ember_inv_1
X12 VDD VSS ember_tap
X13 A8 Y8 VDD VSS ember_inv_1
X14 VDD VSS ember_tap
X15 VDD VSS ember_tap
X16 A9 Y9 VDD VSS ember_inv_1
X17 VDD VSS ember_tap
X18 A10 Y10 VDD VSS ember_inv_1
X19 VDD VSS ember_tap
X20 A11 Y11 VDD VSS ember_inv_1
X21 A12 Y12 VDD VSS ember_inv_1
X22 VDD VSS ember_tap
X23 A13 Y13 VDD VSS ember_inv_1
X24 VDD VSS ember_tap
X25 A14 Y14 VDD VSS ember_inv_1
X26 VDD VSS ember_tap
X27 A15 Y15 VDD VSS ember_inv_1
X28 VDD VSS ember_tap
X29 VDD VSS ember_tap
X30 A16 Y16 VDD VSS ember_inv_1
X31 A17 Y17 VDD VSS ember_inv_1
X32 VDD VSS ember_tap
X33 A18 Y18 VDD VSS ember_inv_1
X34 A19 Y19 VDD VSS ember_inv_1
.ENDS
