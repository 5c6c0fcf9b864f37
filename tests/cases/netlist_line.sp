* a line that is neither a device nor an instance
* ports A:input Y:output VDD:inout VSS:inout
* error cannot read 'R1 Y VSS 1k'
MN0 Y A VSS VSS nmos w=0.80 l=0.13
MP0 Y A VDD VDD pmos w=1.20 l=0.13
R1 Y VSS 1k
