# Routed blocks: ours against the stronger kit-only twin

Written by `block/report.tcl` from `build/block/` (`make block`); do not edit by hand. Liberty of our cells: lib/mezadd_typ.lib (2026-12-17 17:12 UTC), lib/mezadd_slow.lib (2026-12-17 17:12 UTC).

## Method

Flow: OpenROAD-flow-scripts on ihp-sg13g2 with the kit's LEF, Liberty, GDS and CDL from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell`, no hooks: ORFS's own global and detailed placement,
power grid (`block/pdn.tcl`: the platform's, TopMetal straps at half the pitch so that the small
65 % cores fit it), CTS and routing place and connect our cells like any kit cell. Core from
CORE_UTILIZATION 65 % of the synthesized cell area, the same rule in every column. One clock `clk`
(`block/constraint.sdc`, every register on its rising edge, inputs and outputs at 20 % of the
period), at the default 10.0 ns and at the twin's tightest period.

Each design is plain RTL (`a + b + ci`, `a * b`, `acc + a * b`, `a + b + c + d + e + f`; add4x8
names a row of compressors) and runs three ways:

- **twin**: kit cells only, ORFS's synthesis as it stands, once with the platform's Kogge-Stone
  lookahead (ORFS's default) and once with Yosys's own Brent-Kung; the one with the larger slow
  setup slack at 10.0 ns is the twin, and its tightest clock at slow is found by bisection on the
  period (`block/flow.tcl`: the first run at its critical path at 10.0 ns, then halving the
  interval, 5 ORFS runs at most, slow setup and hold slack >= 0).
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
stops after 10 iterations (`block/common.mk`); whatever it leaves is in the sign-off counts.

The LEF the router sees is `lib/mezadd.lef`, the routing abstract written by `flow/abstract.py`
(`make views`): the layouts' exact Metal2/Metal3/Via1/Via2 shapes as OBS and each pin's own strap
added to its port (Magic's `lef write -hide` blobs leave no Via2 access point on a 0.20 um pin).
The routed GDS goes through the full DRC and LVS, so the abstract cannot hide a violation.

## Against the twin at its tightest clock

Ours in tree mode, at the clock period the twin just meets at slow (bisection below). The targets (reports/targets.md) read this table.

| design | multiplier or multi-operand sum | twin's tightest clock (ns) | ours slow setup / hold slack (ns) | cell area ours / twin (um^2) | area ratio | activity power ours / twin (mW) | power ratio |
|---|---|---|---|---|---|---|---|
| add8 | no | 1.91 | 0.076 / 0.176 | 2316.99 / 2396.82 | 0.967 | 1.4276 / 1.4436 | 0.989 |
| mul4 | yes | 2.50 | -0.535 / 0.332 | 1839.80 / 2044.83 | 0.900 | 0.6315 / 0.6539 | 0.966 |
| add16 | no | 2.67 | 0.018 / 0.285 | 4831.75 / 4762.80 | 1.014 | 2.0895 / 2.0733 | 1.008 |
| add4x8 | yes | 3.53 | 0.569 / 0.439 | 3784.84 / 4731.96 | 0.800 | 1.2669 / 1.4599 | 0.868 |
| mac8 | yes | 5.07 | -0.897 / 0.550 | 7121.52 / 9409.48 | 0.757 | 1.1528 / 1.3965 | 0.825 |
| add6x8 | yes | 3.81 | 0.085 / 0.357 | 5787.94 / 7197.72 | 0.804 | 1.9804 / 2.1756 | 0.910 |

## Overview

| design | run | full adders mapped | tree depth | simulation synth / routed | DRC items | LVS | setup slack typ / slow (ns) |
|---|---|---|---|---|---|---|---|
| add8 | twin, 1.91 ns | 0 | 0 | ok / ok | 2 | PASS | 0.734 / 0.046 |
| add8 | ours tree, 1.91 ns | 0 | 0 | ok / ok | 0 | PASS | 0.746 / 0.076 |
| add8 | ours area, 1.91 ns | 8 | 8 | ok / ok | 0 | PASS | -0.099 / -1.318 |
| add8 | twin, 10.00 ns | 0 | 0 | ok / ok | 2 | PASS | 7.561 / 7.307 |
| add8 | ours tree, 10.00 ns | 0 | 0 | ok / ok | 0 | PASS | 7.560 / 7.305 |
| add8 | ours area, 10.00 ns | 8 | 8 | ok / ok | 0 | PASS | 7.566 / 6.695 |
| mul4 | twin, 2.50 ns | 0 | 0 | ok / ok | 0 | PASS | 0.949 / 0.051 |
| mul4 | ours tree, 2.50 ns | 3 | 2 | ok / ok | 0 | PASS | 0.600 / -0.535 |
| mul4 | ours area, 2.50 ns | 5 | 4 | ok / ok | 0 | PASS | 0.198 / -1.162 |
| mul4 | twin, 10.00 ns | 0 | 0 | ok / ok | 0 | PASS | 7.584 / 7.343 |
| mul4 | ours tree, 10.00 ns | 3 | 2 | ok / ok | 0 | PASS | 7.592 / 6.897 |
| mul4 | ours area, 10.00 ns | 5 | 4 | ok / ok | 0 | PASS | 7.593 / 6.204 |
| add16 | twin, 2.67 ns | 0 | 0 | ok / ok | 0 | PASS | 1.011 / 0.072 |
| add16 | ours tree, 2.67 ns | 0 | 0 | ok / ok | 0 | PASS | 0.990 / 0.018 |
| add16 | ours area, 2.67 ns | 16 | 16 | ok / ok | 0 | PASS | -0.949 / -3.133 |
| add16 | twin, 10.00 ns | 0 | 0 | ok / ok | 0 | PASS | 7.530 / 7.257 |
| add16 | ours tree, 10.00 ns | 0 | 0 | ok / ok | 1 | PASS | 7.515 / 7.234 |
| add16 | ours area, 10.00 ns | 16 | 16 | ok / ok | 0 | PASS | 5.418 / 2.610 |
| add4x8 | twin, 3.53 ns | 0 | 0 | ok / ok | 6 | PASS | 1.339 / 0.069 |
| add4x8 | ours tree, 3.53 ns | 0 | 2 | ok / ok | 0 | PASS | 1.673 / 0.569 |
| add4x8 | ours area, 3.53 ns | 7 | 9 | ok / ok | 0 | PASS | 0.672 / -1.078 |
| add4x8 | twin, 10.00 ns | 0 | 0 | ok / ok | 6 | PASS | 7.541 / 6.476 |
| add4x8 | ours tree, 10.00 ns | 0 | 2 | ok / ok | 0 | PASS | 7.519 / 6.970 |
| add4x8 | ours area, 10.00 ns | 7 | 9 | ok / ok | 0 | PASS | 7.142 / 5.392 |
| mac8 | twin, 5.07 ns | 0 | 0 | ok / ok | 0 | PASS | 1.867 / 0.043 |
| mac8 | ours tree, 5.07 ns | 49 | 4 | ok / ok | 0 | PASS | 1.297 / -0.897 |
| mac8 | ours area, 5.07 ns | 59 | 16 | ok / ok | 0 | PASS | 0.233 / -2.719 |
| mac8 | twin, 10.00 ns | 0 | 0 | ok / ok | 0 | PASS | 6.770 / 4.935 |
| mac8 | ours tree, 10.00 ns | 49 | 4 | ok / ok | 0 | PASS | 6.232 / 4.021 |
| mac8 | ours area, 10.00 ns | 59 | 16 | ok / ok | 0 | PASS | 4.064 / 0.466 |
| add6x8 | twin, 3.81 ns | 0 | 0 | ok / ok | 1 | PASS | 1.396 / 0.024 |
| add6x8 | ours tree, 3.81 ns | 31 | 3 | ok / ok | 1 | PASS | 1.480 / 0.085 |
| add6x8 | ours area, 3.81 ns | 37 | 9 | ok / ok | 0 | PASS | 0.679 / -1.231 |
| add6x8 | twin, 10.00 ns | 0 | 0 | ok / ok | 1 | PASS | 7.428 / 6.196 |
| add6x8 | ours tree, 10.00 ns | 31 | 3 | ok / ok | 0 | PASS | 7.430 / 6.339 |
| add6x8 | ours area, 10.00 ns | 37 | 9 | ok / ok | 0 | PASS | 6.869 / 4.959 |

## Loads on our cells' outputs

Total capacitance of the net on each output pin of our cells (OpenSTA at typ with the routed SPEF: the wire and the input pins it drives), in every run of ours at the default clock. The library's x1 is sized for 10 fF on every output (flow/sweep.tcl load_default), x2 and x4 for twice and four times that; the last row is every run's outputs together.

| design | CARRY fF least / median / greatest (n) | COUT fF least / median / greatest (n) | SUM fF least / median / greatest (n) | every output |
|---|---|---|---|---|
| add8, ours tree | - | - | - | - |
| add8, ours area | - | 4.0 / 13.8 / 20.6 (8) | 2.2 / 2.6 / 9.4 (8) | 2.2 / 6.7 / 20.6 (16) |
| mul4, ours tree | - | 24.8 / 29.2 / 32.1 (3) | 11.7 / 13.4 / 26.6 (3) | 11.7 / 25.7 / 32.1 (6) |
| mul4, ours area | - | 12.1 / 14.2 / 26.4 (5) | 2.2 / 2.7 / 12.6 (5) | 2.2 / 12.2 / 26.4 (10) |
| add16, ours tree | - | - | - | - |
| add16, ours area | - | 3.3 / 11.8 / 12.7 (16) | 1.9 / 2.9 / 4.6 (16) | 1.9 / 4.4 / 12.7 (32) |
| add4x8, ours tree | 14.5 / 19.0 / 25.9 (8) | 10.9 / 12.6 / 21.7 (8) | 4.2 / 16.4 / 21.7 (8) | 4.2 / 15.5 / 25.9 (24) |
| add4x8, ours area | 11.3 / 13.4 / 15.7 (8) | 4.0 / 11.9 / 13.6 (15) | 2.1 / 4.1 / 16.0 (15) | 2.1 / 12.3 / 16.0 (38) |
| mac8, ours tree | - | 10.5 / 14.1 / 55.4 (49) | 9.4 / 13.2 / 40.2 (49) | 9.4 / 13.4 / 55.4 (98) |
| mac8, ours area | - | 3.5 / 12.3 / 17.7 (59) | 2.6 / 12.2 / 31.9 (59) | 2.6 / 12.3 / 31.9 (118) |
| add6x8, ours tree | - | 10.6 / 13.8 / 34.9 (31) | 2.2 / 13.5 / 29.3 (31) | 2.2 / 13.5 / 34.9 (62) |
| add6x8, ours area | - | 3.6 / 5.0 / 16.2 (37) | 2.1 / 4.5 / 15.0 (37) | 2.1 / 4.9 / 16.2 (74) |
| all designs | 11.3 / 15.5 / 25.9 (16) | 3.3 / 12.5 / 55.4 (231) | 1.9 / 12.2 / 40.2 (231) | 1.9 / 12.3 / 55.4 (478) |

## add8

RTL `block/rtl/add8.v`; CORE_UTILIZATION 65 % in every column. Twin at 10.00 ns, slow setup slack: Kogge-Stone (the platform's) 7.305 ns, Brent-Kung (Yosys's) 7.307 ns; the twin is Brent-Kung, and ours uses its lookahead. Its critical path at 10.00 ns: 2.693 ns. Bisection (5 ORFS runs at most, slow setup and hold slack >= 0): 2.70 ns meets, 2.03 ns meets, 1.53 ns misses, 1.78 ns misses, 1.91 ns meets; tightest: **1.91 ns**.

| | twin, 1.91 ns | ours tree, 1.91 ns | ours area, 1.91 ns | twin, 10.00 ns | ours tree, 10.00 ns | ours area, 10.00 ns |
|---|---|---|---|---|---|---|
| full adders mapped (synthesized netlist) | 0 | 0 | 8 (mirror28_x2_even x4, mirror28_x2_odd x4) | 0 | 0 | 8 (mirror28_x2_even x4, mirror28_x2_odd x4) |
| tree depth (our cells on one path) | 0 | 0 | 8 | 0 | 0 | 8 |
| our cells in the routed netlist | none | none | mirror28_x2_even x4, mirror28_x2_odd x4 | none | none | mirror28_x2_even x4, mirror28_x2_odd x4 |
| simulation, synthesized / routed netlist | ok (302 vectors, 0 errors) / ok (302 vectors, 0 errors) | ok (302 vectors, 0 errors) / ok (302 vectors, 0 errors) | ok (302 vectors, 0 errors) / ok (302 vectors, 0 errors) | ok (302 vectors, 0 errors) / ok (302 vectors, 0 errors) | ok (302 vectors, 0 errors) / ok (302 vectors, 0 errors) | ok (302 vectors, 0 errors) / ok (302 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 2396.82 | 2316.99 | 2059.34 | 2396.82 | 2316.99 | 2055.72 |
| core area (um^2) | 2895.78 | 2618.18 | 2242.60 | 2895.78 | 2618.18 | 2242.60 |
| utilization reached (final, %) | 82.8 | 88.5 | 91.8 | 82.8 | 88.5 | 91.7 |
| worst setup slack / TNS typ (ns) | 0.734 / 0.000 | 0.746 / 0.000 | -0.099 / -0.099 | 7.561 / 0.000 | 7.560 / 0.000 | 7.566 / 0.000 |
| worst setup slack / TNS slow (ns) | 0.046 / 0.000 | 0.076 / 0.000 | -1.318 / -4.421 | 7.307 / 0.000 | 7.305 / 0.000 | 6.695 / 0.000 |
| worst hold slack typ / slow (ns) | 0.258 / 0.180 | 0.256 / 0.176 | 0.262 / 0.185 | 0.308 / 0.492 | 0.309 / 0.494 | 0.383 / 0.609 |
| power typ, testbench activity (mW) | 1.4436 | 1.4276 | 1.3690 | 0.2758 | 0.2720 | 0.2605 |
| power typ, ORFS default activity (mW) | 1.0316 | 1.0294 | 1.0148 | 0.1972 | 0.1963 | 0.1935 |
| DRC items (run_drc.py) | 2 (M3.b: 2) | 0 | 0 | 2 (M3.b: 2) | 0 | 0 |
| LVS | PASS, transistors 1552 extracted / 1552 schematic | PASS, transistors 1480 extracted / 1480 schematic | PASS, transistors 1304 extracted / 1304 schematic | PASS, transistors 1554 extracted / 1554 schematic | PASS, transistors 1480 extracted / 1480 schematic | PASS, transistors 1310 extracted / 1310 schematic |
| shorts at our cells (extracted) | none | none | none | none | none | none |
| run time ORFS+STA / sign-off (s) | 161 / 57 | 129 / 63 | 116 / 46 | 353 / 63 | 148 / 68 | 128 / 58 |

## mul4

RTL `block/rtl/mul4.v`; CORE_UTILIZATION 65 % in every column. Twin at 10.00 ns, slow setup slack: Kogge-Stone (the platform's) 7.343 ns, Brent-Kung (Yosys's) 7.306 ns; the twin is Kogge-Stone, and ours uses its lookahead. Its critical path at 10.00 ns: 2.657 ns. Bisection (5 ORFS runs at most, slow setup and hold slack >= 0): 2.66 ns meets, 2.00 ns misses, 2.33 ns misses, 2.50 ns meets, 2.42 ns misses; tightest: **2.50 ns**.

| | twin, 2.50 ns | ours tree, 2.50 ns | ours area, 2.50 ns | twin, 10.00 ns | ours tree, 10.00 ns | ours area, 10.00 ns |
|---|---|---|---|---|---|---|
| full adders mapped (synthesized netlist) | 0 | 3 (mirror28_x1_even x1, mirror28_x1_odd x2) | 5 (mirror28_x1_even x3, mirror28_x1_odd x2) | 0 | 3 (mirror28_x1_even x1, mirror28_x1_odd x2) | 5 (mirror28_x1_even x3, mirror28_x1_odd x2) |
| tree depth (our cells on one path) | 0 | 2 | 4 | 0 | 2 | 4 |
| our cells in the routed netlist | none | mirror28_x1_even x1, mirror28_x1_odd x2 | mirror28_x1_even x3, mirror28_x1_odd x2 | none | mirror28_x1_even x1, mirror28_x1_odd x2 | mirror28_x1_even x3, mirror28_x1_odd x2 |
| simulation, synthesized / routed netlist | ok (256 vectors, 0 errors) / ok (256 vectors, 0 errors) | ok (256 vectors, 0 errors) / ok (256 vectors, 0 errors) | ok (256 vectors, 0 errors) / ok (256 vectors, 0 errors) | ok (256 vectors, 0 errors) / ok (256 vectors, 0 errors) | ok (256 vectors, 0 errors) / ok (256 vectors, 0 errors) | ok (256 vectors, 0 errors) / ok (256 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 2044.83 | 1839.80 | 1763.60 | 2044.83 | 1839.80 | 1763.60 |
| core area (um^2) | 2571.00 | 2199.05 | 2177.28 | 2571.00 | 2199.05 | 2177.28 |
| utilization reached (final, %) | 79.5 | 83.7 | 81.0 | 79.5 | 83.7 | 81.0 |
| worst setup slack / TNS typ (ns) | 0.949 / 0.000 | 0.600 / 0.000 | 0.198 / 0.000 | 7.584 / 0.000 | 7.592 / 0.000 | 7.593 / 0.000 |
| worst setup slack / TNS slow (ns) | 0.051 / 0.000 | -0.535 / -1.332 | -1.162 / -2.841 | 7.343 / 0.000 | 6.897 / 0.000 | 6.204 / 0.000 |
| worst hold slack typ / slow (ns) | 0.278 / 0.322 | 0.321 / 0.332 | 0.328 / 0.338 | 0.279 / 0.442 | 0.335 / 0.535 | 0.324 / 0.514 |
| power typ, testbench activity (mW) | 0.6539 | 0.6315 | 0.6098 | 0.1625 | 0.1571 | 0.1525 |
| power typ, ORFS default activity (mW) | 0.5461 | 0.5463 | 0.5363 | 0.1359 | 0.1361 | 0.1341 |
| DRC items (run_drc.py) | 0 | 0 | 0 | 0 | 0 | 0 |
| LVS | PASS, transistors 1352 extracted / 1352 schematic | PASS, transistors 1224 extracted / 1224 schematic | PASS, transistors 1190 extracted / 1190 schematic | PASS, transistors 1360 extracted / 1360 schematic | PASS, transistors 1220 extracted / 1220 schematic | PASS, transistors 1186 extracted / 1186 schematic |
| shorts at our cells (extracted) | none | none | none | none | none | none |
| run time ORFS+STA / sign-off (s) | 177 / 71 | 139 / 70 | 125 / 60 | 367 / 66 | 122 / 53 | 114 / 83 |

## add16

RTL `block/rtl/add16.v`; CORE_UTILIZATION 65 % in every column. Twin at 10.00 ns, slow setup slack: Kogge-Stone (the platform's) 7.257 ns, Brent-Kung (Yosys's) 7.248 ns; the twin is Kogge-Stone, and ours uses its lookahead. Its critical path at 10.00 ns: 2.743 ns. Bisection (5 ORFS runs at most, slow setup and hold slack >= 0): 2.75 ns meets, 2.07 ns misses, 2.41 ns misses, 2.58 ns misses, 2.67 ns meets; tightest: **2.67 ns**.

| | twin, 2.67 ns | ours tree, 2.67 ns | ours area, 2.67 ns | twin, 10.00 ns | ours tree, 10.00 ns | ours area, 10.00 ns |
|---|---|---|---|---|---|---|
| full adders mapped (synthesized netlist) | 0 | 0 | 16 (mirror28_x1_even x8, mirror28_x1_odd x8) | 0 | 0 | 16 (mirror28_x1_even x8, mirror28_x1_odd x8) |
| tree depth (our cells on one path) | 0 | 0 | 16 | 0 | 0 | 16 |
| our cells in the routed netlist | none | none | mirror28_x1_even x1, mirror28_x2_even x15 | none | none | mirror28_x1_even x8, mirror28_x1_odd x8 |
| simulation, synthesized / routed netlist | ok (303 vectors, 0 errors) / ok (303 vectors, 0 errors) | ok (303 vectors, 0 errors) / ok (303 vectors, 0 errors) | ok (303 vectors, 0 errors) / ok (303 vectors, 0 errors) | ok (303 vectors, 0 errors) / ok (303 vectors, 0 errors) | ok (303 vectors, 0 errors) / ok (303 vectors, 0 errors) | ok (303 vectors, 0 errors) / ok (303 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 4762.80 | 4831.75 | 3977.16 | 4755.54 | 4831.75 | 3783.02 |
| core area (um^2) | 5806.08 | 5842.37 | 4287.43 | 5806.08 | 5842.37 | 4287.43 |
| utilization reached (final, %) | 82.0 | 82.7 | 92.8 | 81.9 | 82.7 | 88.2 |
| worst setup slack / TNS typ (ns) | 1.011 / 0.000 | 0.990 / 0.000 | -0.949 / -3.685 | 7.530 / 0.000 | 7.515 / 0.000 | 5.418 / 0.000 |
| worst setup slack / TNS slow (ns) | 0.072 / 0.000 | 0.018 / 0.000 | -3.133 / -20.247 | 7.257 / 0.000 | 7.234 / 0.000 | 2.610 / 0.000 |
| worst hold slack typ / slow (ns) | 0.309 / 0.283 | 0.308 / 0.285 | 0.355 / 0.254 | 0.312 / 0.496 | 0.310 / 0.497 | 0.357 / 0.569 |
| power typ, testbench activity (mW) | 2.0733 | 2.0895 | 1.8835 | 0.5526 | 0.5590 | 0.4869 |
| power typ, ORFS default activity (mW) | 1.5180 | 1.5235 | 1.4098 | 0.4046 | 0.4075 | 0.3688 |
| DRC items (run_drc.py) | 0 | 0 | 0 | 0 | 1 (M1.b: 1) | 0 |
| LVS | PASS, transistors 3096 extracted / 3096 schematic | PASS, transistors 3126 extracted / 3126 schematic | PASS, transistors 2530 extracted / 2530 schematic | PASS, transistors 3094 extracted / 3094 schematic | PASS, transistors 3122 extracted / 3122 schematic | PASS, transistors 2556 extracted / 2556 schematic |
| shorts at our cells (extracted) | none | none | none | none | none | none |
| run time ORFS+STA / sign-off (s) | 192 / 83 | 222 / 88 | 149 / 65 | 363 / 86 | 220 / 74 | 133 / 52 |

## add4x8

RTL `block/rtl/add4x8.v`; CORE_UTILIZATION 65 % in every column. Twin at 10.00 ns, slow setup slack: Kogge-Stone (the platform's) 6.476 ns, Brent-Kung (Yosys's) 6.476 ns; the twin is Brent-Kung, and ours uses its lookahead. Its critical path at 10.00 ns: 3.524 ns. Bisection (5 ORFS runs at most, slow setup and hold slack >= 0): 3.53 ns meets, 2.65 ns misses, 3.09 ns misses, 3.31 ns misses, 3.42 ns misses; tightest: **3.53 ns**.

| | twin, 3.53 ns | ours tree, 3.53 ns | ours area, 3.53 ns | twin, 10.00 ns | ours tree, 10.00 ns | ours area, 10.00 ns |
|---|---|---|---|---|---|---|
| full adders mapped (synthesized netlist) | 0 | 0 | 7 (mirror28_x1_even x4, mirror28_x1_odd x3) | 0 | 0 | 7 (mirror28_x1_even x4, mirror28_x1_odd x3) |
| tree depth (our cells on one path) | 0 | 2 | 9 | 0 | 2 | 9 |
| our cells in the routed netlist | none | comp42_x1_even x4, comp42_x1_odd x4 | mirror28_x1_even x4, mirror28_x1_odd x3, comp42_x1_even x4, comp42_x1_odd x4 | none | comp42_x1_even x4, comp42_x1_odd x4 | mirror28_x1_even x4, mirror28_x1_odd x3, comp42_x1_even x4, comp42_x1_odd x4 |
| simulation, synthesized / routed netlist | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 4731.96 | 3784.84 | 3521.75 | 4731.96 | 3784.84 | 3521.75 |
| core area (um^2) | 5878.66 | 4379.96 | 4194.89 | 5878.66 | 4379.96 | 4194.89 |
| utilization reached (final, %) | 80.5 | 86.4 | 84.0 | 80.5 | 86.4 | 84.0 |
| worst setup slack / TNS typ (ns) | 1.339 / 0.000 | 1.673 / 0.000 | 0.672 / 0.000 | 7.541 / 0.000 | 7.519 / 0.000 | 7.142 / 0.000 |
| worst setup slack / TNS slow (ns) | 0.069 / 0.000 | 0.569 / 0.000 | -1.078 / -2.997 | 6.476 / 0.000 | 6.970 / 0.000 | 5.392 / 0.000 |
| worst hold slack typ / slow (ns) | 0.351 / 0.462 | 0.412 / 0.439 | 0.412 / 0.440 | 0.350 / 0.562 | 0.417 / 0.674 | 0.412 / 0.668 |
| power typ, testbench activity (mW) | 1.4599 | 1.2669 | 1.2235 | 0.5143 | 0.4471 | 0.4319 |
| power typ, ORFS default activity (mW) | 1.1474 | 1.0623 | 1.0152 | 0.4042 | 0.3749 | 0.3584 |
| DRC items (run_drc.py) | 6 (M3.b: 6) | 0 | 0 | 6 (M3.b: 6) | 0 | 0 |
| LVS | PASS, transistors 3090 extracted / 3090 schematic | PASS, transistors 2570 extracted / 2570 schematic | PASS, transistors 2490 extracted / 2490 schematic | PASS, transistors 3090 extracted / 3090 schematic | PASS, transistors 2570 extracted / 2570 schematic | PASS, transistors 2490 extracted / 2490 schematic |
| shorts at our cells (extracted) | none | none | none | none | none | none |
| run time ORFS+STA / sign-off (s) | 268 / 85 | 175 / 80 | 166 / 66 | 327 / 78 | 168 / 78 | 151 / 77 |

## mac8

RTL `block/rtl/mac8.v`; CORE_UTILIZATION 65 % in every column. Twin at 10.00 ns, slow setup slack: Kogge-Stone (the platform's) 3.636 ns, Brent-Kung (Yosys's) 4.935 ns; the twin is Brent-Kung, and ours uses its lookahead. Its critical path at 10.00 ns: 5.065 ns. Bisection (5 ORFS runs at most, slow setup and hold slack >= 0): 5.07 ns meets, 3.81 ns misses, 4.44 ns misses, 4.76 ns misses, 4.92 ns misses; tightest: **5.07 ns**.

| | twin, 5.07 ns | ours tree, 5.07 ns | ours area, 5.07 ns | twin, 10.00 ns | ours tree, 10.00 ns | ours area, 10.00 ns |
|---|---|---|---|---|---|---|
| full adders mapped (synthesized netlist) | 0 | 49 (mirror28_x1_even x24, mirror28_x1_odd x25) | 59 (mirror28_x1_even x29, mirror28_x1_odd x30) | 0 | 49 (mirror28_x1_even x24, mirror28_x1_odd x25) | 59 (mirror28_x1_even x29, mirror28_x1_odd x30) |
| tree depth (our cells on one path) | 0 | 4 | 16 | 0 | 4 | 16 |
| our cells in the routed netlist | none | mirror28_x1_even x24, mirror28_x1_odd x25 | mirror28_x1_even x25, mirror28_x1_odd x26, mirror28_x2_even x8 | none | mirror28_x1_even x24, mirror28_x1_odd x25 | mirror28_x1_even x29, mirror28_x1_odd x30 |
| simulation, synthesized / routed netlist | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 9409.48 | 7121.52 | 6666.11 | 9409.48 | 7121.52 | 6243.35 |
| core area (um^2) | 13949.10 | 9765.10 | 8404.30 | 13949.10 | 9765.10 | 8404.30 |
| utilization reached (final, %) | 67.5 | 72.9 | 79.3 | 67.5 | 72.9 | 74.3 |
| worst setup slack / TNS typ (ns) | 1.867 / 0.000 | 1.297 / 0.000 | 0.233 / 0.000 | 6.770 / 0.000 | 6.232 / 0.000 | 4.064 / 0.000 |
| worst setup slack / TNS slow (ns) | 0.043 / 0.000 | -0.897 / -4.329 | -2.719 / -14.932 | 4.935 / 0.000 | 4.021 / 0.000 | 0.466 / 0.000 |
| worst hold slack typ / slow (ns) | 0.282 / 0.444 | 0.350 / 0.550 | 0.306 / 0.486 | 0.333 / 0.530 | 0.350 / 0.551 | 0.306 / 0.487 |
| power typ, testbench activity (mW) | 1.3965 | 1.1528 | 1.1314 | 0.7083 | 0.5845 | 0.5466 |
| power typ, ORFS default activity (mW) | 1.8135 | 1.8489 | 1.6083 | 0.9198 | 0.9346 | 0.7434 |
| DRC items (run_drc.py) | 0 | 0 | 0 | 0 | 0 | 0 |
| LVS | PASS, transistors 6552 extracted / 6552 schematic | PASS, transistors 5244 extracted / 5244 schematic | PASS, transistors 4720 extracted / 4720 schematic | PASS, transistors 6578 extracted / 6578 schematic | PASS, transistors 5238 extracted / 5238 schematic | PASS, transistors 4648 extracted / 4648 schematic |
| shorts at our cells (extracted) | none | none | none | none | none | none |
| run time ORFS+STA / sign-off (s) | 518 / 156 | 381 / 117 | 309 / 114 | 572 / 145 | 297 / 106 | 208 / 96 |

## add6x8

RTL `block/rtl/add6x8.v`; CORE_UTILIZATION 65 % in every column. Twin at 10.00 ns, slow setup slack: Kogge-Stone (the platform's) 6.196 ns, Brent-Kung (Yosys's) 6.196 ns; the twin is Kogge-Stone, and ours uses its lookahead. Its critical path at 10.00 ns: 3.804 ns. Bisection (5 ORFS runs at most, slow setup and hold slack >= 0): 3.81 ns meets, 2.86 ns misses, 3.34 ns misses, 3.58 ns misses, 3.70 ns misses; tightest: **3.81 ns**.

| | twin, 3.81 ns | ours tree, 3.81 ns | ours area, 3.81 ns | twin, 10.00 ns | ours tree, 10.00 ns | ours area, 10.00 ns |
|---|---|---|---|---|---|---|
| full adders mapped (synthesized netlist) | 0 | 31 (mirror28_x1_even x16, mirror28_x1_odd x15) | 37 (mirror28_x1_even x18, mirror28_x1_odd x19) | 0 | 31 (mirror28_x1_even x16, mirror28_x1_odd x15) | 37 (mirror28_x1_even x18, mirror28_x1_odd x19) |
| tree depth (our cells on one path) | 0 | 3 | 9 | 0 | 3 | 9 |
| our cells in the routed netlist | none | mirror28_x1_even x16, mirror28_x1_odd x15 | mirror28_x1_even x18, mirror28_x1_odd x19 | none | mirror28_x1_even x16, mirror28_x1_odd x15 | mirror28_x1_even x18, mirror28_x1_odd x19 |
| simulation, synthesized / routed netlist | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) / ok (4098 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 7197.72 | 5787.94 | 5720.80 | 7197.72 | 5787.94 | 5720.80 |
| core area (um^2) | 8665.57 | 6591.72 | 6515.51 | 8665.57 | 6591.72 | 6515.51 |
| utilization reached (final, %) | 83.1 | 87.8 | 87.8 | 83.1 | 87.8 | 87.8 |
| worst setup slack / TNS typ (ns) | 1.396 / 0.000 | 1.480 / 0.000 | 0.679 / 0.000 | 7.428 / 0.000 | 7.430 / 0.000 | 6.869 / 0.000 |
| worst setup slack / TNS slow (ns) | 0.024 / 0.000 | 0.085 / 0.000 | -1.231 / -4.418 | 6.196 / 0.000 | 6.339 / 0.000 | 4.959 / 0.000 |
| worst hold slack typ / slow (ns) | 0.379 / 0.354 | 0.422 / 0.357 | 0.442 / 0.360 | 0.379 / 0.612 | 0.424 / 0.678 | 0.442 / 0.710 |
| power typ, testbench activity (mW) | 2.1756 | 1.9804 | 1.9671 | 0.8294 | 0.7533 | 0.7495 |
| power typ, ORFS default activity (mW) | 1.9267 | 1.8832 | 1.7456 | 0.7344 | 0.7159 | 0.6651 |
| DRC items (run_drc.py) | 1 (M3.b: 1) | 1 (M1.b: 1) | 0 | 1 (M3.b: 1) | 0 | 0 |
| LVS | PASS, transistors 4548 extracted / 4548 schematic | PASS, transistors 3804 extracted / 3804 schematic | PASS, transistors 3744 extracted / 3744 schematic | PASS, transistors 4538 extracted / 4538 schematic | PASS, transistors 3800 extracted / 3800 schematic | PASS, transistors 3744 extracted / 3744 schematic |
| shorts at our cells (extracted) | none | none | none | none | none | none |
| run time ORFS+STA / sign-off (s) | 352 / 93 | 210 / 96 | 177 / 75 | 394 / 94 | 224 / 100 | 219 / 87 |
