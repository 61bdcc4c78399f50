// one mux instance, for OpenSTA on the library with a when table
module mux_top (a0, a1, s, x);
    input a0, a1, s;
    output x;
    mux_when u1 (.A0(a0), .A1(a1), .S(s), .X(x));
endmodule
