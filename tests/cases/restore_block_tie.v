// Block with a tie cell on the select input of a restored selector
module tie_block (a0, a1, y);
  input a0;
  input a1;
  output y;
  wire high;

  tie_high tie (.L_HI(high));
  nsel_drawn select (.A0(a0), .A1(a1), .S(high), .Y(y));
endmodule
