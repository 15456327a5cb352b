# Test stage times

A clean clone's `bash .ci/run` under `taskset -c 0,1` of commit 57c2602 (the fast Liberty, the 4:2 compressor as a library cell with its block add4x8 and its abutment checks), started 2026-12-17 03:21 UTC. One run of `make test` (tests/all.tcl): 2 parallel jobs (nproc = 2); each test file runs in its own tclsh, wall time from its start to its end (files overlap). Total wall time 2400 s; 467 passed, 0 failed. `.ci/run` itself (the tool checks, then make test, then the targets list) ended at 04:01 UTC, 40 minutes after it started (`time`: 39 min 59 s). The compressor's share: liberty.test re-simulates its 80 arcs in four macros/corners (991 s, was 248), abut.test's live block grew with the 34-site macros (924 s, was 747), cell_comp42.test 200 s.

| test file | wall s |
|---|---|
| liberty.test | 991 |
| abut.test | 924 |
| block.test | 886 |
| stacks.test | 509 |
| cell_mirror28.test | 305 |
| cell_comp42.test | 200 |
| sweep.test | 160 |
| cell_domino27.test | 150 |
| stack_inv.test | 105 |
| views.test | 104 |
| kitxor.test | 103 |
| cell_serf10.test | 80 |
| cell_gdi10.test | 77 |
| liberty_kit.test | 73 |
| corners.test | 32 |
| kit.test | 31 |
| bench.test | 13 |
| netlist.test | 1 |
| targets.test | 1 |
| drives.test | 0 |
| layout.test | 0 |
| pdp.test | 0 |
| template.test | 0 |
| verilog.test | 0 |

Before: commit 7021cf1 (the same way, 2026-12-16): 1748 s, 417 passed, 0 failed; `.ci/run` 29 minutes.
