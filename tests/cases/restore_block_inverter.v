// Block with inverters on the nMOS data inputs of a restored selector
module inverter_block (a0, a1, s, y);
  input a0;
  input a1;
  input s;
  output y;
  wire a0_b;
  wire a1_b;

  inv drive0 (.A(a0), .Y(a0_b));
  inv drive1 (.A(a1), .Y(a1_b));
  nsel_drawn select (.A0(a0_b), .A1(a1_b), .S(s), .Y(y));
endmodule
