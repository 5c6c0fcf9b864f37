* A case of the width check: the ports in another order than the CDL's.
.subckt case Y A VDD VSS
X0 m A xi_n1 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.31u l=0.13u pre_layout=0
X1 VSS A xi_n1 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.31u l=0.13u pre_layout=0
X2 VDD A m VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.41u l=0.13u pre_layout=0
X3 Y m VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X4 Y m VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.35u l=0.13u pre_layout=0
X5 VDD m Y VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p
+ ps=1u w=0.35u l=0.13u pre_layout=0
C0 m VSS 0.52f
C1 Y VSS 0.31f
.ends
