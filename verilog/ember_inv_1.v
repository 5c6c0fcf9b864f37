// Written by `python -m ember.views` from ember/cells/inv.py; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
`endcelldefine
