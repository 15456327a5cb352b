// add4x8.v -- registered sum of four 8-bit operands, y = a + b + c + d: a row of eight Mezadd
// 4:2 compressors (comp42_x1, instantiated by name: a compressor is no generic cell synthesis
// could infer) reduces the four operands to two, SUM and CARRY, and a plain `+` adds those
// (synthesis maps its full adders onto the library's, ORFS ADDER_MAP_FILE = block/synth/fa_map.v).
// Bit i's compressor takes a[i] b[i] c[i] d[i] and bit i-1's COUT as CIN (0 into bit 0): its
// COUT does not depend on its CIN, so the row does not ripple. Per bit
//   X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), so  y = SUM + (CARRY << 1) + (COUT7 << 8),
// one two-operand add: {COUT7, SUM} + {CARRY, 0}.
// The carry variants alternate with the bit (even bits _even, odd bits _odd), as in a stack.
// Every register is on the rising edge of clk. The kit-only twin compiles this same file
// against block/rtl/fa_kit.v, which defines the compressor names as behavioural logic.
module add4x8 (
    input  wire       clk,
    input  wire [7:0] a_in, b_in, c_in, d_in,
    output reg  [9:0] y_out
);
    reg  [7:0] a, b, c, d;
    wire [7:0] s, k, co;
    wire [8:0] ci = {co, 1'b0};

    always @(posedge clk) begin
        a <= a_in; b <= b_in; c <= c_in; d <= d_in;
        y_out <= {1'b0, co[7], s} + {1'b0, k, 1'b0};
    end

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : row
            if (i % 2 == 0) begin : even
                comp42_x1_even u (.X1(a[i]), .X2(b[i]), .X3(c[i]), .X4(d[i]), .CIN(ci[i]),
                                  .SUM(s[i]), .CARRY(k[i]), .COUT(co[i]));
            end else begin : odd
                comp42_x1_odd  u (.X1(a[i]), .X2(b[i]), .X3(c[i]), .X4(d[i]), .CIN(ci[i]),
                                  .SUM(s[i]), .CARRY(k[i]), .COUT(co[i]));
            end
        end
    endgenerate
endmodule
