// tb_add8.v -- add8 against a + b + ci: 300 random vectors plus the full carry ripple cases.
// Inputs change at the falling edge, registers capture at the rising edge; the result of the
// vector captured at rising edge n is in s_out/co_out after rising edge n+1.
`timescale 1ns/1ps
module tb_add8;
    parameter real HALF = 5.0;   // half the clock period, ns (iverilog -P <tb>.HALF=...)
    reg clk = 0; always #(HALF) clk = ~clk;
    reg [1023:0] vcd;           // +vcd=<file>: the design's switching, for the activity power
    reg [7:0] a, b; reg ci;
    wire [7:0] s; wire co;
    add8 dut (.clk(clk), .a_in(a), .b_in(b), .ci_in(ci), .s_out(s), .co_out(co));
    integer i, errors = 0;
    // the stimulus's seed, stated here: the same vectors on every simulator run
    integer seed = 20261217;
    reg [8:0] expect_q;
    initial begin
        if ($value$plusargs("vcd=%s", vcd)) begin $dumpfile(vcd); $dumpvars(0, dut); end
        a = 0; b = 0; ci = 0;
        for (i = 0; i < 304; i = i + 1) begin
            @(negedge clk);
            if (i > 1 && {co, s} !== expect_q) begin
                errors = errors + 1;
                if (errors < 10) $display("MISMATCH vector %0d: got %0d expected %0d", i - 2, {co, s}, expect_q);
            end
            expect_q = a + b + ci;   // the vector applied one cycle ago is captured now
            case (i)
                0: begin a = 8'hFF; b = 8'h00; ci = 1; end
                1: begin a = 8'h7F; b = 8'h01; ci = 0; end
                2: begin a = 8'hFF; b = 8'hFF; ci = 1; end
                default: begin a = $random(seed); b = $random(seed); ci = $random(seed); end
            endcase
        end
        $display("add8: %0d vectors, %0d errors", 302, errors);
        $finish;
    end
endmodule
