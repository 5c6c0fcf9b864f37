* A case of the width check: an inverter of a series pair inside a buffer.
.SUBCKT inner A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MN2 n1 A VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.410u l=0.130u ng=1
.ENDS

.SUBCKT case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XI A M VDD VSS inner
MN3 Y M VSS VSS sg13_lv_nmos w=0.500u l=0.130u ng=1
MP3 Y M VDD VDD sg13_lv_pmos w=0.700u
+ l=0.130u ng=2
.ENDS
