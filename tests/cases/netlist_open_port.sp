* a port that no device uses
* ports A:input B:input Y:output VDD:inout VSS:inout
* error port B connects to nothing
MN0 Y A VSS VSS nmos w=0.80 l=0.13
MP0 Y A VDD VDD pmos w=1.20 l=0.13
