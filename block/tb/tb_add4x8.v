// tb_add4x8.v -- add4x8 against a + b + c + d on 4096 pseudo-random operand sets and the corners
// (all zeros, all ones), timing as in tb_add8.v.
`timescale 1ns/1ps
module tb_add4x8;
    parameter real HALF = 5.0;   // half the clock period, ns (iverilog -P <tb>.HALF=...)
    reg clk = 0; always #(HALF) clk = ~clk;
    reg [1023:0] vcd;           // +vcd=<file>: the design's switching, for the activity power
    reg [7:0] a, b, c, d;
    wire [9:0] y;
    add4x8 dut (.clk(clk), .a_in(a), .b_in(b), .c_in(c), .d_in(d), .y_out(y));
    integer i, errors = 0;
    reg [9:0] expect_q;
    reg [31:0] r;
    initial begin
        if ($value$plusargs("vcd=%s", vcd)) begin $dumpfile(vcd); $dumpvars(0, dut); end
        a = 0; b = 0; c = 0; d = 0; r = 32'h1234_5678;
        for (i = 0; i < 4100; i = i + 1) begin
            @(negedge clk);
            if (i > 1 && y !== expect_q) begin
                errors = errors + 1;
                if (errors < 10) $display("MISMATCH vector %0d: got %0d expected %0d", i - 2, y, expect_q);
            end
            expect_q = a + b + c + d;
            r = r * 32'd1664525 + 32'd1013904223;       // a fixed LCG: the same vectors every run
            {a, b, c, d} = (i == 0) ? 32'h0 : (i == 1) ? 32'hffff_ffff : r;
        end
        $display("add4x8: %0d vectors, %0d errors", 4098, errors);
        $finish;
    end
endmodule
