* a width that is not a number
* ports A:input Y:output VDD:inout VSS:inout
* error cannot read the length '0.8x'
MN0 Y A VSS VSS nmos w=0.8x l=0.13
MP0 Y A VDD VDD pmos w=1.20 l=0.13
