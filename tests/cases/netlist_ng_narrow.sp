* fingers narrower than the kit's smallest width
* ports A:input Y:output VDD:inout VSS:inout
* error a finger of 0.145 um is below 0.15 um
MN1 Y A VSS VSS nmos w=0.29 l=0.13 ng=2
MP1 Y A VDD VDD pmos w=1.80 l=0.13
