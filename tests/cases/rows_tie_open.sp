* a tied gate whose track reaches no VDD node
* ports A:input Y:output VDD:inout VSS:inout
* largest nmos=0.70 pmos=0.90
* nmos Y MN5_t:tie - MN5 VSS
* pmos Y MP5 VDD MP6 Y
* error MN5_t: its gate is tied to VDD, so it needs a track such as VDD:tie that a VDD node also names, and VDD:tie has none
MN5_t Y VDD MN5_s VSS nmos w=0.31 l=0.13
MN5 MN5_s A VSS VSS nmos w=0.31 l=0.13
MP5 Y A VDD VDD pmos w=0.31 l=0.13
MP6 Y A VDD VDD pmos w=0.31 l=0.13
