# Routed blocks: our full adders vs the kit-only twin

Written by `block/report.tcl` from `build/block/<design>/result.tcl` (`make block`); do not edit by hand. Liberty of our cells: lib/mezadd_typ.lib (2026-12-17 14:09 UTC), lib/mezadd_slow.lib (2026-12-17 14:09 UTC).

Flow: OpenROAD-flow-scripts on ihp-sg13g2 with the kit's LEF, Liberty, GDS and CDL from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell`, no hooks: ORFS's own global and detailed placement, power grid, CTS and routing place and connect our cells like any kit cell. Plain RTL (`a + b`, `a * b`; add4x8 names a row of compressors): ORFS's synthesis finds the full adders (`extract_fa`) and maps them onto our cells (`ADDER_MAP_FILE`, `block/synth/fa_map.v`); the twin is the same RTL and settings without that map. Core from CORE_UTILIZATION 65 % of the synthesized cell area, the same rule for both columns; clock `clk` 10.0 ns (`block/constraint.sdc`), every register on its rising edge; power grid `block/pdn.tcl` (the platform's, TopMetal straps at half the pitch so that the small 65 % cores fit it). Full adders mapped: our full-adder cells in the synthesized netlist (`1_2_yosys.v`), each one a `$fa` of `extract_fa` with three live inputs. Simulation: Icarus, the testbench of `block/tb/` (random vectors against `a + b` / `a * b`) on the synthesized and on the routed netlist with `lib/mezadd.v` and the kit's Verilog. Slack: OpenSTA on the routed netlist with its extracted SPEF (typ: kit 1.20 V 25 C with lib/mezadd_typ.lib; slow: kit 1.08 V 125 C with lib/mezadd_slow.lib), same clock at both corners; TNS is the setup TNS. Power is ORFS's final report at typ (default activity). Utilization reached: ORFS's final instance utilization (after buffering and resizing). DRC: the kit's `run_drc.py --no_density` (full rule set), verdict = `<item>`s in the lyrdb, a crash is a failure. LVS: the kit's `run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` with the kit CDL and ours (`block/cdl.tcl`); pass = `Comparison mode: PASS` and equal transistor counts. Shorts at our cells: in the extracted netlist, signal pins of our cells that came out on VDD/VSS, and nets joining two of their outputs.

## Overview

| design | full adders mapped | simulation synth / routed | DRC items | LVS | setup slack typ / slow (ns) |
|---|---|---|---|---|---|
| add8 | 8 | ok / ok | 0 | PASS | 7.560 / 6.710 |
| add8_kit | 0 | ok / ok | 2 | PASS | 7.561 / 7.307 |
| mul4 | 4 | ok / ok | 0 | PASS | 7.583 / 6.376 |
| mul4_kit | 0 | ok / ok | 0 | PASS | 7.594 / 7.332 |
| add16 | 16 | ok / ok | 0 | PASS | 5.365 / 2.521 |
| add16_kit | 0 | ok / ok | 0 | PASS | 7.524 / 7.248 |
| add4x8 | 7 | ok / ok | 0 | PASS | 7.142 / 5.392 |
| add4x8_kit | 0 | ok / ok | 6 | PASS | 7.541 / 6.476 |

## Loads on our cells' outputs

Total capacitance of the net on each output pin of our cells (OpenSTA at typ with the routed SPEF: the wire and the input pins it drives). The library's x1 is sized for 10 fF on every output (flow/sweep.tcl load_default), x2 and x4 for twice and four times that (-drive); the last row is every design's outputs together.

| design | CARRY fF least / median / greatest (n) | COUT fF least / median / greatest (n) | SUM fF least / median / greatest (n) | every output |
|---|---|---|---|---|
| add8 | - | 1.9 / 13.9 / 21.1 (8) | 1.9 / 2.4 / 7.7 (8) | 1.9 / 7.2 / 21.1 (16) |
| mul4 | - | 10.7 / 13.2 / 19.0 (4) | 1.9 / 2.1 / 12.5 (4) | 1.9 / 11.1 / 19.0 (8) |
| add16 | - | 3.1 / 11.9 / 13.5 (16) | 1.9 / 2.8 / 4.3 (16) | 1.9 / 3.9 / 13.5 (32) |
| add4x8 | 11.3 / 13.4 / 15.7 (8) | 4.0 / 11.9 / 13.6 (15) | 2.1 / 4.1 / 16.0 (15) | 2.1 / 12.3 / 16.0 (38) |
| all designs | 11.3 / 13.4 / 15.7 (8) | 1.9 / 12.1 / 21.1 (43) | 1.9 / 2.6 / 16.0 (43) | 1.9 / 11.0 / 21.1 (94) |

