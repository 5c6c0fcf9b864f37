* two slots for a device whose netlist says one finger
* ports A:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos VSS MN1 Y MN1 VSS
* pmos VDD MP1 Y MP1 VDD
* error is named in 2 slots, but its netlist says ng=1
MN1 Y A VSS VSS nmos w=1.20 l=0.13
MP1 Y A VDD VDD pmos w=1.80 l=0.13 ng=2
