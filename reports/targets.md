# Targets

Written by `make targets` (flow/targets.tcl) from the goals in tech/targets.tcl and the committed reports; do not edit by hand. Ratios are ours over the kit composition's, measured in one run on the same bench, both extracted. A row whose measurement is missing is not met. No release (`make release`) while a row is not met: 18 targets, 10 not met.

| target | goal | measured now | verdict | measured by |
|---|---|---|---|---|
| mirror28_sites: mirror28 slice width at its default vector (16 = the floor of its column order) | <= 16 sites | 17 sites (reports/mirror28.md) | not met | `make check` |
| x2_cout_tt: CIN->COUT of mirror28_x2 / kit composition, tt, same bench, both extracted | <= 1.00 x | 1.592 (230.4 / 144.7, lib/datasheets/mirror28_x2.md) | not met | `make views` |
| x2_cout_ss: CIN->COUT of mirror28_x2 / kit composition, ss, same bench, both extracted | <= 1.00 x | 1.662 (373.0 / 224.4, lib/datasheets/mirror28_x2.md) | not met | `make views` |
| x2_sum_tt: worst input->SUM of mirror28_x2 / kit composition, tt | <= 1.00 x | 0.939 (298.2 / 317.5, lib/datasheets/mirror28_x2.md) | met | `make views` |
| x2_sum_ss: worst input->SUM of mirror28_x2 / kit composition, ss | <= 1.00 x | 0.969 (481.5 / 496.9, lib/datasheets/mirror28_x2.md) | met | `make views` |
| x1_pdp_tt: PDP of mirror28_x1 / kit composition, tt | <= 0.60 x | 0.685 (3.53 / 5.15, lib/datasheets/mirror28_x1.md) | not met | `make views` |
| domino_clk_tt: domino27_x1 CLK->output / kit composition's CIN->COUT, tt | <= 0.50 x | 2.461 (356.1 / 144.7, lib/datasheets/domino27_x1.md) | not met | `make views` |
| domino_ripple: every library domino's 4-, 8- and 16-bit stacks add correctly when the carry ripples (extracted, tt and ss) | == 1 bool | domino27_x1 4-bit at tt: WRONG: v1 S1, v1 S2, v3 S1, v3 S2, v3 S3 ... (6 of 6 wrong; reports/stacks.md) | not met | `make stacks` |
| abut_all_kit: every library macro beside every sg13g2_stdcell cell, both sides, both row orientations and X-mirrors, every macro pair, every macro and every kit cell above and below every macro at every site offset: run_drc.py items + shorts | == 0 items | 0 (0 run_drc.py items, 0 shorts; reports/abut.md) | met | `make abut` |
| block_no_hooks: a block placed and routed with no placement hooks or blockages: DRC 0 items and LVS PASS | == 1 bool | 4 designs (add8, mul4, add16, add4x8) at >= 65 %: DRC 0, LVS PASS (reports/block.md) | met | `make block` |
| loop_cost: sizing loop: its evaluation summed over the candidates of one make bench run (layout, Magic DRC, extraction, netgen, tt+ss on every one; run_drc.py and KLayout LVS, each once over them, on every one that can win: the winner, the front, the reference) / their simulations alone | <= 1.5 x | 1.39 (reports/bench.md) | met | `make bench` |
| pareto_fronts: every topology's Pareto front has >= 5 points spanning >= 1.5 x in area | == 1 bool | short: domino27 6 points x1.00; gdi10 0 points x0.00; mirror28 5 points x1.06; serf10 0 points x0.00 (reports/pareto_*.csv) | not met | `make sweep` |
| stack8_inv: per-bit carry ripple of the inverting mirror-adder chain (mirror26 and mirror32 alternating; (COUT of the 16-bit stack - the 8-bit one's) / 8) / kit composition's CIN->COUT, tt | <= 0.60 x | 1.16 (167.2 ps a bit at tt, 8- and 16-bit stacks; reports/stacks.md) | not met | `make stacks` |
| drives: mirror28 x1, x2, x4 and domino27 x1, x2 are library cells with all views, each the loop's winner at its drive (lib/cells.tcl from make drives) | == 1 bool | missing: mirror28_x4, domino27_x2 | not met | `make drives; make views` |
| comp42_worst_tt: worst delay (any input to SUM, CARRY or COUT) of the compressor comp42_x1 / the kit's compressor composition (two full-adder compositions, 8 cells), tt, same bench, both extracted | <= 1.00 x | 0.956 (643.6 / 673.3, lib/datasheets/comp42_x1.md) | met | `make views` |
| comp42_pdp_tt: PDP of comp42_x1 / the kit's compressor composition, tt | <= 0.80 x | 0.664 (12.12 / 18.24, lib/datasheets/comp42_x1.md) | met | `make views` |
| liberty_kit_fast: the characterizer against the kit's fast Liberty (fast_1p32V_m40C): sg13g2_inv_1 and sg13g2_xor2_1 re-characterized, tables with an entry outside 0.80-1.20 of the kit's or a mean outside 0.90-1.10 (typ and slow: 0, tested) | == 0 items | 4 of 20 tables; worst sg13g2_xor2_1 X A !B fall_transition 1.435 x at 2.5074 ns, 0.001 pF (reports/liberty_kit.md) | not met | `make liberty` |
| ci_minutes: CI (.ci/run) wall time on 2 cores | <= 45 min | 40.0 min (2400 s, 467 passed, reports/stage_times.md) | met | `MEZADD_TIMES=reports/stage_times.md taskset -c 0,1 bash .ci/run` |
