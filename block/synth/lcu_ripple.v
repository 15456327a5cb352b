// lcu_ripple.v -- ripple-carry lookahead unit for Yosys's `synth -extra-map` (ORFS
// SYNTH_OPERATIONS_ARGS, which replaces the platform's default Kogge-Stone lcu_kogge_stone.v).
//
// The $alu cells of a + b and of the rows of a * b compute their carries in a $lcu. Yosys's
// default is a Brent-Kung prefix tree and ORFS's a Kogge-Stone one: neither holds the carry of
// bit i as majority(A, B, carry of bit i-1), so extract_fa finds few full adders in them. Here
// every carry is CO[i] = G[i] | P[i] & CO[i-1]: with P = A ^ B and G = A & B from $alu that is
// the full adder's carry, which extract_fa (ADDER_MAP_FILE, block/synth/fa_map.v) then maps
// onto the library's full-adder cells. The kit-only twins use the same file (same architecture).
(* techmap_celltype = "$lcu" *)
module _mezadd_lcu_ripple (P, G, CI, CO);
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
