* the second finger between two drains
* ports A:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos VSS MN1 Y MN1 Y
* pmos VDD MP1 Y MP1 VDD
* error MN1 at slot 3 of the nmos row lies between Y and Y, not between its drain Y and source VSS
MN1 Y A VSS VSS nmos w=1.20 l=0.13 ng=2
MP1 Y A VDD VDD pmos w=1.80 l=0.13 ng=2
