* a device line with no bulk
* ports A:input Y:output VDD:inout VSS:inout
* error netlist line 4: a device needs D G S B
MN0 Y A VSS nmos w=0.80 l=0.13
MP0 Y A VDD VDD pmos w=1.20 l=0.13
