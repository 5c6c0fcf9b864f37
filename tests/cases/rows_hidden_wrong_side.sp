* a device whose uncontacted side holds its drain, not its source
* ports A:input B:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos Y MN1 - MN2 VSS
* pmos Y MP1 VDD MP2 Y
* error MN2 at slot 3 of the nmos row lies between n1 (uncontacted) and VSS, not between its drain n1 and source Y
MN1 Y A n1 VSS nmos w=0.31 l=0.13
MN2 n1 B Y VSS nmos w=0.31 l=0.13
MP1 Y A VDD VDD pmos w=0.31 l=0.13
MP2 Y B VDD VDD pmos w=0.31 l=0.13
