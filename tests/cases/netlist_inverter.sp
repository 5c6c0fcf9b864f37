* a good inverter, which every writer accepts
* ports A:input Y:output VDD:inout VSS:inout
MN0 Y A VSS VSS nmos w=0.80 l=0.13
MP0 Y A VDD VDD pmos w=1.20 l=0.13
