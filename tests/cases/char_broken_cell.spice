* an inverter whose devices name a model that the kit lacks
.subckt char_broken_cell A Y VDD VSS
X0 Y A VSS VSS nokit_nmos w=0.8u l=0.13u
X1 Y A VDD VDD nokit_pmos w=1.2u l=0.13u
.ends char_broken_cell
