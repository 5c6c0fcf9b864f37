* wiring case in the form of signoff's extracted netlist of ember_inv_1,
* written for the command test and the junction comparison; its figures are
* worked out in tests/test_wiring.py
.subckt ember_inv_1 A Y VDD VSS
X0 y a VSS VSS sg13_lv_nmos ad=0.1864p pd=2.06u as=0.1864p ps=2.06u w=0.8u l=0.13u pre_layout=0
X1 y a VDD VDD sg13_lv_pmos ad=0.2796p pd=2.86u as=0.2796p ps=2.86u w=1.2u l=0.13u pre_layout=0
C0 A Y 0.12f
C1 A VSS 0.3f
C2 Y VDD 0.25f
C3 Y VSS 0.1f
.ends ember_inv_1
