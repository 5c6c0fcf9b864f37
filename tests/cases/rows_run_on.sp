* two inverters whose NMOS diffusion runs on through an uncontacted node
* ports A:input B:input Y:output Z:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos Y MN1 - = VSS MN2 Z
* pmos Y MP1 VDD | VDD MP2 Z
* widths MN1=0.31 MN2=0.31 MP1=0.31 MP2=0.31
MN1 Y A VSS VSS nmos w=0.31 l=0.13
MN2 Z B VSS VSS nmos w=0.31 l=0.13
MP1 Y A VDD VDD pmos w=0.31 l=0.13
MP2 Z B VDD VDD pmos w=0.31 l=0.13
