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
  assign Q = IQ;
  specify
    (D => Q) = (0.127, 0.163);
    (posedge GATE => (Q +: D)) = (0.225, 0.207);
    $setuphold (negedge GATE, posedge D, -0.027, 0.049, notifier);
    $setuphold (negedge GATE, negedge D, 0.087, -0.065, notifier);
    $width (posedge GATE, 0.214, 0, notifier);
  endspecify
endmodule
`endcelldefine
