// tb_mul4.v -- mul4 against a * b on all 256 input pairs (timing as in tb_add8.v).
`timescale 1ns/1ps
module tb_mul4;
    parameter real HALF = 5.0;   // half the clock period, ns (iverilog -P <tb>.HALF=...)
    reg clk = 0; always #(HALF) clk = ~clk;
    reg [1023:0] vcd;           // +vcd=<file>: the design's switching, for the activity power
    reg [3:0] a, b;
    wire [7:0] p;
    mul4 dut (.clk(clk), .a_in(a), .b_in(b), .p_out(p));
    integer i, errors = 0;
    reg [7:0] expect_q;
    initial begin
        if ($value$plusargs("vcd=%s", vcd)) begin $dumpfile(vcd); $dumpvars(0, dut); end
        a = 0; b = 0;
        for (i = 0; i < 258; i = i + 1) begin
            @(negedge clk);
            if (i > 1 && p !== expect_q) begin
                errors = errors + 1;
                if (errors < 10) $display("MISMATCH vector %0d: got %0d expected %0d", i - 2, p, expect_q);
            end
            expect_q = a * b;
            {a, b} = i;
        end
        $display("mul4: %0d vectors, %0d errors", 256, errors);
        $finish;
    end
endmodule
