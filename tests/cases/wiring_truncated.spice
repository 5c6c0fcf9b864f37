* wiring case: a netlist cut off before .ends
.subckt wiring_small A Y VDD VSS
X0 y a VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X1 y a VDD VDD sg13_lv_pmos ad=0.3p pd=2.2u as=0.2p ps=1.4u w=0.8u l=0.13u pre_layout=0
X2 n1 Y a VSS sg13_lv_nmos ad=0.1p pd=1u as=0.15p ps=1.1u w=0.31u l=0.13u pre_layout=0
C0 A Y 0.5f
C1 a VSS 1e-16
C2 Y VDD 2.5e-16
C3 n1 y 0.04f
C4 VDD VSS 1e-15
