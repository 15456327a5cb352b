// mac8.v -- registered 8x8 multiply-accumulate in plain RTL: acc <= acc + a * b into a 20-bit
// accumulator (wraps modulo 2^20), with a synchronous clear. Synthesis builds the product's
// partial products and the accumulator as one carry-save tree of full adders ahead of one
// final adder (tree mode, block/synth/tree_macc.v). Every register is on the rising edge of clk.
module mac8 (
    input  wire        clk,
    input  wire        clr_in,
    input  wire [7:0]  a_in,
    input  wire [7:0]  b_in,
    output reg  [19:0] acc
);
    reg [7:0] a, b;
    reg       clr;

    always @(posedge clk) begin
        a   <= a_in;
        b   <= b_in;
        clr <= clr_in;
        acc <= clr ? 20'd0 : acc + a * b;
    end
endmodule
