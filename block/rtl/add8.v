// add8.v -- 8-bit registered ripple-carry adder whose full adders are Mezadd library cells.
//
// Every register is clocked on the FALLING edge of clk. Bit 0 is a domino27 slice whose CLK
// pin is the design clock: it precharges while clk is low and evaluates while clk is high.
// All three of its inputs come straight from falling-edge registers, so they change only in
// the precharge phase and are stable through the whole evaluate phase (no domino input is
// driven by another domino or by logic downstream of one). Bits 1-7 are static mirror28
// slices fed by the domino carry: their result settles during the evaluate phase and is
// captured by the falling-edge output registers at the end of it, before the domino's
// outputs precharge to 0. STA checks both sides with the cells' Liberty: setup of the
// evaluate path (clk rise -> domino -> ripple -> falling capture edge, half a period) and hold
// of the precharge at the same falling edge.
//
// Bits alternate even / odd carry variants (bit 0 even), as in a stack.
// The kit-only twin compiles this same file against block/rtl/fa_kit.v, which defines the
// six cell names as behavioural full adders.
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
    wire [8:0] c;

    always @(negedge clk) begin
        a  <= a_in;
        b  <= b_in;
        ci <= ci_in;
        s_out  <= s;
        co_out <= c[8];
    end

    assign c[0] = ci;

    (* keep *) domino27_x1_even u_fa0 (.A(a[0]), .B(b[0]), .CIN(c[0]), .CLK(clk), .SUM(s[0]), .COUT(c[1]));
    (* keep *) mirror28_x2_odd  u_fa1 (.A(a[1]), .B(b[1]), .CIN(c[1]), .SUM(s[1]), .COUT(c[2]));
    (* keep *) mirror28_x2_even u_fa2 (.A(a[2]), .B(b[2]), .CIN(c[2]), .SUM(s[2]), .COUT(c[3]));
    (* keep *) mirror28_x1_odd  u_fa3 (.A(a[3]), .B(b[3]), .CIN(c[3]), .SUM(s[3]), .COUT(c[4]));
    (* keep *) mirror28_x1_even u_fa4 (.A(a[4]), .B(b[4]), .CIN(c[4]), .SUM(s[4]), .COUT(c[5]));
    (* keep *) mirror28_x1_odd  u_fa5 (.A(a[5]), .B(b[5]), .CIN(c[5]), .SUM(s[5]), .COUT(c[6]));
    (* keep *) mirror28_x1_even u_fa6 (.A(a[6]), .B(b[6]), .CIN(c[6]), .SUM(s[6]), .COUT(c[7]));
    (* keep *) mirror28_x1_odd  u_fa7 (.A(a[7]), .B(b[7]), .CIN(c[7]), .SUM(s[7]), .COUT(c[8]));
endmodule
