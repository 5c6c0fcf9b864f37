* devices exactly as wide as their rows hold, one slot each
* ports A:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos VSS MN1 Y
* pmos VDD MP1 Y
* widths MN1=0.70 MP1=0.90
MN1 Y A VSS VSS nmos w=0.70 l=0.13
MP1 Y A VDD VDD pmos w=0.90 l=0.13
