* two fingers of 0.30 um, below the smallest contacted width
* ports A:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos VSS MN1 Y MN1 VSS
* pmos VDD MP1 Y MP1 VDD
* error a finger of 0.300 um is below the smallest contacted width, 0.31 um
MN1 Y A VSS VSS nmos w=0.60 l=0.13 ng=2
MP1 Y A VDD VDD pmos w=1.80 l=0.13 ng=2
