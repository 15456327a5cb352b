// fa_map.v -- Yosys techmap of full adders ($fa) onto Mezadd cells, in either synthesis mode
// (block/common.mk, MEZADD_MODE):
//   - tree: passed to ORFS's synthesis with -extra-map, beside block/synth/tree_macc.v, so that
//     the fine techmap maps the $fa cells of the carry-save trees (and nothing else: there are
//     no others) as they are built. Yosys's techmap takes, of several rules for one cell type,
//     the one whose module name sorts first: _80_mezadd_fa sorts before Yosys's own _90_fa.
//   - area: ORFS's ADDER_MAP_FILE (scripts/synth.tcl: extract_fa; techmap -map ADDER_MAP_FILE;
//     techmap), after synthesis, on the full adders extract_fa finds in the whole netlist.
// Per bit of a $fa (X = carry = majority, Y = sum = A ^ B ^ C):
//   - three live inputs: one full-adder cell of the library (lib/cells.tcl), pins A B CIN
//     SUM COUT. The carry variants (_even / _odd) are electrically identical full adders
//     that differ only in which end of the carry track is CIN; the choice alternates with
//     the parity of the $fa cell's id (the last digit of its name), so that a block holds
//     both layouts.
//   - a constant input (half adders, constant carries, and the P/G row of every $alu): plain
//     logic, which the generic techmap and abc then map onto kit cells. A full-adder cell with
//     a tied input is larger and slower than the kit's xor2/and2.
// Drive strength: mirror28_x1 by default; `define MEZADD_FA_X2 before including this file
// (block/synth/fa_map_x2.v) maps onto mirror28_x2.
(* techmap_celltype = "$fa" *)
module _80_mezadd_fa (A, B, C, X, Y);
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
