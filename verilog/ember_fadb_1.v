// Written by `python -m ember.char` from ember/cells/fadb.py and the typical Liberty; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_fadb_1 (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;
  assign S = (A ^ B) ^ CI;
  assign CO = (A & B) | (CI & (A ^ B));
  specify
    (A => S) = (0.445, 0.446);
    (B => S) = (0.443, 0.444);
    (CI => S) = (0.251, 0.188);
    (A => CO) = (0.373, 0.416);
    (B => CO) = (0.371, 0.415);
    (CI => CO) = (0.181, 0.188);
  endspecify
endmodule
`endcelldefine
