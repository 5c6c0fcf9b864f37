* an inverter at 1.2/1.8 um, two fingers each
* ports A:input Y:output VDD:inout VSS:inout
MN1 Y A VSS VSS nmos w=1.20 l=0.13 ng=2
MP1 Y A VDD VDD pmos w=1.80 l=0.13 ng=2
