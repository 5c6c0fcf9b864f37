* a port with no direction
* ports A:input Y VDD:inout VSS:inout
* error port Y has no direction
MN0 Y A VSS VSS nmos w=0.80 l=0.13
MP0 Y A VDD VDD pmos w=1.20 l=0.13
