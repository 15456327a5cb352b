// mul4.v -- 4x4 registered multiplier, plain RTL (a * b). Synthesis maps the full adders of
// the multiplier's adder array onto Mezadd cells (ORFS ADDER_MAP_FILE = block/synth/fa_map.v);
// the partial products, the half adders and all registers are kit cells. Every register is on
// the rising edge of clk, as in add8.v. The kit-only twin is the same file without the map.
module mul4 (
    input  wire       clk,
    input  wire [3:0] a_in,
    input  wire [3:0] b_in,
    output reg  [7:0] p_out
);
    reg [3:0] a, b;

    always @(posedge clk) begin
        a <= a_in;
        b <= b_in;
        p_out <= a * b;
    end
endmodule