## add8 (ours) vs add8_kit (kit only)

CORE_UTILIZATION 65 % (both columns).

| | ours (add8) | kit only (add8_kit) |
|---|---|---|
| full adders mapped (synthesized netlist) | 8 (mirror28_x2_even x4, mirror28_x2_odd x4) | 0 |
| our cells in the routed netlist | mirror28_x2_even x4, mirror28_x2_odd x4 | none |
| simulation, synthesized netlist | ok (302 vectors, 0 errors) | ok (302 vectors, 0 errors) |
| simulation, routed netlist | ok (302 vectors, 0 errors) | ok (302 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 2055.72 | 2396.82 |
| core area (um^2) | 2242.60 | 2895.78 |
| die area (um^2) | 7236.05 | 8110.80 |
| utilization reached (final, %) | 91.7 | 82.8 |
| worst setup slack typ (ns) | 7.560 | 7.561 |
| setup TNS typ (ns) | 0.000 | 0.000 |
| worst setup slack slow (ns) | 6.710 | 7.307 |
| setup TNS slow (ns) | 0.000 | 0.000 |
| worst hold slack typ / slow (ns) | 0.384 / 0.610 | 0.308 / 0.492 |
| total power typ (mW) | 0.1940 | 0.1972 |
| instances (ORFS count) | 93 | 150 |
| DRC items (run_drc.py) | 0 | 2 (M3.b: 2) |
| LVS | PASS, transistors 1306 extracted / 1306 schematic | PASS, transistors 1554 extracted / 1554 schematic |
| shorts at our cells (extracted) | none | none |
| run time ORFS / sim / STA / LVS / DRC / total (s) | 96 / 0 / 1 / 7 / 75 / 179 | 117 / 0 / 0 / 12 / 83 / 213 |

Cell counts (routed netlist, without fill):

| cell | ours | kit only |
|---|---|---|
| mirror28_x2_even | 4 | 0 |
| mirror28_x2_odd | 4 | 0 |
| sg13g2_a21o_1 | 0 | 2 |
| sg13g2_a21oi_1 | 0 | 4 |
| sg13g2_a21oi_2 | 0 | 1 |
| sg13g2_a221oi_1 | 0 | 3 |
| sg13g2_a22oi_1 | 0 | 2 |
| sg13g2_and2_1 | 0 | 2 |
| sg13g2_buf_1 | 26 | 26 |
| sg13g2_buf_2 | 5 | 5 |
| sg13g2_dfrbpq_1 | 26 | 26 |
| sg13g2_inv_1 | 2 | 5 |
| sg13g2_nand2_1 | 0 | 9 |
| sg13g2_nand2b_1 | 0 | 2 |
| sg13g2_nand3_1 | 0 | 3 |
| sg13g2_nor2_1 | 0 | 5 |
| sg13g2_nor3_1 | 0 | 7 |
| sg13g2_nor3_2 | 0 | 1 |
| sg13g2_nor4_2 | 0 | 1 |
| sg13g2_o21ai_1 | 0 | 4 |
| sg13g2_or2_2 | 0 | 1 |
| sg13g2_tiehi | 26 | 26 |
| sg13g2_xnor2_1 | 0 | 11 |
| sg13g2_xor2_1 | 0 | 4 |

## mul4 (ours) vs mul4_kit (kit only)

CORE_UTILIZATION 65 % (both columns).

| | ours (mul4) | kit only (mul4_kit) |
|---|---|---|
| full adders mapped (synthesized netlist) | 4 (mirror28_x1_even x2, mirror28_x1_odd x2) | 0 |
| our cells in the routed netlist | mirror28_x1_even x2, mirror28_x1_odd x2 | none |
| simulation, synthesized netlist | ok (256 vectors, 0 errors) | ok (256 vectors, 0 errors) |
| simulation, routed netlist | ok (256 vectors, 0 errors) | ok (256 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 1914.19 | 2271.63 |
| core area (um^2) | 2500.24 | 2997.39 |
| die area (um^2) | 7452.87 | 8477.81 |
| utilization reached (final, %) | 76.6 | 75.8 |
| worst setup slack typ (ns) | 7.583 | 7.594 |
| setup TNS typ (ns) | 0.000 | 0.000 |
| worst setup slack slow (ns) | 6.376 | 7.332 |
| setup TNS slow (ns) | 0.000 | 0.000 |
| worst hold slack typ / slow (ns) | 0.337 / 0.536 | 0.312 / 0.499 |
| total power typ (mW) | 0.1358 | 0.1391 |
| instances (ORFS count) | 128 | 175 |
| DRC items (run_drc.py) | 0 | 0 |
| LVS | PASS, transistors 1306 extracted / 1306 schematic | PASS, transistors 1512 extracted / 1512 schematic |
| shorts at our cells (extracted) | none | none |
| run time ORFS / sim / STA / LVS / DRC / total (s) | 130 / 0 / 1 / 9 / 84 / 224 | 148 / 1 / 0 / 12 / 74 / 235 |

Cell counts (routed netlist, without fill):

| cell | ours | kit only |
|---|---|---|
| mirror28_x1_even | 2 | 0 |
| mirror28_x1_odd | 2 | 0 |
| sg13g2_a21o_1 | 1 | 3 |
| sg13g2_a21oi_1 | 5 | 4 |
| sg13g2_a21oi_2 | 1 | 3 |
| sg13g2_a221oi_1 | 2 | 4 |
| sg13g2_a22oi_1 | 2 | 4 |
| sg13g2_and2_1 | 3 | 7 |
| sg13g2_and3_1 | 0 | 2 |
| sg13g2_and4_1 | 1 | 0 |
| sg13g2_buf_1 | 24 | 29 |
| sg13g2_buf_2 | 5 | 5 |
| sg13g2_dfrbpq_1 | 16 | 16 |
| sg13g2_inv_1 | 1 | 2 |
| sg13g2_mux2_1 | 1 | 1 |
| sg13g2_nand2_1 | 9 | 17 |
| sg13g2_nand2_2 | 2 | 2 |
| sg13g2_nand2b_1 | 5 | 4 |
| sg13g2_nand3_1 | 2 | 7 |
| sg13g2_nand3b_1 | 3 | 6 |
| sg13g2_nand4_1 | 3 | 6 |
| sg13g2_nor2_1 | 1 | 8 |
| sg13g2_nor2b_1 | 3 | 4 |
| sg13g2_nor2b_2 | 0 | 1 |
| sg13g2_nor3_1 | 2 | 1 |
| sg13g2_nor3_2 | 2 | 0 |
| sg13g2_nor4_2 | 0 | 1 |
| sg13g2_o21ai_1 | 3 | 11 |
| sg13g2_or2_1 | 2 | 1 |
| sg13g2_or4_1 | 0 | 1 |
| sg13g2_tiehi | 16 | 16 |
| sg13g2_xnor2_1 | 7 | 7 |
| sg13g2_xor2_1 | 2 | 2 |

## add16 (ours) vs add16_kit (kit only)

CORE_UTILIZATION 65 % (both columns).

| | ours (add16) | kit only (add16_kit) |
|---|---|---|
| full adders mapped (synthesized netlist) | 16 (mirror28_x1_even x8, mirror28_x1_odd x8) | 0 |
| our cells in the routed netlist | mirror28_x1_even x8, mirror28_x1_odd x8 | none |
| simulation, synthesized netlist | ok (303 vectors, 0 errors) | ok (303 vectors, 0 errors) |
| simulation, routed netlist | ok (303 vectors, 0 errors) | ok (303 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 3783.02 | 4710.18 |
| core area (um^2) | 4287.43 | 5481.30 |
| die area (um^2) | 10479.60 | 12486.90 |
| utilization reached (final, %) | 88.2 | 85.9 |
| worst setup slack typ (ns) | 5.365 | 7.524 |
| setup TNS typ (ns) | 0.000 | 0.000 |
| worst setup slack slow (ns) | 2.521 | 7.248 |
| setup TNS slow (ns) | 0.000 | 0.000 |
| worst hold slack typ / slow (ns) | 0.351 / 0.561 | 0.314 / 0.502 |
| total power typ (mW) | 0.3679 | 0.4060 |
| instances (ORFS count) | 181 | 297 |
| DRC items (run_drc.py) | 0 | 0 |
| LVS | PASS, transistors 2552 extracted / 2552 schematic | PASS, transistors 3000 extracted / 3000 schematic |
| shorts at our cells (extracted) | none | none |
| run time ORFS / sim / STA / LVS / DRC / total (s) | 106 / 1 / 1 / 14 / 75 / 197 | 156 / 1 / 1 / 14 / 107 / 279 |

Cell counts (routed netlist, without fill):

| cell | ours | kit only |
|---|---|---|
| mirror28_x1_even | 8 | 0 |
| mirror28_x1_odd | 8 | 0 |
| sg13g2_a21o_1 | 0 | 3 |
| sg13g2_a21oi_1 | 0 | 12 |
| sg13g2_a21oi_2 | 0 | 1 |
| sg13g2_a221oi_1 | 0 | 4 |
| sg13g2_a22oi_1 | 0 | 3 |
| sg13g2_and2_1 | 0 | 8 |
| sg13g2_and3_1 | 0 | 1 |
| sg13g2_and3_2 | 0 | 1 |
| sg13g2_buf_1 | 50 | 50 |
| sg13g2_buf_2 | 9 | 0 |
| sg13g2_buf_4 | 0 | 9 |
| sg13g2_dfrbpq_1 | 50 | 50 |
| sg13g2_inv_1 | 6 | 13 |
| sg13g2_nand2_1 | 0 | 15 |
| sg13g2_nand2b_1 | 0 | 3 |
| sg13g2_nand3_1 | 0 | 6 |
| sg13g2_nor2_1 | 0 | 19 |
| sg13g2_nor3_2 | 0 | 2 |
| sg13g2_nor4_1 | 0 | 2 |
| sg13g2_nor4_2 | 0 | 1 |
| sg13g2_o21ai_1 | 0 | 10 |
| sg13g2_or2_2 | 0 | 1 |
| sg13g2_or3_1 | 0 | 1 |
| sg13g2_or4_1 | 0 | 2 |
| sg13g2_tiehi | 50 | 50 |
| sg13g2_xnor2_1 | 0 | 23 |
| sg13g2_xor2_1 | 0 | 7 |

## add4x8 (ours) vs add4x8_kit (kit only)

CORE_UTILIZATION 65 % (both columns).

| | ours (add4x8) | kit only (add4x8_kit) |
|---|---|---|
| full adders mapped (synthesized netlist) | 7 (mirror28_x1_even x4, mirror28_x1_odd x3) | 0 |
| our cells in the routed netlist | mirror28_x1_even x4, mirror28_x1_odd x3, comp42_x1_even x4, comp42_x1_odd x4 | none |
| simulation, synthesized netlist | ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) |
| simulation, routed netlist | ok (4098 vectors, 0 errors) | ok (4098 vectors, 0 errors) |
| cell area (um^2, std cells, no fill) | 3521.75 | 4731.96 |
| core area (um^2) | 4194.89 | 5878.66 |
| die area (um^2) | 10138.50 | 12810.80 |
| utilization reached (final, %) | 84.0 | 80.5 |
| worst setup slack typ (ns) | 7.142 | 7.541 |
| setup TNS typ (ns) | 0.000 | 0.000 |
| worst setup slack slow (ns) | 5.392 | 6.476 |
| setup TNS slow (ns) | 0.000 | 0.000 |
| worst hold slack typ / slow (ns) | 0.412 / 0.668 | 0.350 / 0.562 |
| total power typ (mW) | 0.3584 | 0.4042 |
| instances (ORFS count) | 159 | 318 |
| DRC items (run_drc.py) | 0 | 6 (M3.b: 6) |
| LVS | PASS, transistors 2490 extracted / 2490 schematic | PASS, transistors 3090 extracted / 3090 schematic |
| shorts at our cells (extracted) | none | none |
| run time ORFS / sim / STA / LVS / DRC / total (s) | 135 / 0 / 1 / 9 / 93 / 238 | 220 / 1 / 1 / 13 / 70 / 305 |

Cell counts (routed netlist, without fill):

| cell | ours | kit only |
|---|---|---|
| comp42_x1_even | 4 | 0 |
| comp42_x1_odd | 4 | 0 |
| mirror28_x1_even | 4 | 0 |
| mirror28_x1_odd | 3 | 0 |
| sg13g2_a21o_1 | 0 | 10 |
| sg13g2_a21oi_1 | 0 | 11 |
| sg13g2_a221oi_1 | 0 | 14 |
| sg13g2_a22oi_1 | 0 | 3 |
| sg13g2_and2_1 | 1 | 9 |
| sg13g2_and2_2 | 0 | 1 |
| sg13g2_and3_1 | 0 | 2 |
| sg13g2_and4_1 | 0 | 1 |
| sg13g2_buf_1 | 42 | 42 |
| sg13g2_buf_2 | 9 | 0 |
| sg13g2_buf_4 | 0 | 9 |
| sg13g2_dfrbpq_1 | 42 | 42 |
| sg13g2_inv_1 | 6 | 16 |
| sg13g2_mux2_2 | 0 | 1 |
| sg13g2_nand2_1 | 0 | 16 |
| sg13g2_nand2b_1 | 0 | 2 |
| sg13g2_nand3_1 | 0 | 6 |
| sg13g2_nand4_1 | 0 | 1 |
| sg13g2_nor2_1 | 0 | 19 |
| sg13g2_nor2b_1 | 0 | 1 |
| sg13g2_nor3_1 | 0 | 5 |
| sg13g2_nor4_1 | 0 | 1 |
| sg13g2_nor4_2 | 0 | 1 |
| sg13g2_o21ai_1 | 0 | 12 |
| sg13g2_or2_1 | 0 | 6 |
| sg13g2_or2_2 | 0 | 1 |
| sg13g2_or3_1 | 0 | 3 |
| sg13g2_or3_2 | 0 | 1 |
| sg13g2_or4_1 | 0 | 3 |
| sg13g2_tiehi | 42 | 42 |
| sg13g2_tielo | 1 | 0 |
| sg13g2_xnor2_1 | 0 | 29 |
| sg13g2_xor2_1 | 1 | 8 |

## How synthesis maps the full adders

ORFS's `scripts/synth.tcl` has the hook: when `ADDER_MAP_FILE` is set it runs `extract_fa` on the fine-grained netlist, then `techmap -map $ADDER_MAP_FILE`, before `dfflibmap` and `abc`. `block/synth/fa_map.v` maps each `$fa` bit with three live inputs onto a `mirror28_x1` cell (`block/synth/fa_map_x2.v`: `mirror28_x2`, used by add8), the `_even` / `_odd` carry variant by the parity of the `$fa`'s id (electrically the same full adder), and a bit with a constant input (`extract_fa`'s half adders) onto plain logic that `abc` maps onto kit cells. ORFS's default `SYNTH_OPERATIONS_ARGS` would bring in a Kogge-Stone carry lookahead, in which few carries are a full adder's majority (measured on a 16-bit adder: 9 of 16 bits); `block/synth/lcu_ripple.v` (passed the same way, `-extra-map`, for ours and the twin) makes the carries ripple. The multiplier's half adders stay kit logic. `abc` and the resizer never pick our cells (`DONT_USE_CELLS`; `abc` does not map multi-output cells). A 4:2 compressor is no `$fa`: add4x8 (a + b + c + d of 8-bit operands) instantiates a row of eight compressors by name (`comp42_x1` in bits 0-3, `comp42_x2` in bits 4-7; the `_even` / `_odd` variants alternating with the bit, each bit's COUT into the next bit's CIN) and adds their SUM and CARRY vectors with a plain `+`, whose full adders are mapped onto `mirror28_x1`. Every macro of `lib/cells.tcl` is in one of the designs (the domino has no library cell: no size of it meets the loop's bound on CIN-to-COUT, reports/sweep_x1.md).

## The LEF the router sees

Magic's `lef write -hide` OBS are merged blobs at one minimum spacing from every 0.20 um Metal2 pin, and no Via2 of the kit tech LEF fits a 0.20 um pin there (DRT-0073, no access point, on A/B of every cell). `lib/mezadd.lef` is therefore the routing abstract written by `flow/abstract.py` (run by `make views`): the same macros (SIZE, SITE, pins) with the layouts' exact Metal2/Metal3/Via1/Via2 shapes as OBS and each pin's own strap added to its port. The routed GDS goes through the full DRC and LVS above, so the abstract cannot hide a violation.

## Placement of our cells

No placement hook, no blockage, no dont_touch: ORFS's global and detailed placer put our cells in any row, in either orientation, beside any kit cell or filler, and the power grid drops its via stacks on their rails like on any kit cell's. What that breaks in a library is in the DRC, LVS and shorts rows above: it is the library's to fix, nothing here works around it. The detailed router stops after 10 iterations (`block/common.mk`); whatever it leaves is in the sign-off counts.
