## Method

Flow: OpenROAD-flow-scripts on ihp-sg13g2 with the kit's LEF, Liberty, GDS and CDL from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell`, no hooks: ORFS's own global and detailed placement,
power grid (`block/pdn.tcl`: the platform's, TopMetal straps at half the pitch so that the small
65 % cores fit it), CTS and routing place and connect our cells like any kit cell. Core from
CORE_UTILIZATION @UTIL@ % of the synthesized cell area, the same rule in every column. One clock `clk`
(`block/constraint.sdc`, every register on its rising edge, inputs and outputs at 20 % of the
period), at the default @PERIOD@ ns and at the twin's tightest period.

Each design is plain RTL (`a + b + ci`, `a * b`, `acc + a * b`, `a + b + c + d + e + f`; add4x8
names a row of compressors) and runs three ways:

- **twin**: kit cells only, ORFS's synthesis as it stands, once with the platform's Kogge-Stone
  lookahead (ORFS's default) and once with Yosys's own Brent-Kung; the one with the larger slow
  setup slack at @PERIOD@ ns is the twin, and its tightest clock at slow is found by bisection on the
  period (`block/flow.tcl`: the first run at its critical path at @PERIOD@ ns, then halving the
  interval, @STEPS@ ORFS runs at most, slow setup and hold slack >= 0).
- **ours, tree mode** (the library's rule): full adders only in carry-save trees.
  `block/synth/tree_macc.v` builds every product, multiply-accumulate and sum of more than two
  operands (Yosys's `$macc`) as a Wallace tree of full adders ahead of one final adder, inside a
  module of its own: `maccmap` compacts the partial products and addends column by column into
  rows and reduces three rows to two per level; the constant bits of the compacted rows are
  propagated through the tree (`techmap t:$fa; opt -full`), so a full adder with a zero input
  becomes a half adder or a wire; `extract_fa` then finds the full adders left in the tree's own
  gates, and `block/synth/fa_map.v` maps each onto `mirror28_x1` (a half adder stays kit logic).
  Carry-propagate adders (`a + b`, the trees' final adders) are the kit's lookahead adders, with
  the twin's lookahead. Nothing is mapped by `extract_fa` on a re-optimized netlist.
- **ours, area mode**: every carry-propagate adder a ripple (`block/synth/lcu_ripple.v`, whose
  `$lcu` rule sorts before the platform's and Yosys's and so is the one taken) and every full
  adder `extract_fa` then finds in the whole netlist (ORFS `ADDER_MAP_FILE`) one of our cells: the
  least area, the longest carry path.

Yosys's techmap takes, of several rules for one cell type, the one whose module name sorts first:
the project's rules are named `_70_`/`_80_` so that they are the ones taken (a rule named after
Yosys's `_90_` ones is never used). add8 maps onto `mirror28_x2` (`block/synth/fa_map_x2.v`);
add4x8's compressors are `comp42_x1` by name, the `_even` / `_odd` variants alternating with the
bit. `abc` and the resizer never pick our cells (`DONT_USE_CELLS`; multi-output cells).

Figures: full adders mapped are our full-adder cells in the synthesized netlist (`1_2_yosys.v`);
tree depth is the most of our cells on one combinational path of it (register to register). Slack:
OpenSTA on the routed netlist with its extracted SPEF (typ: kit 1.20 V 25 C with
lib/mezadd_typ.lib; slow: kit 1.08 V 125 C with lib/mezadd_slow.lib); TNS is the setup TNS. Power
from activity: Icarus simulates the routed netlist under the testbench of `block/tb/` (fixed-seed
vectors against the RTL's arithmetic, at the run's clock), its VCD is read by OpenSTA
(`read_vcd`) at typ with the routed SPEF and `report_power` gives the total; the models are
zero-delay, so glitches are not counted, in either column. ORFS's own power figure (default
activity) is shown beside it. DRC: the kit's `run_drc.py --no_density` (full rule set), verdict =
`<item>`s in the lyrdb, a crash is a failure. LVS: the kit's `run_lvs.py --run_mode=deep` against
`write_cdl -include_fillers` with the kit CDL and ours (`block/cdl.tcl`); pass = `Comparison mode:
PASS` and equal transistor counts. Shorts at our cells: in the extracted netlist, signal pins of
our cells that came out on VDD/VSS, and nets joining two of their outputs. The detailed router
stops after @ITER@ iterations (`block/common.mk`); whatever it leaves is in the sign-off counts.

The LEF the router sees is `lib/mezadd.lef`, the routing abstract written by `flow/abstract.py`
(`make views`): the layouts' exact Metal2/Metal3/Via1/Via2 shapes as OBS and each pin's own strap
added to its port (Magic's `lef write -hide` blobs leave no Via2 access point on a 0.20 um pin).
The routed GDS goes through the full DRC and LVS, so the abstract cannot hide a violation.
