// fa_map.v -- Yosys techmap of the full adders that extract_fa finds ($fa) onto Mezadd cells.
//
// ORFS runs it as ADDER_MAP_FILE (scripts/synth.tcl: extract_fa; techmap -map ADDER_MAP_FILE;
// techmap), after the coarse and fine synthesis of plain RTL (a + b, a * b) and before
// dfflibmap and abc. Per bit of a $fa (X = carry = majority, Y = sum = A ^ B ^ C):
//   - three live inputs: one full-adder cell of the library (lib/cells.tcl), pins A B CIN
//     SUM COUT. The carry variants (_even / _odd) are electrically identical full adders
//     that differ only in which end of the carry track is CIN; the choice alternates with
//     the parity of the $fa cell's id (the last digit of its name), so that a block holds
//     both layouts.
//   - a constant input (extract_fa's half adders, and constant carries): plain logic,
//     which the generic techmap and abc then map onto kit cells. A full-adder cell with a
//     tied input is larger and slower than the kit's xor2/and2.
// Drive strength: mirror28_x1 by default; `define MEZADD_FA_X2 before including this file
// (block/synth/fa_map_x2.v) maps onto mirror28_x2.
(* techmap_celltype = "$fa" *)
module _mezadd_fa (A, B, C, X, Y);
    parameter WIDTH = 1;
    (* force_downto *) input  [WIDTH-1:0] A, B, C;
    (* force_downto *) output [WIDTH-1:0] X, Y;

    parameter _TECHMAP_CONSTMSK_A_ = 0;
    parameter _TECHMAP_CONSTMSK_B_ = 0;
    parameter _TECHMAP_CONSTMSK_C_ = 0;
    parameter _TECHMAP_CELLNAME_ = "";

    // the cell name's last character; its lowest bit is the parity of a trailing digit
    localparam ODD = _TECHMAP_CELLNAME_[0];

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : slice
            if (_TECHMAP_CONSTMSK_A_[i] || _TECHMAP_CONSTMSK_B_[i] || _TECHMAP_CONSTMSK_C_[i]) begin : gates
                assign Y[i] = A[i] ^ B[i] ^ C[i];
                assign X[i] = (A[i] & B[i]) | (C[i] & (A[i] ^ B[i]));
            end else if (ODD ^ i[0]) begin : odd
`ifdef MEZADD_FA_X2
                mirror28_x2_odd  fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .SUM(Y[i]), .COUT(X[i]));
`else
                mirror28_x1_odd  fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .SUM(Y[i]), .COUT(X[i]));
`endif
            end else begin : even
`ifdef MEZADD_FA_X2
                mirror28_x2_even fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .SUM(Y[i]), .COUT(X[i]));
`else
                mirror28_x1_even fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .SUM(Y[i]), .COUT(X[i]));
`endif
            end
        end
    endgenerate
endmodule
