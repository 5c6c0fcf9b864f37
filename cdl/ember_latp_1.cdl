* Written by `python -m ember.views` from ember/cells/latp.py; do not edit.

.SUBCKT ember_latp_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN1 GN GATE VSS VSS sg13_lv_nmos w=0.410u l=0.130u ng=1
MP1 GN GATE VDD VDD sg13_lv_pmos w=0.610u l=0.130u ng=1
MN2 G GN VSS VSS sg13_lv_nmos w=0.410u l=0.130u ng=1
MP2 G GN VDD VDD sg13_lv_pmos w=0.610u l=0.130u ng=1
MN4 n1 D VSS VSS sg13_lv_nmos w=0.820u l=0.130u ng=1
MN3 X G n1 VSS sg13_lv_nmos w=0.820u l=0.130u ng=1
MP4 p1 D VDD VDD sg13_lv_pmos w=1u l=0.130u ng=1
MP3 X GN p1 VDD sg13_lv_pmos w=1u l=0.130u ng=1
MN5 XB X VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MP5 XB X VDD VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MN7 n2 XB VSS VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MN6 X GN n2 VSS sg13_lv_nmos w=0.310u l=0.130u ng=1
MP7 p2 XB VDD VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MP6 X G p2 VDD sg13_lv_pmos w=0.310u l=0.130u ng=1
MN8 Q X VSS VSS sg13_lv_nmos w=0.740u l=0.130u ng=1
MP8 Q X VDD VDD sg13_lv_pmos w=1.120u l=0.130u ng=1
.ENDS
