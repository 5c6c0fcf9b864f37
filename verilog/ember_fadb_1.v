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
    (A => S) = (0.442, 0.439);
    (B => S) = (0.443, 0.437);
    (CI => S) = (0.247, 0.193);
    (A => CO) = (0.321, 0.368);
    (B => CO) = (0.319, 0.367);
    (CI => CO) = (0.167, 0.174);
  endspecify
endmodule
`endcelldefine
