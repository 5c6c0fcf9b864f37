* a NAND stack whose uncontacted node joins two devices with no terminal in common
* ports A:input B:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos Y MN1 - MN2 VSS
* pmos Y MP1 VDD MP2 Y
* error the uncontacted node at slot 2 of the nmos row joins MN1 (Y, n1) and MN2 (n2, VSS), which share no terminal there
MN1 Y A n1 VSS nmos w=0.31 l=0.13
MN2 n2 B VSS VSS nmos w=0.31 l=0.13
MP1 Y A VDD VDD pmos w=0.31 l=0.13
MP2 Y B VDD VDD pmos w=0.31 l=0.13
