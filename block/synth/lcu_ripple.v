// lcu_ripple.v -- ripple-carry lookahead unit for the area mode (block/common.mk, MEZADD_MODE =
// area; ORFS SYNTH_OPERATIONS_ARGS -extra-map, in place of the platform's Kogge-Stone map).
//
// The $alu cells of a + b and of a multiplier's final add compute their carries in a $lcu.
// Yosys's techmap takes, of several rules for one cell type, the one whose module name sorts
// first: _70_mezadd_lcu_ripple sorts before the platform's _80_lcu_kogge_stone and Yosys's own
// _90_lcu_brent_kung, so every $lcu becomes this ripple. Every carry is
// CO[i] = G[i] | P[i] & CO[i-1]: with P = A ^ B and G = A & B from $alu that is the full
// adder's carry, which extract_fa (ADDER_MAP_FILE, block/synth/fa_map.v) then maps onto the
// library's full-adder cells: each bit of each adder one cell, the least area and the longest
// carry path.
(* techmap_celltype = "$lcu" *)
module _70_mezadd_lcu_ripple (P, G, CI, CO);
    parameter WIDTH = 2;
    (* force_downto *) input  [WIDTH-1:0] P, G;
    input CI;
    (* force_downto *) output [WIDTH-1:0] CO;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : slice
            if (i == 0) begin : first
                assign CO[0] = G[0] | (P[0] & CI);
            end else begin : next
                assign CO[i] = G[i] | (P[i] & CO[i-1]);
            end
        end
    endgenerate
endmodule
