// tb_mac8.v -- mac8 against acc + a * b over 4096 pseudo-random operand pairs (a fixed LCG), the
// corners (all ones) and a clear every 512 vectors. The clock's half period HALF (ns) is a
// parameter (iverilog -P tb_mac8.HALF=...); +vcd=<file> dumps the design's switching.
`timescale 1ns/1ps
module tb_mac8;
    parameter real HALF = 5.0;
    reg clk = 0; always #(HALF) clk = ~clk;
    reg [7:0] a, b;
    reg clr;
    wire [19:0] acc;
    mac8 dut (.clk(clk), .clr_in(clr), .a_in(a), .b_in(b), .acc(acc));
    integer i, errors = 0;
    reg [19:0] model, e1, e2;       // the model after this vector, after the last, after the one before
    reg [31:0] r;
    reg [1023:0] vcd;
    initial begin
        if ($value$plusargs("vcd=%s", vcd)) begin $dumpfile(vcd); $dumpvars(0, dut); end
        a = 0; b = 0; clr = 1; r = 32'h2468_ace1; model = 0; e1 = 0; e2 = 0;
        // two cycles of clear first: acc is 0 when the vectors start
        @(negedge clk); @(negedge clk); @(negedge clk);
        for (i = 0; i < 4100; i = i + 1) begin
            // operands go in at a falling edge, into the input registers at the next rising
            // edge and into acc at the one after: acc holds the model of two vectors ago
            if (i > 1 && acc !== e2) begin
                errors = errors + 1;
                if (errors < 10) $display("MISMATCH vector %0d: got %0d expected %0d", i - 2, acc, e2);
            end
            r = r * 32'd1664525 + 32'd1013904223;
            {a, b} = (i == 1) ? 16'hffff : r[31:16];
            clr = (i % 512) == 511;
            model = clr ? 20'd0 : model + a * b;
            e2 = e1; e1 = model;
            @(negedge clk);
        end
        $display("mac8: %0d vectors, %0d errors", 4098, errors);
        $finish;
    end
endmodule
