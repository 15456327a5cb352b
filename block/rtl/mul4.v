// mul4.v -- 4x4 registered array multiplier (carry-ripple rows) whose full adders are Mezadd
// library cells; partial products (AND) and all registers are kit cells.
//
// Row i (i = 1..3) adds partial product row pp_i to the shifted sum of the row above in a
// 4-bit ripple of full adders (CIN of the first adder of a row is 0); product bit i is the
// row's first SUM. 12 full adders. Every register is on the falling edge of clk, as in add8.v.
// The first adder of row 1 is the odd domino27 slice (CLK = clk): its inputs are partial
// products of the falling-edge input registers (static, settled before clk rises) and the
// constant 0 carry, so they never change while it evaluates; everything after it is static
// mirror28 logic captured at the next falling edge. Along each row's carry chain the variants
// alternate (odd, even, odd, even in row 1; even, odd, ... in rows 2 and 3), so that each row can
// be placed as one stack of slices with the carries joined by abutment (block/hooks/place.tcl).
// The kit-only twin compiles this same file against block/rtl/fa_kit.v.
module mul4 (
    input  wire       clk,
    input  wire [3:0] a_in,
    input  wire [3:0] b_in,
    output reg  [7:0] p_out
);
    reg  [3:0] a, b;
    wire [7:0] p;

    always @(negedge clk) begin
        a <= a_in;
        b <= b_in;
        p_out <= p;
    end

    wire [3:0] pp0 = a & {4{b[0]}};
    wire [3:0] pp1 = a & {4{b[1]}};
    wire [3:0] pp2 = a & {4{b[2]}};
    wire [3:0] pp3 = a & {4{b[3]}};

    // row 1: x = {0, pp0[3:1]}, y = pp1
    wire [3:0] s1; wire [4:0] c1;
    assign c1[0] = 1'b0;
    (* keep *) domino27_x1_odd  r1_0 (.A(pp0[1]), .B(pp1[0]), .CIN(c1[0]), .CLK(clk), .SUM(s1[0]), .COUT(c1[1]));
    (* keep *) mirror28_x1_even r1_1 (.A(pp0[2]), .B(pp1[1]), .CIN(c1[1]), .SUM(s1[1]), .COUT(c1[2]));
    (* keep *) mirror28_x1_odd  r1_2 (.A(pp0[3]), .B(pp1[2]), .CIN(c1[2]), .SUM(s1[2]), .COUT(c1[3]));
    (* keep *) mirror28_x1_even r1_3 (.A(1'b0),   .B(pp1[3]), .CIN(c1[3]), .SUM(s1[3]), .COUT(c1[4]));

    // row 2: x = {c1[4], s1[3:1]}, y = pp2
    wire [3:0] s2; wire [4:0] c2;
    assign c2[0] = 1'b0;
    (* keep *) mirror28_x2_even r2_0 (.A(s1[1]), .B(pp2[0]), .CIN(c2[0]), .SUM(s2[0]), .COUT(c2[1]));
    (* keep *) mirror28_x2_odd  r2_1 (.A(s1[2]), .B(pp2[1]), .CIN(c2[1]), .SUM(s2[1]), .COUT(c2[2]));
    (* keep *) mirror28_x2_even r2_2 (.A(s1[3]), .B(pp2[2]), .CIN(c2[2]), .SUM(s2[2]), .COUT(c2[3]));
    (* keep *) mirror28_x2_odd  r2_3 (.A(c1[4]), .B(pp2[3]), .CIN(c2[3]), .SUM(s2[3]), .COUT(c2[4]));

    // row 3: x = {c2[4], s2[3:1]}, y = pp3
    wire [3:0] s3; wire [4:0] c3;
    assign c3[0] = 1'b0;
    (* keep *) mirror28_x2_even r3_0 (.A(s2[1]), .B(pp3[0]), .CIN(c3[0]), .SUM(s3[0]), .COUT(c3[1]));
    (* keep *) mirror28_x2_odd  r3_1 (.A(s2[2]), .B(pp3[1]), .CIN(c3[1]), .SUM(s3[1]), .COUT(c3[2]));
    (* keep *) mirror28_x2_even r3_2 (.A(s2[3]), .B(pp3[2]), .CIN(c3[2]), .SUM(s3[2]), .COUT(c3[3]));
    (* keep *) mirror28_x2_odd  r3_3 (.A(c2[4]), .B(pp3[3]), .CIN(c3[3]), .SUM(s3[3]), .COUT(c3[4]));

    assign p = {c3[4], s3, s2[0], s1[0], pp0[0]};
endmodule
