// Written by `python -m ember.char` from ember/cells/tap.py; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_tap ();
endmodule
`endcelldefine
