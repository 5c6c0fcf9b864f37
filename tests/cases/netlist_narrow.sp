* a width just under the kit's smallest Activ width of 0.15 um
* ports A:input Y:output VDD:inout VSS:inout
* error width 0.145 um is below 0.15 um
MN0 Y A VSS VSS nmos w=0.145 l=0.13
MP0 Y A VDD VDD pmos w=1.20 l=0.13
