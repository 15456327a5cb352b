// tb_add6x8.v -- add6x8 against a + b + c + d + e + f on 4096 pseudo-random operand sets (a fixed
// LCG) and the corners (all zeros, all ones). The clock's half period HALF (ns) is a parameter
// (iverilog -P tb_add6x8.HALF=...); +vcd=<file> dumps the design's switching.
`timescale 1ns/1ps
module tb_add6x8;
    parameter real HALF = 5.0;
    reg clk = 0; always #(HALF) clk = ~clk;
    reg [7:0] a, b, c, d, e, f;
    wire [10:0] y;
    add6x8 dut (.clk(clk), .a_in(a), .b_in(b), .c_in(c), .d_in(d), .e_in(e), .f_in(f), .y_out(y));
    integer i, errors = 0;
    reg [10:0] expect_q;
    reg [31:0] r, s;
    reg [1023:0] vcd;
    initial begin
        if ($value$plusargs("vcd=%s", vcd)) begin $dumpfile(vcd); $dumpvars(0, dut); end
        a = 0; b = 0; c = 0; d = 0; e = 0; f = 0; r = 32'h1357_9bdf; s = 32'h0f1e_2d3c;
        for (i = 0; i < 4100; i = i + 1) begin
            @(negedge clk);
            if (i > 1 && y !== expect_q) begin
                errors = errors + 1;
                if (errors < 10) $display("MISMATCH vector %0d: got %0d expected %0d", i - 2, y, expect_q);
            end
            expect_q = a + b + c + d + e + f;
            r = r * 32'd1664525 + 32'd1013904223;
            s = s * 32'd22695477 + 32'd1;
            {a, b, c, d, e, f} = (i == 0) ? 48'h0 : (i == 1) ? 48'hffff_ffff_ffff : {r, s[31:16]};
        end
        $display("add6x8: %0d vectors, %0d errors", 4098, errors);
        $finish;
    end
endmodule
