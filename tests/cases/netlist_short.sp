* a gate length just under the kit's 0.13 um
* ports A:input Y:output VDD:inout VSS:inout
* error length 0.125 um is below 0.13 um
MN0 Y A VSS VSS nmos w=0.80 l=125n
MP0 Y A VDD VDD pmos w=1.20 l=0.13
