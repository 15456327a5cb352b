# targets.tcl -- the figures the library is judged by, one line each (the goals only).
#
#   target ID OP GOAL UNIT {what is measured} {command that measures it}
#
#   ID       key of the measurement in flow/targets.tcl (mezadd::targets::measure_ID);
#            an ID without a measurement, or whose report is missing, is "not met"
#   OP GOAL  the verdict is "met" when VALUE OP GOAL holds (OP is <=, >= or ==)
#   UNIT     unit of VALUE: sites, x (a ratio measured in one run), min, ns, items, devices,
#            bool (1 = yes)
# reports/targets.md is written from this file and the committed reports by
# `make targets` (flow/targets.tcl); tests/targets.test checks it is current.

target mirror28_sites  <= 16   sites {mirror28 slice width at its default vector (16 = the floor of its column order)} {make check}
target x2_cout_tt      <= 1.00 x     {CIN->COUT of mirror28_x2 / kit composition, tt, same bench, both extracted} {make views}
target x2_cout_ss      <= 1.00 x     {CIN->COUT of mirror28_x2 / kit composition, ss, same bench, both extracted} {make views}
target x2_sum_tt       <= 1.00 x     {worst input->SUM of mirror28_x2 / kit composition, tt} {make views}
target x2_sum_ss       <= 1.00 x     {worst input->SUM of mirror28_x2 / kit composition, ss} {make views}
target x1_pdp_tt       <= 0.60 x     {PDP of mirror28_x1 / kit composition, tt} {make views}
target domino_clk_tt   <= 0.50 x     {domino27_x1 CLK->output / kit composition's CIN->COUT, tt} {make views}
target domino_ripple   == 1    bool  {every library domino's 4-, 8- and 16-bit stacks add correctly when the carry ripples (extracted, tt and ss)} {make stacks}
target abut_all_kit    == 0    items {every library macro beside every sg13g2_stdcell cell, both sides, both row orientations and X-mirrors, every macro pair, every macro and every kit cell above and below every macro at every site offset: run_drc.py items + shorts} {make abut}
target block_no_hooks  == 1    bool  {a block placed and routed with no placement hooks or blockages: DRC 0 items and LVS PASS} {make block}
target block_twin_add8   == 1   bool  {add8 (a + b + ci, 8 bits) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, and cell area and power from the testbench's activity no larger than the twin's} {make block}
target block_twin_mul4   == 1   bool  {mul4 (a * b, 4 x 4 bits) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, cell area <= 0.85 x the twin's and power from the testbench's activity no larger than the twin's} {make block}
target block_twin_add16  == 1   bool  {add16 (a + b + ci, 16 bits) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, and cell area and power from the testbench's activity no larger than the twin's} {make block}
target block_twin_add4x8 == 1   bool  {add4x8 (a + b + c + d, 8 bits, a row of compressors) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, cell area <= 0.85 x the twin's and power from the testbench's activity no larger than the twin's} {make block}
target block_twin_mac8   == 1   bool  {mac8 (acc + a * b, 8 x 8 bits into 20) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, cell area <= 0.85 x the twin's and power from the testbench's activity no larger than the twin's} {make block}
target block_twin_add6x8 == 1   bool  {add6x8 (a + b + c + d + e + f, 8 bits) at the stronger kit-only twin's tightest clock at slow: ours in tree mode has slow WNS >= 0 ns, cell area <= 0.85 x the twin's and power from the testbench's activity no larger than the twin's} {make block}
target loop_cost       <= 1.5  x     {sizing loop: its evaluation summed over the candidates of one make bench run (layout, Magic DRC, extraction, netgen, tt+ss on every one; run_drc.py and KLayout LVS, each once over them, on every one that can win: the winner, the front, the reference) / their simulations alone} {make bench}
target pareto_fronts   == 1    bool  {every topology's Pareto front has >= 5 points spanning >= 1.5 x in area} {make sweep}
target stack8_inv      <= 0.60 x     {per-bit carry ripple of the inverting mirror-adder chain (mirror26 and mirror32 alternating; (COUT of the 16-bit stack - the 8-bit one's) / 8) / kit composition's CIN->COUT, tt} {make stacks}
target drives          == 1    bool  {mirror28 x1, x2, x4, domino27 x1, x2 and comp42 x1, x2 are library cells with all views, each the loop's winner at its drive with every judged delay within the bound (lib/cells.tcl from make drives)} {make drives; make views}
target x1_load_cout     >= 1.00 x    {x1's sizing load (10 fF on every output) / the median load on a COUT output of our cells in the routed blocks (wire and pins, routed parasitics)} {make block}
target x2_drive_cout_tt <= 1.00 x    {CIN->COUT of mirror28_x2 at 2 x 10 fF / mirror28_x1's at 10 fF, tt (the loop's winners, extracted)} {make drives}
target x2_drive_cout_ss <= 1.00 x    {CIN->COUT of mirror28_x2 at 2 x 10 fF / mirror28_x1's at 10 fF, ss} {make drives}
target x2_drive_sum_tt  <= 1.00 x    {worst input->SUM of mirror28_x2 at 2 x 10 fF / mirror28_x1's at 10 fF, tt} {make drives}
target x2_drive_sum_ss  <= 1.00 x    {worst input->SUM of mirror28_x2 at 2 x 10 fF / mirror28_x1's at 10 fF, ss} {make drives}
target x4_drive_cout_tt <= 1.00 x    {CIN->COUT of mirror28_x4 at 4 x 10 fF / mirror28_x1's at 10 fF, tt} {make drives}
target x4_drive_cout_ss <= 1.00 x    {CIN->COUT of mirror28_x4 at 4 x 10 fF / mirror28_x1's at 10 fF, ss} {make drives}
target x4_drive_sum_tt  <= 1.00 x    {worst input->SUM of mirror28_x4 at 4 x 10 fF / mirror28_x1's at 10 fF, tt} {make drives}
target x4_drive_sum_ss  <= 1.00 x    {worst input->SUM of mirror28_x4 at 4 x 10 fF / mirror28_x1's at 10 fF, ss} {make drives}
target comp42_worst_tt <= 1.00 x     {worst delay (any input to SUM, CARRY or COUT) of the compressor comp42_x1 / the kit's compressor composition (two full-adder compositions, 8 cells), tt, same bench, both extracted} {make views}
target comp42_pdp_tt   <= 0.80 x     {PDP of comp42_x1 / the kit's compressor composition, tt} {make views}
target liberty_kit_fast == 0   items {the characterizer against the kit's fast Liberty (fast_1p32V_m40C): sg13g2_inv_1 and sg13g2_xor2_1 re-characterized, tables with an entry outside 0.80-1.20 of the kit's or a mean outside 0.90-1.10 (typ and slow: 0, tested)} {make liberty}
target ci_minutes      <= 45   min   {CI (.ci/run) wall time on 2 cores} {MEZADD_TIMES=reports/stage_times.md taskset -c 0,1 bash .ci/run}
# Parts of the specification not built, or not checked in CI as written: each stays here, not
# met, until its check runs in CI and passes.
target stacks_serf_gdi  == 1   bool  {serf10 and gdi10 4-, 8- and 16-bit ripple stacks, each built and checked (both DRCs, both LVS, the ripple) or REJECTED per stack with its reason} {make stacks}
target liberty_regen    == 1   bool  {CI characterizes the whole library afresh (every cell, every arc, typ, slow and fast) and the committed Liberty equals it} {make test}
target ci_minutes_ci    <= 60  min   {.ci/run's wall time measured by CI itself on the commit it checks, on 2 cores} {bash .ci/run}
target domino_odd_block == 1   bool  {domino27_x1_odd placed and routed in a block with our cells: simulated, DRC 0, LVS PASS} {make block}
target icarus_all       == 1   bool  {Icarus checks every row of the mirror26 and mirror32 models and of every module of the shipped lib/mezadd.v} {make test}
target domino_xnor5     == 5   devices {transistors of domino27's K = XNOR(B, CIN) (the specification's five-transistor XNOR; cells/CIRCUITS.md)} {make check}
target block_slack_slow >= 0   ns    {least worst setup and hold slack at slow (1.08 V, 125 C, routed parasitics) over the runs of ours at the default 10 ns clock, both synthesis modes; checked in CI by tests/block.test} {make block}
target loop_same_winner == 1   bool  {two runs of the sizing loop from the same start pick the same winner, for every topology, checked in CI} {make test}
