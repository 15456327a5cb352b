# Routed blocks: our full adders vs the kit-only twin

Written by `block/report.tcl` from `build/block/<design>/result.tcl` (`make block`); do not edit by hand. Liberty of our cells: lib/mezadd_typ.lib (2026-12-16 04:30 UTC), lib/mezadd_slow.lib (2026-12-16 04:30 UTC).

Flow: OpenROAD-flow-scripts on ihp-sg13g2 with the kit's LEF, Liberty, GDS and CDL from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell`; core from CORE_UTILIZATION 40 % (same rule for both columns, 25 % for the 4x4 pair); clock `clk` 10.0 ns (`block/constraint.sdc`). Slack is OpenSTA's worst slack on the routed netlist with its extracted SPEF (typ: kit 1.20 V 25 C with lib/mezadd_typ.lib; slow: kit 1.08 V 125 C with lib/mezadd_slow.lib). Power is ORFS's final report at typ (default activity). DRC: the kit's `run_drc.py --no_density` (full rule set), verdict = `<item>`s in the lyrdb, a crash is a failure. LVS: the kit's `run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` with the kit CDL and ours (`block/cdl.tcl`); pass = `Comparison mode: PASS` and equal transistor counts.

## add8 (ours) vs add8_kit (kit only)

| | ours (add8) | kit only (add8_kit) |
|---|---|---|
| cell area (um^2, std cells, no fill) | 2191.80 | 2547.42 |
| core area (um^2) | 3744.92 | 4735.58 |
| die area (um^2) | 9483.84 | 11016.60 |
| worst setup slack typ (ns) | 2.643 | 7.582 |
| worst hold slack typ (ns) | 0.224 | 0.281 |
| worst setup slack slow (ns) | 1.214 | 7.344 |
| worst hold slack slow (ns) | 0.362 | 0.449 |
| total power typ (mW) | 0.2430 | 0.2311 |
| instances (ORFS count) | 120 | 173 |
| DRC items (run_drc.py) | 0 | 0 |
| LVS | PASS, transistors 1531 extracted / 1531 schematic | PASS, transistors 1872 extracted / 1872 schematic |
| our cells in the routed netlist | mirror28_x1_even x2, mirror28_x1_odd x3, mirror28_x2_even x1, mirror28_x2_odd x1, domino27_x1_even x1 | none |
| run time ORFS / DRC / LVS (s) | 76 / 23 / 4 | 64 / 27 / 3 |

Cell counts (routed netlist, without fill):

| cell | ours | kit only |
|---|---|---|
| domino27_x1_even | 1 | 0 |
| mirror28_x1_even | 2 | 0 |
| mirror28_x1_odd | 3 | 0 |
| mirror28_x2_even | 1 | 0 |
| mirror28_x2_odd | 1 | 0 |
| sg13g2_a21o_1 | 0 | 2 |
| sg13g2_a21oi_1 | 0 | 6 |
| sg13g2_a21oi_2 | 0 | 1 |
| sg13g2_a22oi_1 | 0 | 2 |
| sg13g2_and2_1 | 0 | 2 |
| sg13g2_and2_2 | 0 | 1 |
| sg13g2_and3_1 | 0 | 2 |
| sg13g2_buf_1 | 28 | 26 |
| sg13g2_buf_2 | 5 | 0 |
| sg13g2_buf_4 | 0 | 5 |
| sg13g2_buf_8 | 1 | 0 |
| sg13g2_dfrbpq_1 | 26 | 26 |
| sg13g2_inv_1 | 0 | 30 |
| sg13g2_inv_2 | 26 | 0 |
| sg13g2_nand2_1 | 0 | 4 |
| sg13g2_nand2b_1 | 0 | 2 |
| sg13g2_nand4_1 | 0 | 3 |
| sg13g2_nor2_1 | 0 | 10 |
| sg13g2_nor3_1 | 0 | 1 |
| sg13g2_nor3_2 | 0 | 1 |
| sg13g2_o21ai_1 | 0 | 2 |
| sg13g2_or2_2 | 0 | 1 |
| sg13g2_or3_1 | 0 | 4 |
| sg13g2_tiehi | 26 | 26 |
| sg13g2_xnor2_1 | 0 | 15 |
| sg13g2_xor2_1 | 0 | 1 |

## mul4 (ours) vs mul4_kit (kit only)

| | ours (mul4) | kit only (mul4_kit) |
|---|---|---|
| cell area (um^2, std cells, no fill) | 1812.59 | 2400.45 |
| core area (um^2) | 5239.99 | 8360.76 |
| die area (um^2) | 11714.80 | 16237.10 |
| worst setup slack typ (ns) | 2.437 | 7.591 |
| worst hold slack typ (ns) | 0.211 | 0.300 |
| worst setup slack slow (ns) | 0.859 | 6.515 |
| worst hold slack slow (ns) | 0.337 | 0.477 |
| total power typ (mW) | 0.1966 | 0.1660 |
| instances (ORFS count) | 104 | 195 |
| DRC items (run_drc.py) | 0 | 0 |
| LVS | PASS, transistors 1663 extracted / 1663 schematic | PASS, transistors 2402 extracted / 2402 schematic |
| our cells in the routed netlist | mirror28_x1_even x2, mirror28_x1_odd x1, mirror28_x2_even x4, mirror28_x2_odd x4, domino27_x1_odd x1 | none |
| run time ORFS / DRC / LVS (s) | 90 / 28 / 5 | 80 / 26 / 5 |

