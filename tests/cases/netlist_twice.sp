* two devices of one name
* ports A:input Y:output VDD:inout VSS:inout
* error device MN0 appears twice
MN0 Y A VSS VSS nmos w=0.80 l=0.13
MN0 Y A VDD VDD pmos w=1.20 l=0.13
