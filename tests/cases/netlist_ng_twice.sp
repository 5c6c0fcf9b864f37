* a finger count given twice
* ports A:input Y:output VDD:inout VSS:inout
* error cannot read 'ng=3'
MN1 Y A VSS VSS nmos w=1.20 ng=2 ng=3
MP1 Y A VDD VDD pmos w=1.80 l=0.13
