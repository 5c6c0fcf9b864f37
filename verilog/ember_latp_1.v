// Written by `python -m ember.char` from ember/cells/latp.py and the typical Liberty; do not edit.
`timescale 1ns/1ps
`celldefine
module ember_latp_1 (D, GATE, Q);
  input D;
  input GATE;
  output Q;
  reg IQ;
  reg notifier;
  always @(D or GATE)
    if (GATE)
      IQ = D;
  always @(notifier)
    IQ = 1'bx;
  assign Q = IQ;
  specify
    (D => Q) = (0.126, 0.163);
    (posedge GATE => (Q +: D)) = (0.210, 0.210);
    $setuphold (negedge GATE, posedge D, -0.034, 0.055, notifier);
    $setuphold (negedge GATE, negedge D, 0.085, -0.062, notifier);
    $width (posedge GATE, 0.220, 0, notifier);
  endspecify
endmodule
`endcelldefine
