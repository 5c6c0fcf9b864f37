* Written by `python -m ember.views` from ember/cells/edge.py; do not edit.

.SUBCKT ember_edge A0 Y0 A1 Y1 A2 Y2 A3 Y3 A4 Y4 A5 Y5 A6 Y6 A7 Y7 A8 Y8 A9 Y9 A10 Y10 A11 Y11 A12 Y12 A13 Y13 A14 Y14 A15 Y15 A16 Y16 A17 Y17 A18 Y18 A19 Y19 FA_A FA_B FA_CI FA0_S FA0_CO FA1_S FA1_CO FA2_S FA2_CO FA3_S FA3_CO FA4_S FA4_CO FA5_S FA5_CO FA6_S FA6_CO FA7_S FA7_CO FA8_S FA8_CO FA9_S FA9_CO FA10_S FA10_CO A20 Y20 FA11_S FA11_CO FA12_S FA12_CO A21 Y21 FA13_S FA13_CO FA14_S FA14_CO A22 Y22 FA15_S FA15_CO FM_A FM_B FM_CI FM0_S FM0_CO FM1_S FM1_CO FM2_S FM2_CO FM3_S FM3_CO FM4_S FM4_CO FM5_S FM5_CO FM6_S FM6_CO FM7_S FM7_CO FM8_S FM8_CO FM9_S FM9_CO FM10_S FM10_CO A23 Y23 FM11_S FM11_CO FM12_S FM12_CO A24 Y24 FM13_S FM13_CO FM14_S FM14_CO A25 Y25 FM15_S FM15_CO VDD VSS
*.PININFO A0:I Y0:O A1:I Y1:O A2:I Y2:O A3:I Y3:O A4:I Y4:O A5:I Y5:O A6:I Y6:O A7:I Y7:O A8:I Y8:O A9:I Y9:O A10:I Y10:O A11:I Y11:O A12:I Y12:O A13:I Y13:O A14:I Y14:O A15:I Y15:O A16:I Y16:O A17:I Y17:O A18:I Y18:O A19:I Y19:O FA_A:I FA_B:I FA_CI:I FA0_S:O FA0_CO:O FA1_S:O FA1_CO:O FA2_S:O FA2_CO:O FA3_S:O FA3_CO:O FA4_S:O FA4_CO:O FA5_S:O FA5_CO:O FA6_S:O FA6_CO:O FA7_S:O FA7_CO:O FA8_S:O FA8_CO:O FA9_S:O FA9_CO:O FA10_S:O FA10_CO:O A20:I Y20:O FA11_S:O FA11_CO:O FA12_S:O FA12_CO:O A21:I Y21:O FA13_S:O FA13_CO:O FA14_S:O FA14_CO:O A22:I Y22:O FA15_S:O FA15_CO:O FM_A:I FM_B:I FM_CI:I FM0_S:O FM0_CO:O FM1_S:O FM1_CO:O FM2_S:O FM2_CO:O FM3_S:O FM3_CO:O FM4_S:O FM4_CO:O FM5_S:O FM5_CO:O FM6_S:O FM6_CO:O FM7_S:O FM7_CO:O FM8_S:O FM8_CO:O FM9_S:O FM9_CO:O FM10_S:O FM10_CO:O A23:I Y23:O FM11_S:O FM11_CO:O FM12_S:O FM12_CO:O A24:I Y24:O FM13_S:O FM13_CO:O FM14_S:O FM14_CO:O A25:I Y25:O FM15_S:O FM15_CO:O VDD:B VSS:B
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
X35 FA_A FA_B FA_CI FA0_S FA0_CO VDD VSS ember_fadb_1
X36 VDD VSS ember_tap
X37 FA_A FA_B FA_CI FA1_S FA1_CO VDD VSS ember_fadb_1
X38 FA_A FA_B FA_CI FA2_S FA2_CO VDD VSS ember_fadb_1
X39 VDD VSS ember_tap
X40 FA_A FA_B FA_CI FA3_S FA3_CO VDD VSS ember_fadb_1
X41 FA_A FA_B FA_CI FA4_S FA4_CO VDD VSS ember_fadb_1
X42 VDD VSS ember_tap
X43 FA_A FA_B FA_CI FA5_S FA5_CO VDD VSS ember_fadb_1
X44 FA_A FA_B FA_CI FA6_S FA6_CO VDD VSS ember_fadb_1
X45 VDD VSS ember_tap
X46 FA_A FA_B FA_CI FA7_S FA7_CO VDD VSS ember_fadb_1
X47 VDD VSS ember_tap
X48 FA_A FA_B FA_CI FA8_S FA8_CO VDD VSS ember_fadb_1
X49 VDD VSS ember_tap
X50 VDD VSS ember_tap
X51 FA_A FA_B FA_CI FA9_S FA9_CO VDD VSS ember_fadb_1
X52 VDD VSS ember_tap
X53 FA_A FA_B FA_CI FA10_S FA10_CO VDD VSS ember_fadb_1
X54 VDD VSS ember_tap
X55 A20 Y20 VDD VSS ember_inv_1
X56 FA_A FA_B FA_CI FA11_S FA11_CO VDD VSS ember_fadb_1
X57 VDD VSS ember_tap
X58 FA_A FA_B FA_CI FA12_S FA12_CO VDD VSS ember_fadb_1
X59 VDD VSS ember_tap
X60 A21 Y21 VDD VSS ember_inv_1
X61 FA_A FA_B FA_CI FA13_S FA13_CO VDD VSS ember_fadb_1
X62 VDD VSS ember_tap
X63 VDD VSS ember_tap
X64 FA_A FA_B FA_CI FA14_S FA14_CO VDD VSS ember_fadb_1
X65 A22 Y22 VDD VSS ember_inv_1
X66 VDD VSS ember_tap
X67 FA_A FA_B FA_CI FA15_S FA15_CO VDD VSS ember_fadb_1
X68 FM_A FM_B FM_CI FM0_S FM0_CO VDD VSS ember_famir_1
X69 VDD VSS ember_tap
X70 FM_A FM_B FM_CI FM1_S FM1_CO VDD VSS ember_famir_1
X71 FM_A FM_B FM_CI FM2_S FM2_CO VDD VSS ember_famir_1
X72 VDD VSS ember_tap
X73 FM_A FM_B FM_CI FM3_S FM3_CO VDD VSS ember_famir_1
X74 FM_A FM_B FM_CI FM4_S FM4_CO VDD VSS ember_famir_1
X75 VDD VSS ember_tap
X76 FM_A FM_B FM_CI FM5_S FM5_CO VDD VSS ember_famir_1
X77 FM_A FM_B FM_CI FM6_S FM6_CO VDD VSS ember_famir_1
X78 VDD VSS ember_tap
X79 FM_A FM_B FM_CI FM7_S FM7_CO VDD VSS ember_famir_1
X80 VDD VSS ember_tap
X81 FM_A FM_B FM_CI FM8_S FM8_CO VDD VSS ember_famir_1
X82 VDD VSS ember_tap
X83 VDD VSS ember_tap
X84 FM_A FM_B FM_CI FM9_S FM9_CO VDD VSS ember_famir_1
X85 VDD VSS ember_tap
X86 FM_A FM_B FM_CI FM10_S FM10_CO VDD VSS ember_famir_1
X87 VDD VSS ember_tap
X88 A23 Y23 VDD VSS ember_inv_1
X89 FM_A FM_B FM_CI FM11_S FM11_CO VDD VSS ember_famir_1
X90 VDD VSS ember_tap
X91 FM_A FM_B FM_CI FM12_S FM12_CO VDD VSS ember_famir_1
X92 VDD VSS ember_tap
X93 A24 Y24 VDD VSS ember_inv_1
X94 FM_A FM_B FM_CI FM13_S FM13_CO VDD VSS ember_famir_1
X95 VDD VSS ember_tap
X96 VDD VSS ember_tap
X97 FM_A FM_B FM_CI FM14_S FM14_CO VDD VSS ember_famir_1
X98 A25 Y25 VDD VSS ember_inv_1
X99 VDD VSS ember_tap
X100 FM_A FM_B FM_CI FM15_S FM15_CO VDD VSS ember_famir_1
.ENDS
