* a diffusion that runs on from VSS into Y
* ports A:input B:input Y:output Z:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos Z MN1 VSS = Y MN2 VSS
* pmos Z MP1 VDD | Y MP2 VDD
* error the nmos diffusion through slots 2 to 3 joins VSS, Y
MN1 Z A VSS VSS nmos w=0.31 l=0.13
MN2 Y B VSS VSS nmos w=0.31 l=0.13
MP1 Z A VDD VDD pmos w=0.31 l=0.13
MP2 Y B VDD VDD pmos w=0.31 l=0.13