Cell counts (routed netlist, without fill):

| cell | ours | kit only |
|---|---|---|
| domino27_x1_odd | 1 | 0 |
| mirror28_x1_even | 2 | 0 |
| mirror28_x1_odd | 1 | 0 |
| mirror28_x2_even | 4 | 0 |
| mirror28_x2_odd | 4 | 0 |
| sg13g2_a21o_1 | 0 | 3 |
| sg13g2_a21oi_1 | 0 | 15 |
| sg13g2_a221oi_1 | 0 | 4 |
| sg13g2_a22oi_1 | 0 | 2 |
| sg13g2_and2_1 | 16 | 4 |
| sg13g2_and3_1 | 0 | 1 |
| sg13g2_and4_1 | 0 | 2 |
| sg13g2_buf_1 | 16 | 25 |
| sg13g2_buf_4 | 5 | 5 |
| sg13g2_buf_8 | 3 | 0 |
| sg13g2_dfrbpq_1 | 16 | 16 |
| sg13g2_inv_1 | 16 | 20 |
| sg13g2_inv_4 | 0 | 3 |
| sg13g2_mux2_1 | 0 | 1 |
| sg13g2_nand2_1 | 0 | 21 |
| sg13g2_nand2b_1 | 0 | 3 |
| sg13g2_nand3_1 | 0 | 6 |
| sg13g2_nand3b_1 | 0 | 3 |
| sg13g2_nand4_1 | 0 | 3 |
| sg13g2_nor2_1 | 0 | 6 |
| sg13g2_nor2b_1 | 0 | 3 |
| sg13g2_nor2b_2 | 0 | 1 |
| sg13g2_nor3_1 | 0 | 5 |
| sg13g2_nor4_1 | 0 | 6 |
| sg13g2_nor4_2 | 0 | 1 |
| sg13g2_o21ai_1 | 0 | 10 |
| sg13g2_or3_1 | 0 | 1 |
| sg13g2_or4_1 | 0 | 1 |
| sg13g2_tiehi | 16 | 16 |
| sg13g2_tielo | 4 | 0 |
| sg13g2_xnor2_1 | 0 | 6 |
| sg13g2_xor2_1 | 0 | 2 |

## How the domino slice is clocked

Every register of both blocks is a kit flip-flop on the falling edge of `clk` (the kit has no falling-edge flop: Yosys maps each to `sg13g2_dfrbpq_1` with an inverted clock). The domino27 CLK pin is `clk` itself: it precharges (SUM = COUT = 0) while `clk` is low and evaluates while `clk` is high. Its inputs come only from the falling-edge registers (add8 bit 0: A, B, CIN are register outputs; mul4 row 1 first adder: two partial products, AND gates of register outputs, and a constant 0 carry), so they change only during precharge and are stable through the evaluate phase; no domino input is driven by a domino or by logic downstream of one. The static mirror28 adders after it settle during the evaluate phase and the results are captured at the next falling edge, i.e. at the end of evaluate, before the precharge clears the domino outputs. STA sees the domino through its Liberty: the evaluate path (`clk` rise -> domino -> ripple -> falling capture edge) has half a period, and the precharge at the capture edge is a hold check. In the kit-only twin the same RTL has a static adder in that place.

## The LEF the router sees

Magic's `lef write -hide` OBS are merged blobs at one minimum spacing from every 0.20 um Metal2 pin, and no Via2 of the kit tech LEF fits a 0.20 um pin there (DRT-0073, no access point, on A/B of every cell; the domino's A pin was also covered by a Metal3 OBS except on the CLK track). `lib/mezadd.lef` is therefore the routing abstract written by `flow/abstract.py` (run by `make views`): the same macros (SIZE, SITE, pins) with the layouts' exact Metal2/Metal3/Via1/Via2 shapes as OBS and each pin's own strap added to its port. The routed GDS goes through the full DRC and LVS above, so the abstract cannot hide a violation.

## Placement of our cells

`block/hooks/place.tcl` (ORFS POST_PDN_TCL) places every carry chain as one stack of slices, as they are built to abut: bit 0 at the bottom, even variants in R0 rows, odd ones in MX rows, carry tracks on one vertical line, the carries joined by abutment (those nets are marked special so the router adds no wire; LVS checks the joint), clear of the vertical power stripes, with a hard placement blockage three sites wider than the stack on both sides. Left to the placer (first attempt) the same add8 had 46 DRC items: pSD.b where a kit cell or filler abuts a slice's side (the slice's pSD steps back 0.175 um at its corners while the kit's reaches 0.07 um past the edge: a 0.105 um notch), M2.b where a slice's carry stub met the carry lane of a slice one row up at another x, and M2.b next to a power-grid via stack dropped onto the rail beside a slice's Metal2 carry lane. The gap width was measured too: one site leaves 0.245 um of pSD to sg13g2_decap_4, two sites an NWell gap of 0.48 um (NW.b 0.62). So the slices are not drop-in row cells beside kit cells: that is a property of the cell template, and the stacks work around it without waiving a rule.
