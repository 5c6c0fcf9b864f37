* ember_latp_1 schematic, devices as in an extracted netlist and no wiring
.subckt ember_latp_1 D GATE Q VDD VSS
XMN1 GN GATE VSS VSS sg13_lv_nmos w=0.41u l=0.13u
XMP1 GN GATE VDD VDD sg13_lv_pmos w=0.61u l=0.13u
XMN2 G GN VSS VSS sg13_lv_nmos w=0.41u l=0.13u
XMP2 G GN VDD VDD sg13_lv_pmos w=0.61u l=0.13u
XMN4 n1 D VSS VSS sg13_lv_nmos w=0.82u l=0.13u
XMN3 X G n1 VSS sg13_lv_nmos w=0.82u l=0.13u
XMP4 p1 D VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMP3 X GN p1 VDD sg13_lv_pmos w=1.00u l=0.13u
XMN5 XB X VSS VSS sg13_lv_nmos w=0.31u l=0.13u
XMP5 XB X VDD VDD sg13_lv_pmos w=0.31u l=0.13u
XMN7 n2 XB VSS VSS sg13_lv_nmos w=0.31u l=0.13u
XMN6 X GN n2 VSS sg13_lv_nmos w=0.31u l=0.13u
XMP7 p2 XB VDD VDD sg13_lv_pmos w=0.31u l=0.13u
XMP6 X G p2 VDD sg13_lv_pmos w=0.31u l=0.13u
XMN8 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP8 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
