// Written by `python -m ember.char` from ember/cells/inv.py and the typical Liberty; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.060, 0.056);
  endspecify
endmodule
`endcelldefine
