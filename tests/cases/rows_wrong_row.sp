* a pMOS named in the NMOS row
* ports A:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos VDD MP1 Y
* pmos VSS MN1 Y
* error MP1 is a pmos in the nmos row
MN1 Y A VSS VSS nmos w=0.70 l=0.13
MP1 Y A VDD VDD pmos w=0.90 l=0.13
