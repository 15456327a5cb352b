// add8.v -- 8-bit registered ripple-carry adder in plain RTL (+) that synthesis maps onto the
// library's full adders (ORFS ADDER_MAP_FILE = block/synth/fa_map_x2.v: extract_fa, then
// mirror28_x2 cells), so that the x2 drive is placed and routed in a block.
//
// Every register is clocked on the rising edge of clk. The kit-only twin compiles this same
// file (block/rtl/fa_kit.v is read with it and unused).
module add8 (
    input  wire       clk,
    input  wire [7:0] a_in,
    input  wire [7:0] b_in,
    input  wire       ci_in,
    output reg  [7:0] s_out,
    output reg        co_out
);
    reg  [7:0] a, b;
    reg        ci;
    wire [7:0] s;
    wire       c8;

    always @(posedge clk) begin
        a  <= a_in;
        b  <= b_in;
        ci <= ci_in;
        s_out  <= s;
        co_out <= c8;
    end

    assign {c8, s} = a + b + ci;
endmodule
