* a NAND stack whose uncontacted inner node also drives a gate
* ports A:input B:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos Y MN1 - MN2 VSS
* pmos Y MP1 VDD MP2 Y
* error n1 lies on the uncontacted node at slot 2 of the nmos row, between MN1 and MN2, which no contact joins to MP2
MN1 Y A n1 VSS nmos w=0.31 l=0.13
MN2 n1 B VSS VSS nmos w=0.31 l=0.13
MP1 Y A VDD VDD pmos w=0.31 l=0.13
MP2 Y n1 VDD VDD pmos w=0.31 l=0.13
