* a device of no finger
* ports A:input Y:output VDD:inout VSS:inout
* error ng=0 leaves the device no finger
MN1 Y A VSS VSS nmos w=1.20 l=0.13 ng=0
MP1 Y A VDD VDD pmos w=1.80 l=0.13
