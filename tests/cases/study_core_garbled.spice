* study case: a line that no netlist reader knows
.subckt ember_fadb_core SI COI VDD VSS A B CI H HB
X0 HB B a_1105_530# VDD sg13_lv_pmos ad=0.19475p pd=1.77u as=0.13325p ps=1.06u w=0.41u l=0.13u
X1 H A B VDD sg13_lv_pmos ad=0.12175p pd=1.06u as=0.19475p ps=1.77u w=0.41u l=0.13u
X2 VSS B a_1105_56# VSS sg13_lv_nmos ad=0.14725p pd=1.57u as=0.10075p ps=0.96u w=0.31u l=0.13u
X3 HB A B VSS sg13_lv_nmos ad=0.10075p pd=0.96u as=0.14725p ps=1.57u w=0.31u l=0.13u
X4 A HB COI VSS sg13_lv_nmos ad=0.14725p pd=1.57u as=0.10075p ps=0.96u w=0.31u l=0.13u
X5 A B H VDD sg13_lv_pmos ad=0.25885p pd=2.29u as=0.12175p ps=1.06u w=0.31u l=0.13u
X6 a_1105_530# A VDD VDD sg13_lv_pmos ad=0.13325p pd=1.06u as=0.19475p ps=1.77u w=0.41u l=0.13u
X7 a_1105_56# A H VSS sg13_lv_nmos ad=0.10075p pd=0.96u as=0.14725p ps=1.57u w=0.31u l=0.13u
X8 SI HB CI VSS sg13_lv_nmos ad=0.10075p pd=0.96u as=0.14725p ps=1.57u w=0.31u l=0.13u
Q1 SI CI HB npn13G2
X9 HB CI SI VSS sg13_lv_nmos ad=0.14725p pd=1.57u as=0.10075p ps=0.96u w=0.31u l=0.13u
X10 CI HB COI VDD sg13_lv_pmos ad=0.31105p pd=1.82u as=0.10075p ps=0.96u w=0.31u l=0.13u
X11 A B HB VSS sg13_lv_nmos ad=0.25885p pd=2.29u as=0.10075p ps=0.96u w=0.31u l=0.13u
X12 COI H CI VSS sg13_lv_nmos ad=0.10075p pd=0.96u as=0.14725p ps=1.57u w=0.31u l=0.13u
X13 H CI SI VDD sg13_lv_pmos ad=0.14725p pd=1.57u as=0.14275p ps=1.16u w=0.31u l=0.13u
X14 COI H A VDD sg13_lv_pmos ad=0.10075p pd=0.96u as=0.14725p ps=1.57u w=0.31u l=0.13u
X15 SI H CI VDD sg13_lv_pmos ad=0.14275p pd=1.16u as=0.31105p ps=1.82u w=0.51u l=0.13u
C0 COI A 0.18313f
C1 H SI 0.34404f
C2 COI CI 0.05913f
C3 HB a_1105_530# 0.00435f
C4 HB VDD 0.17793f
C5 H VDD 0.34422f
.ends
