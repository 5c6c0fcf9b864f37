* a finger count that is no whole number
* ports A:input Y:output VDD:inout VSS:inout
* error cannot read the finger count '2.5'
MN1 Y A VSS VSS nmos w=1.20 l=0.13 ng=2.5
MP1 Y A VDD VDD pmos w=1.80 l=0.13
