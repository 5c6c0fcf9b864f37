* a pMOS of three fingers' width in two slots
* ports A:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos VSS MN1 Y MN1 VSS
* pmos VDD MP1 Y MP1 VDD
* error MP1 (w = 2.40 um; the pmos row holds 0.90 um, so it needs 3 slots) is named in only 2 slots
MN1 Y A VSS VSS nmos w=1.20 l=0.13 ng=2
MP1 Y A VDD VDD pmos w=2.40 l=0.13 ng=2
