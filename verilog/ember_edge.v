// Written by `python -m ember.char` from ember/cells/edge.py; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_edge (A0, Y0, A1, Y1, A2, Y2, A3, Y3, A4, Y4, A5, Y5, A6, Y6, A7, Y7, A8, Y8, A9, Y9);
  input A0;
  output Y0;
  input A1;
  output Y1;
  input A2;
  output Y2;
  input A3;
  output Y3;
  input A4;
  output Y4;
  input A5;
  output Y5;
  input A6;
  output Y6;
  input A7;
  output Y7;
  input A8;
  output Y8;
  input A9;
  output Y9;
  assign Y0 = ~A0;
  assign Y1 = ~A1;
  assign Y2 = ~A2;
  assign Y3 = ~A3;
  assign Y4 = ~A4;
  assign Y5 = ~A5;
  assign Y6 = ~A6;
  assign Y7 = ~A7;
  assign Y8 = ~A8;
  assign Y9 = ~A9;
endmodule
`endcelldefine
