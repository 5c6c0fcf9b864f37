* Written by `python -m ember.views` from ember/cells/inv.py; do not edit.

.SUBCKT ember_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.800u l=0.130u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.200u l=0.130u ng=1
.ENDS
