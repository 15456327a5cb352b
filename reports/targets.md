# Targets

Written by `make targets` (flow/targets.tcl) from the goals in tech/targets.tcl and the committed reports; do not edit by hand. Ratios are ours over the kit composition's, measured in one run on the same bench, both extracted. A row whose measurement is missing is not met. No release (`make release`) while a row is not met: 41 targets, 29 not met.

| target | goal | measured now | verdict | measured by |
|---|---|---|---|---|
| mirror28_sites: mirror28 slice width at its default vector (16 = the floor of its column order) | <= 16 sites | 17 sites (reports/mirror28.md) | not met | `make check` |
| x2_cout_tt: CIN->COUT of mirror28_x2 / kit composition, tt, same bench, both extracted | <= 1.00 x | 1.149 (166.3 / 144.7, lib/datasheets/mirror28_x2.md) | not met | `make views` |
| x2_cout_ss: CIN->COUT of mirror28_x2 / kit composition, ss, same bench, both extracted | <= 1.00 x | 1.168 (262.1 / 224.4, lib/datasheets/mirror28_x2.md) | not met | `make views` |
| x2_sum_tt: worst input->SUM of mirror28_x2 / kit composition, tt | <= 1.00 x | 0.930 (295.2 / 317.5, lib/datasheets/mirror28_x2.md) | met | `make views` |
| x2_sum_ss: worst input->SUM of mirror28_x2 / kit composition, ss | <= 1.00 x | 0.955 (474.3 / 496.9, lib/datasheets/mirror28_x2.md) | met | `make views` |
| x1_pdp_tt: PDP of mirror28_x1 / kit composition, tt | <= 0.60 x | 0.709 (3.65 / 5.15, lib/datasheets/mirror28_x1.md) | not met | `make views` |
| domino_clk_tt: domino27_x1 CLK->output / kit composition's CIN->COUT, tt | <= 0.50 x | missing: domino27_x1 is no library cell: domino27_x1: none within the bound; nearest {0.42 0.42 0.30 0.15 0.83 0.30 0.83 0.36 0.84} at 1.5315 x its limit (ss sum 515.8 ps, cout 550.2 ps; reports/pareto_domino27_x1.csv) | not met | `make views` |
| domino_ripple: every library domino's 4-, 8- and 16-bit stacks add correctly when the carry ripples (extracted, tt and ss) | == 1 bool | missing: domino27_x1 is no library cell: domino27_x1: none within the bound; nearest {0.42 0.42 0.30 0.15 0.83 0.30 0.83 0.36 0.84} at 1.5315 x its limit (ss sum 515.8 ps, cout 550.2 ps; reports/pareto_domino27_x1.csv) | not met | `make stacks` |
| abut_all_kit: every library macro beside every sg13g2_stdcell cell, both sides, both row orientations and X-mirrors, every macro pair, every macro and every kit cell above and below every macro at every site offset: run_drc.py items + shorts | == 0 items | 0 (0 run_drc.py items, 0 shorts; live rows and stack 0; reports/abut.md) | met | `make abut` |
| block_no_hooks: a block placed and routed with no placement hooks or blockages: DRC 0 items and LVS PASS | == 1 bool | failing: add16 ours tree, 10.00 ns: DRC 1 LVS PASS; add6x8 ours tree, 3.81 ns: DRC 1 LVS PASS (reports/block.md) | not met | `make block` |
| block_twin_add8: add8 (a + b + ci, 8 bits) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, and cell area and power from the testbench's activity no larger than the twin's | == 1 bool | at 1.91 ns: slow WNS 0.076 ns, cell area x0.967, activity power x0.989 of the twin's (reports/block.md) | met | `make block` |
| block_twin_mul4: mul4 (a * b, 4 x 4 bits) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, cell area <= 0.85 x the twin's and power from the testbench's activity no larger than the twin's | == 1 bool | at 2.50 ns: slow WNS -0.535 ns, cell area x0.900, activity power x0.966 of the twin's; failing: wns -0.535, area85 0.900 (reports/block.md) | not met | `make block` |
| block_twin_add16: add16 (a + b + ci, 16 bits) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, and cell area and power from the testbench's activity no larger than the twin's | == 1 bool | at 2.67 ns: slow WNS 0.018 ns, cell area x1.014, activity power x1.008 of the twin's; failing: area 1.014, power 1.008 (reports/block.md) | not met | `make block` |
| block_twin_add4x8: add4x8 (a + b + c + d, 8 bits, a row of compressors) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, cell area <= 0.85 x the twin's and power from the testbench's activity no larger than the twin's | == 1 bool | at 3.53 ns: slow WNS 0.569 ns, cell area x0.800, activity power x0.868 of the twin's (reports/block.md) | met | `make block` |
| block_twin_mac8: mac8 (acc + a * b, 8 x 8 bits into 20) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, cell area <= 0.85 x the twin's and power from the testbench's activity no larger than the twin's | == 1 bool | at 5.07 ns: slow WNS -0.897 ns, cell area x0.757, activity power x0.825 of the twin's; failing: wns -0.897 (reports/block.md) | not met | `make block` |
| block_twin_add6x8: add6x8 (a + b + c + d + e + f, 8 bits) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, cell area <= 0.85 x the twin's and power from the testbench's activity no larger than the twin's | == 1 bool | at 3.81 ns: slow WNS 0.085 ns, cell area x0.804, activity power x0.910 of the twin's (reports/block.md) | met | `make block` |
| loop_cost: sizing loop: its evaluation summed over the candidates of one make bench run (layout, Magic DRC, extraction, netgen, tt+ss on every one; run_drc.py and KLayout LVS, each once over them, on every one that can win: the winner, the front, the reference) / their simulations alone | <= 1.5 x | 1.39 (reports/bench.md) | met | `make bench` |
| pareto_fronts: every topology's Pareto front has >= 5 points spanning >= 1.5 x in area | == 1 bool | short: domino27 9 points x1.00; gdi10 0 points x0.00; serf10 0 points x0.00; mirror28 24 points x1.65 (reports/pareto_*.csv) | not met | `make sweep` |
| stack8_inv: per-bit carry ripple of the inverting mirror-adder chain (mirror26 and mirror32 alternating; (COUT of the 16-bit stack - the 8-bit one's) / 8) / kit composition's CIN->COUT, tt | <= 0.60 x | 1.16 (167.2 ps a bit at tt, 8- and 16-bit stacks; reports/stacks.md) | not met | `make stacks` |
| drives: mirror28 x1, x2, x4, domino27 x1, x2 and comp42 x1, x2 are library cells with all views, each the loop's winner at its drive with every judged delay within the bound (lib/cells.tcl from make drives) | == 1 bool | missing: mirror28_x4: none within the bound; nearest {0.84 1.70 0.42 0.84 0.84 1.70 0.84 1.70} at 1.0725 x its limit (ss sum 590.8 ps, cout 385.3 ps; reports/pareto_mirror28_x4.csv); domino27_x1: none within the bound; nearest {0.42 0.42 0.30 0.15 0.83 0.30 0.83 0.36 0.84} at 1.5315 x its limit (ss sum 515.8 ps, cout 550.2 ps; reports/pareto_domino27_x1.csv); domino27_x2: none within the bound; nearest {0.42 0.42 0.42 0.15 0.83 0.36 0.83 0.84 1.70} at 1.8134 x its limit (ss sum 621.4 ps, cout 651.5 ps; reports/pareto_domino27_x2.csv); comp42_x2: none within the bound; nearest {0.42 0.84 0.42 0.84 0.84 1.70 0.84 1.70} at 1.0265 x its limit (ss sum 1178.2 ps, carry 984.3 ps, cout 389.4 ps; reports/pareto_comp42_x2.csv) | not met | `make drives; make views` |
| x1_load_cout: x1's sizing load (10 fF on every output) / the median load on a COUT output of our cells in the routed blocks (wire and pins, routed parasitics) | >= 1.00 x | 0.800 (x1 sized for 10 fF / median COUT load 12.5 fF, 231 outputs, 3.3-55.4 fF; reports/block.md) | not met | `make block` |
| x2_drive_cout_tt: CIN->COUT of mirror28_x2 at 2 x 10 fF / mirror28_x1's at 10 fF, tt (the loop's winners, extracted) | <= 1.00 x | 0.884 (mirror28_x2 194.3 ps at 2 x 10 fF / mirror28_x1 219.8 ps at 10 fF; reports/pareto_mirror28_x2.csv, _x1.csv) | met | `make drives` |
| x2_drive_cout_ss: CIN->COUT of mirror28_x2 at 2 x 10 fF / mirror28_x1's at 10 fF, ss | <= 1.00 x | 0.875 (mirror28_x2 307.5 ps at 2 x 10 fF / mirror28_x1 351.4 ps at 10 fF; reports/pareto_mirror28_x2.csv, _x1.csv) | met | `make drives` |
| x2_drive_sum_tt: worst input->SUM of mirror28_x2 at 2 x 10 fF / mirror28_x1's at 10 fF, tt | <= 1.00 x | 1.028 (mirror28_x2 320.9 ps at 2 x 10 fF / mirror28_x1 312.1 ps at 10 fF; reports/pareto_mirror28_x2.csv, _x1.csv) | not met | `make drives` |
| x2_drive_sum_ss: worst input->SUM of mirror28_x2 at 2 x 10 fF / mirror28_x1's at 10 fF, ss | <= 1.00 x | 1.049 (mirror28_x2 516.6 ps at 2 x 10 fF / mirror28_x1 492.3 ps at 10 fF; reports/pareto_mirror28_x2.csv, _x1.csv) | not met | `make drives` |
| x4_drive_cout_tt: CIN->COUT of mirror28_x4 at 4 x 10 fF / mirror28_x1's at 10 fF, tt | <= 1.00 x | missing: mirror28_x4: none within the bound; nearest {0.84 1.70 0.42 0.84 0.84 1.70 0.84 1.70} at 1.0725 x its limit (ss sum 590.8 ps, cout 385.3 ps; reports/pareto_mirror28_x4.csv) | not met | `make drives` |
| x4_drive_cout_ss: CIN->COUT of mirror28_x4 at 4 x 10 fF / mirror28_x1's at 10 fF, ss | <= 1.00 x | missing: mirror28_x4: none within the bound; nearest {0.84 1.70 0.42 0.84 0.84 1.70 0.84 1.70} at 1.0725 x its limit (ss sum 590.8 ps, cout 385.3 ps; reports/pareto_mirror28_x4.csv) | not met | `make drives` |
| x4_drive_sum_tt: worst input->SUM of mirror28_x4 at 4 x 10 fF / mirror28_x1's at 10 fF, tt | <= 1.00 x | missing: mirror28_x4: none within the bound; nearest {0.84 1.70 0.42 0.84 0.84 1.70 0.84 1.70} at 1.0725 x its limit (ss sum 590.8 ps, cout 385.3 ps; reports/pareto_mirror28_x4.csv) | not met | `make drives` |
| x4_drive_sum_ss: worst input->SUM of mirror28_x4 at 4 x 10 fF / mirror28_x1's at 10 fF, ss | <= 1.00 x | missing: mirror28_x4: none within the bound; nearest {0.84 1.70 0.42 0.84 0.84 1.70 0.84 1.70} at 1.0725 x its limit (ss sum 590.8 ps, cout 385.3 ps; reports/pareto_mirror28_x4.csv) | not met | `make drives` |
| comp42_worst_tt: worst delay (any input to SUM, CARRY or COUT) of the compressor comp42_x1 / the kit's compressor composition (two full-adder compositions, 8 cells), tt, same bench, both extracted | <= 1.00 x | 0.943 (635.2 / 673.3, lib/datasheets/comp42_x1.md) | met | `make views` |
| comp42_pdp_tt: PDP of comp42_x1 / the kit's compressor composition, tt | <= 0.80 x | 0.678 (12.37 / 18.24, lib/datasheets/comp42_x1.md) | met | `make views` |
| liberty_kit_fast: the characterizer against the kit's fast Liberty (fast_1p32V_m40C): sg13g2_inv_1 and sg13g2_xor2_1 re-characterized, tables with an entry outside 0.80-1.20 of the kit's or a mean outside 0.90-1.10 (typ and slow: 0, tested) | == 0 items | 4 of 20 tables; worst sg13g2_xor2_1 X A !B fall_transition 1.435 x at 2.5074 ns, 0.001 pF (reports/liberty_kit.md) | not met | `make liberty` |
| ci_minutes: CI (.ci/run) wall time on 2 cores | <= 45 min | 54.4 min (3262 s, 574 passed, reports/stage_times.md) | not met | `MEZADD_TIMES=reports/stage_times.md taskset -c 0,1 bash .ci/run` |
| stacks_serf_gdi: serf10 and gdi10 4-, 8- and 16-bit ripple stacks, each built and checked (both DRCs, both LVS, the ripple) or REJECTED per stack with its reason | == 1 bool | missing: not built: no row for serf10/4, serf10/8, serf10/16, gdi10/4, gdi10/8, gdi10/16 in reports/stacks.md (make stacks stacks the library cells; serf10 and gdi10, REJECTED on swing as slices, are stacked only 4 bits wide in their cell tests) | not met | `make stacks` |
| liberty_regen: CI characterizes the whole library afresh (every cell, every arc, typ, slow and fast) and the committed Liberty equals it | == 1 bool | missing: not checked as written: CI compares the SHA-256 of the characterizer's inputs and of the committed Liberty and re-simulates one table point per arc (tests/liberty.test); it does not characterize the library afresh | not met | `make test` |
| ci_minutes_ci: .ci/run's wall time measured by CI itself on the commit it checks, on 2 cores | <= 60 min | missing: not measured as written: .ci/run prints its own time but the list reads reports/stage_times.md, a run of an earlier commit | not met | `bash .ci/run` |
| domino_odd_block: domino27_x1_odd placed and routed in a block with our cells: simulated, DRC 0, LVS PASS | == 1 bool | missing: domino27_x1 is no library cell: domino27_x1: none within the bound; nearest {0.42 0.42 0.30 0.15 0.83 0.30 0.83 0.36 0.84} at 1.5315 x its limit (ss sum 515.8 ps, cout 550.2 ps; reports/pareto_domino27_x1.csv) | not met | `make block` |
| icarus_all: Icarus checks every row of the mirror26 and mirror32 models and of every module of the shipped lib/mezadd.v | == 1 bool | missing: not built: tests/verilog.test runs the models of cells/<cell>/<cell>.v for mirror28, domino27, serf10, gdi10 and comp42; mirror26, mirror32 and the shipped lib/mezadd.v are not run on every row | not met | `make test` |
| domino_xnor5: transistors of domino27's K = XNOR(B, CIN) (the specification's five-transistor XNOR; cells/CIRCUITS.md) | == 5 devices | 6 (MN1 MN2 MN3 MP1 MP11 MP2; cells/CIRCUITS.md: MP11 completes MN2 into a transmission gate so K is full swing) | not met | `make check` |
| block_slack_slow: least worst setup and hold slack at slow (1.08 V, 125 C, routed parasitics) over the runs of ours at the default 10 ns clock, both synthesis modes; checked in CI by tests/block.test | >= 0 ns | 0.466 ns (mac8 ours area, 10.00 ns setup; 24 slacks, reports/block.md) | met | `make block` |
| loop_same_winner: two runs of the sizing loop from the same start pick the same winner, for every topology, checked in CI | == 1 bool | missing: not checked as written: tests/sweep.test runs the loop twice for mirror28 on its quick range only | not met | `make test` |
