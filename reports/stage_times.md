# Test stage times

A clean clone's `bash .ci/run` under `taskset -c 0,1` of commit 7021cf1 (screening and batched kit decks, the drives from the loop, the inverting carry chain and its stacks, make corners, the abut order fix), started 2026-12-16 22:42 UTC with the other six cores idle. One run of `make test` (tests/all.tcl): 2 parallel jobs (nproc = 2); each test file runs in its own tclsh, wall time from its start to its end (files overlap). Total wall time 1748 s; 417 passed, 0 failed. `.ci/run` itself (the tool checks, then make test, then the targets list) ended at 23:11:50 UTC, 29 minutes after it started.

| test file | wall s |
|---|---|
| block.test | 1061 |
| abut.test | 747 |
| stacks.test | 348 |
| liberty.test | 248 |
| cell_domino27.test | 219 |
| cell_mirror28.test | 209 |
| sweep.test | 165 |
| stack_inv.test | 113 |
| cell_gdi10.test | 58 |
| cell_serf10.test | 55 |
| liberty_kit.test | 50 |
| corners.test | 42 |
| bench.test | 19 |
| kitxor.test | 19 |
| views.test | 14 |
| kit.test | 12 |
| netlist.test | 2 |
| verilog.test | 1 |
| drives.test | 0 |
| layout.test | 0 |
| pdp.test | 0 |
| targets.test | 0 |
| template.test | 0 |

Before: commit b4f89ba (the same way, this session): 2013 s, 415 passed, 2 failed (abut-b-drc and abut-b-shorts, which compared block B's parts in the order their runs ended; fixed in 7021cf1); commit d9a85bf: 1744 s, 379 passed, 0 failed.
