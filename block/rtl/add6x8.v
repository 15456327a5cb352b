// add6x8.v -- registered sum of six 8-bit operands in plain RTL (a + b + c + d + e + f, 11
// bits). Synthesis reduces the six operands in a carry-save tree of full adders to two and adds
// those in one final adder (tree mode, block/synth/tree_macc.v). Every register is on the
// rising edge of clk.
module add6x8 (
    input  wire        clk,
    input  wire [7:0]  a_in, b_in, c_in, d_in, e_in, f_in,
    output reg  [10:0] y_out
);
    reg [7:0] a, b, c, d, e, f;

    always @(posedge clk) begin
        a <= a_in; b <= b_in; c <= c_in; d <= d_in; e <= e_in; f <= f_in;
        y_out <= a + b + c + d + e + f;
    end
endmodule
