// Hand-made three-state buffer between ports, for OpenSTA
module ebufn_top (a, te_b, z);
    input a;
    input te_b;
    output z;

    ebufn_case u1 (.A(a), .TE_B(te_b), .Z(z));
endmodule
