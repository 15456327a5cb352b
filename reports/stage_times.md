# Test stage times

A clean clone's `bash .ci/run` under `taskset -c 0,1` of commit a4e54d7 (liberty.test checks recorded inputs instead of re-characterizing; block.test routes our three designs), started 2026-12-16 14:50 UTC; the other six cores were busy with development work (a conservative figure). One run of `make test` (tests/all.tcl): 2 parallel jobs (nproc = 2); each test file runs in its own tclsh, wall time from its start to its end (files overlap). Total wall time 1757 s; 347 passed, 0 failed.

| test file | wall s |
|---|---|
| block.test | 1134 |
| abut.test | 771 |
| sweep.test | 272 |
| liberty.test | 219 |
| cell_mirror28.test | 219 |
| cell_domino27.test | 192 |
| cell_serf10.test | 164 |
| cell_gdi10.test | 137 |
| liberty_kit.test | 71 |
| bench.test | 24 |
| kitxor.test | 24 |
| kit.test | 19 |
| views.test | 19 |
| netlist.test | 2 |
| layout.test | 1 |
| verilog.test | 1 |
| pdp.test | 0 |
| targets.test | 0 |
| template.test | 0 |

Before (commit 3c64e83, the same way): not finished at 45 min (block.test 2124 s with six designs, liberty.test > 2650 s re-characterizing the whole library).
