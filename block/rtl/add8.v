// add8.v -- 8-bit registered ripple-carry adder: bit 0 a Mezadd domino slice instantiated by
// name, bits 1-7 plain RTL (+) that synthesis maps onto the library's full adders
// (ORFS ADDER_MAP_FILE = block/synth/fa_map_x2.v: extract_fa, then mirror28_x2 cells).
//
// Every register is clocked on the RISING edge of clk. The domino27 slice's CLK pin is the
// inverted clock (one kit inverter): it precharges while clk is high and evaluates while clk
// is low. All three of its inputs come straight from registers, so they change only at the
// rising edge, in the precharge phase, and are stable through the whole evaluate phase (no
// domino input is driven by another domino or by logic downstream of one). Bits 1-7 are
// static full adders fed by the domino carry: their result settles during the evaluate phase
// and is captured by the output registers at the next rising edge, the end of evaluate,
// before the domino's outputs precharge to 0. STA checks both sides with the cells' Liberty:
// setup of the evaluate path (clk fall -> inverter -> domino -> ripple -> rising capture
// edge, half a period) and hold of the precharge at the same edge.
// (The clock is inverted once for the domino rather than for every register: the kit has no
// falling-edge flip-flop, so falling-edge registers cost a clock inverter each.)
//
// The domino is the only cell named here: a clocked full adder is no generic $fa. The
// kit-only twin compiles this same file against block/rtl/fa_kit.v, which defines the cell
// names as behavioural full adders.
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
    wire       c1, c8;

    always @(posedge clk) begin
        a  <= a_in;
        b  <= b_in;
        ci <= ci_in;
        s_out  <= s;
        co_out <= c8;
    end

    wire clk_n = ~clk;
    domino27_x1_even u_fa0 (.A(a[0]), .B(b[0]), .CIN(ci), .CLK(clk_n), .SUM(s[0]), .COUT(c1));
    assign {c8, s[7:1]} = a[7:1] + b[7:1] + c1;
endmodule
