* Written by `python -m ember.views` from ember/cells/famir.py; do not edit.

.SUBCKT ember_famir_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MC1 n1 A VSS VSS sg13_lv_nmos w=0.410u l=0.130u ng=1
MC2 n1 B VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MC3 COB CI n1 VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MC4 n2 A VSS VSS sg13_lv_nmos w=0.410u l=0.130u ng=1
MC5 COB B n2 VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MC6 p1 A VDD VDD sg13_lv_pmos w=0.410u l=0.130u ng=1
MC7 p1 B VDD VDD sg13_lv_pmos w=0.510u l=0.130u ng=1
MC8 COB CI p1 VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MC9 p2 A VDD VDD sg13_lv_pmos w=0.710u l=0.130u ng=1
MC10 COB B p2 VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MS1 n3 A VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MS2 n3 B VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MS3 n3 CI VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MS4 SB COB n3 VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MS5 SB A n4 VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MS6 n4 B n5 VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MS7 n5 CI VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MS8 p3 A VDD VDD sg13_lv_pmos w=0.410u l=0.130u ng=1
MS9 p3 B VDD VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MS10 p3 CI VDD VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MS11 SB COB p3 VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MS12 SB A p4 VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MS13 p4 B p5 VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MS14 p5 CI VDD VDD sg13_lv_pmos w=0.410u l=0.130u ng=1
MI1 S SB VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MI2 S SB VDD VDD sg13_lv_pmos w=0.510u l=0.130u ng=1
MI7 CO C2 VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MI8 CO C2 VDD VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MI3 C1 COB VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MI4 C1 COB VDD VDD sg13_lv_pmos w=0.450u l=0.130u ng=1
MI5 C2 C1 VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MI6 C2 C1 VDD VDD sg13_lv_pmos w=0.350u l=0.130u ng=1
.ENDS
