// tb_add16.v -- add16 against a + b + ci: the full carry ripple cases, then 300 random vectors
// (timing as in tb_add8.v: inputs change at the falling edge, the sum of the vector applied one
// cycle earlier is in s_out/co_out then).
`timescale 1ns/1ps
module tb_add16;
    parameter real HALF = 5.0;   // half the clock period, ns (iverilog -P <tb>.HALF=...)
    reg clk = 0; always #(HALF) clk = ~clk;
    reg [1023:0] vcd;           // +vcd=<file>: the design's switching, for the activity power
    reg [15:0] a, b; reg ci;
    wire [15:0] s; wire co;
    add16 dut (.clk(clk), .a_in(a), .b_in(b), .ci_in(ci), .s_out(s), .co_out(co));
    integer i, errors = 0;
    // the stimulus's seed, stated here: the same vectors on every simulator run
    integer seed = 20261217;
    reg [16:0] expect_q;
    initial begin
        if ($value$plusargs("vcd=%s", vcd)) begin $dumpfile(vcd); $dumpvars(0, dut); end
        a = 0; b = 0; ci = 0;
        for (i = 0; i < 305; i = i + 1) begin
            @(negedge clk);
            if (i > 1 && {co, s} !== expect_q) begin
                errors = errors + 1;
                if (errors < 10) $display("MISMATCH vector %0d: got %0d expected %0d", i - 2, {co, s}, expect_q);
            end
            expect_q = a + b + ci;
            case (i)
                0: begin a = 16'hFFFF; b = 16'h0000; ci = 1; end
                1: begin a = 16'h7FFF; b = 16'h0001; ci = 0; end
                2: begin a = 16'hFFFF; b = 16'hFFFF; ci = 1; end
                default: begin a = $random(seed); b = $random(seed); ci = $random(seed); end
            endcase
        end
        $display("add16: %0d vectors, %0d errors", 303, errors);
        $finish;
    end
endmodule
