// Testbench of the three-state buffer model
`timescale 1ns/1ps
module tristate_tb;
    reg a;
    reg te_b;
    wire z;
    integer errors;

    ebufn_case dut (.Z(z), .A(a), .TE_B(te_b));

    // compare Z with its expected level, z included
    task expect_z(input expected);
        begin
            #1;
            if (z !== expected) begin
                $display("FAIL: A=%b TE_B=%b gives Z=%b, not %b", a, te_b, z, expected);
                errors = errors + 1;
            end else begin
                $display("ok: A=%b TE_B=%b gives Z=%b", a, te_b, z);
            end
        end
    endtask

    initial begin
        errors = 0;

        // disabled at both levels of A
        te_b = 1'b1; a = 1'b0; expect_z(1'bz);
        a = 1'b1; expect_z(1'bz);

        // enabled, Z follows A
        te_b = 1'b0; expect_z(1'b1);
        a = 1'b0; expect_z(1'b0);
        a = 1'b1; expect_z(1'b1);

        // disabled again
        te_b = 1'b1; expect_z(1'bz);

        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL: %0d errors", errors);
        $finish;
    end
endmodule
