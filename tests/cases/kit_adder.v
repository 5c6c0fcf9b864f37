// Kit adder netlist on the sg13g2_stdcell Verilog models, the reference for tests/test_icarus.py
`timescale 1ns/1ps
module kit_adder (A, B, CI, S, CO);
  input A, B, CI;
  output S, CO;
  wire xn1, cin_n, n1;

  // sum
  sg13g2_xnor2_1 sum1 (.Y(xn1), .A(A), .B(B));
  sg13g2_xnor2_1 sum2 (.Y(S), .A(xn1), .B(CI));

  // carry, !(n1 & (xn1 | !CI)) = A&B | (A^B)&CI
  sg13g2_inv_1 carry1 (.Y(cin_n), .A(CI));
  sg13g2_nand2_1 carry2 (.Y(n1), .A(A), .B(B));
  sg13g2_o21ai_1 carry3 (.Y(CO), .A1(xn1), .A2(cin_n), .B1(n1));
endmodule
