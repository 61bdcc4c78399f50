// Block whose output port is the pass node of a selector without restoration
module bare_block (a0, a1, s, y);
  input a0;
  input a1;
  input s;
  output y;
  wire a0_b;
  wire a1_b;

  inv drive0 (.A(a0), .Y(a0_b));
  inv drive1 (.A(a1), .Y(a1_b));
  nsel_bare select (.A0(a0_b), .A1(a1_b), .S(s), .Y(y));
endmodule
