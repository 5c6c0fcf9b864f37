* an nMOS 0.01 um wider than its row holds, in one slot
* ports A:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos VSS MN1 Y
* pmos VDD MP1 Y
* error MN1 (w = 0.71 um; the nmos row holds 0.70 um, so it needs 2 slots) is named in only 1 slot
MN1 Y A VSS VSS nmos w=0.71 l=0.13
MP1 Y A VDD VDD pmos w=0.90 l=0.13
