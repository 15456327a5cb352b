// tree_macc.v -- the tree mode's multipliers and multi-operand sums (block/common.mk,
// MEZADD_MODE = tree; ORFS SYNTH_OPERATIONS_ARGS -extra-map, beside block/synth/fa_map.v).
//
// Yosys's alumacc turns a product, a multiply-accumulate and a sum of more than two operands
// into one $macc cell; a two-operand a + b stays an $alu (a carry-propagate adder, the
// synthesizer's own fast lookahead, kit cells). Each $macc is wrapped in a module of its own
// (techmap_wrap) and built there as:
//   maccmap        the partial products and addends as a bit heap, compacted column by column
//                  into rows and reduced three rows to two per level (a Wallace tree of $fa,
//                  log depth), then one $alu for the final two rows;
//   techmap t:$fa  the tree's full adders as gates, opt -full: the constant bits of the
//                  compacted rows (zeros at the rows' ends) propagate through the tree, so a
//                  full adder with a zero input becomes a half adder or a wire;
//   extract_fa     the full adders left, found again in the tree's own gates only (this module
//                  holds nothing else), as $fa cells.
// The techmap then maps those $fa cells onto our full adders (block/synth/fa_map.v; a half
// adder stays kit logic) and the final $alu onto the run's lookahead. Without the constant
// propagation mac8 (8 x 8 into a 20-bit accumulator) maps 136 full-adder cells and mul4 15;
// with it, 49 and 3 (measured with Yosys 0.69; tests/block.test).
// Yosys's techmap takes, of several rules for one cell type, the one whose module name sorts
// first: _80_mezadd_macc_tree before Yosys's own _90_macc.
(* techmap_wrap = "maccmap; techmap t:$fa; opt -full; extract_fa; opt_clean" *)
(* techmap_celltype = "$macc $macc_v2" *)
module _80_mezadd_macc_tree;
endmodule
