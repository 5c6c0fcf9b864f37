* Written by `python -m ember.views` from ember/cells/edge.py; do not edit.

.SUBCKT ember_edge A0 Y0 A1 Y1 A2 Y2 A3 Y3 A4 Y4 A5 Y5 A6 Y6 A7 Y7 A8 Y8 A9 Y9 VDD VSS
*.PININFO A0:I Y0:O A1:I Y1:O A2:I Y2:O A3:I Y3:O A4:I Y4:O A5:I Y5:O A6:I Y6:O A7:I Y7:O A8:I Y8:O A9:I Y9:O VDD:B VSS:B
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
.ENDS
