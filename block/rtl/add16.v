// add16.v -- 16-bit registered adder with carry in and out, plain RTL (a + b + ci). Synthesis
// maps its full adders onto Mezadd cells (ORFS ADDER_MAP_FILE = block/synth/fa_map.v: a ripple
// of 16 mirror28_x1 slices). Every register is on the rising edge of clk, as in add8.v. The
// kit-only twin is the same file without the map.
module add16 (
    input  wire        clk,
    input  wire [15:0] a_in,
    input  wire [15:0] b_in,
    input  wire        ci_in,
    output reg  [15:0] s_out,
    output reg         co_out
);
    reg [15:0] a, b;
    reg        ci;

    always @(posedge clk) begin
        a  <= a_in;
        b  <= b_in;
        ci <= ci_in;
        {co_out, s_out} <= a + b + ci;
    end
endmodule
