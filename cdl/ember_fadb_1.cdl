* Written by `python -m ember.views` from ember/cells/fadb.py; do not edit.

.SUBCKT ember_fadb_core A B CI H HB SI COI VDD VSS
*.PININFO A:I B:I CI:I H:O HB:O SI:O COI:O VDD:B VSS:B
MD1 H A n1 VSS sg13_lv_nmos w=0.410u l=0.130u ng=1
MD2 n1 B VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MD3 H A B VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MD4 H B A VDD sg13_lv_pmos w=0.510u l=0.130u ng=1
MD5 HB A B VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MD6 HB B A VSS sg13_lv_nmos w=0.410u l=0.130u ng=1
MD7 p1 A VDD VDD sg13_lv_pmos w=0.410u l=0.130u ng=1
MD8 HB B p1 VDD sg13_lv_pmos w=0.410u l=0.130u ng=1
MB1 SI HB CI VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MB2 SI H CI VDD sg13_lv_pmos w=0.410u l=0.130u ng=1
MB3 SI CI H VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MB4 SI CI HB VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MM1 COI H CI VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MM2 COI HB CI VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MM3 COI HB A VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MM4 COI H A VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
.ENDS

.SUBCKT ember_fadb_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MS1 SB SI VSS VSS sg13_lv_nmos w=0.500u l=0.130u ng=1
MS2 SB SI VDD VDD sg13_lv_pmos w=0.500u l=0.130u ng=1
MS3 S SB VSS VSS sg13_lv_nmos w=0.700u l=0.130u ng=1
MS4 S SB VDD VDD sg13_lv_pmos w=0.900u l=0.130u ng=1
MS5 COB COI VSS VSS sg13_lv_nmos w=0.510u l=0.130u ng=1
MS6 COB COI VDD VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MS7 CO COB VSS VSS sg13_lv_nmos w=0.700u l=0.130u ng=1
MS8 CO COB VDD VDD sg13_lv_pmos w=0.900u l=0.130u ng=1
XCORE A B CI H HB SI COI VDD VSS ember_fadb_core
.ENDS
