* a device kind that the kit does not have
* ports A:input Y:output VDD:inout VSS:inout
* error unknown device kind 'nfet'
MN0 Y A VSS VSS nfet w=0.80 l=0.13
MP0 Y A VDD VDD pmos w=1.20 l=0.13
