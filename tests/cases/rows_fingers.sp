* an inverter at 1.2/1.8 um as two fingers each
* ports A:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos VSS MN1 Y MN1 VSS
* pmos VDD MP1 Y MP1 VDD
* widths MN1=0.60 MP1=0.90
MN1 Y A VSS VSS nmos w=1.20 l=0.13 ng=2
MP1 Y A VDD VDD pmos w=1.80 l=0.13 ng=2
