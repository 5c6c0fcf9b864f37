* an nMOS whose bulk is not VSS
* ports A:input Y:output VDD:inout VSS:inout
* error nmos bulk is VDD, not VSS
MN0 Y A VSS VDD nmos w=0.80 l=0.13
MP0 Y A VDD VDD pmos w=1.20 l=0.13
