* a NAND stack with its inner node uncontacted
* ports A:input B:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos Y MN1 - MN2 VSS
* pmos Y MP1 VDD MP2 Y
* widths MN1=0.31 MN2=0.31 MP1=0.31 MP2=0.31
MN1 Y A n1 VSS nmos w=0.31 l=0.13
MN2 n1 B VSS VSS nmos w=0.31 l=0.13
MP1 Y A VDD VDD pmos w=0.31 l=0.13
MP2 Y B VDD VDD pmos w=0.31 l=0.13
