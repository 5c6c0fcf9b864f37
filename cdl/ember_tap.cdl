* Written by `python -m ember.views` from ember/cells/tap.py; do not edit.

.SUBCKT ember_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
