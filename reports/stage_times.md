# Test stage times

A clean clone's `bash .ci/run` under `taskset -c 0,1` of commit d9a85bf (the fold, the complete abutment report with its digest, the DRC limit), started 2026-12-16 18:48 UTC; the other six cores idle but for a `make` run in its first two minutes. One run of `make test` (tests/all.tcl): 2 parallel jobs (nproc = 2); each test file runs in its own tclsh, wall time from its start to its end (files overlap). Total wall time 1744 s; 379 passed, 0 failed. `.ci/run` itself (the tool checks, then make test, then the targets list) ended at 19:17 UTC, 29 minutes after it started.

| test file | wall s |
|---|---|
| block.test | 1102 |
| abut.test | 824 |
| cell_mirror28.test | 363 |
| liberty.test | 237 |
| sweep.test | 229 |
| cell_domino27.test | 156 |
| cell_serf10.test | 121 |
| cell_gdi10.test | 120 |
| liberty_kit.test | 72 |
| kitxor.test | 34 |
| bench.test | 22 |
| kit.test | 20 |
| views.test | 17 |
| layout.test | 1 |
| netlist.test | 1 |
| verilog.test | 1 |
| pdp.test | 0 |
| targets.test | 0 |
| template.test | 0 |

Before: commit 5fa144d (the same way, earlier in this session, with six busy cores beside it): 1562 s, 361 passed, 0 failed; commit a4e54d7: 1757 s; commit 3c64e83: not finished at 45 min (block.test 2124 s with six designs, liberty.test > 2650 s re-characterizing the whole library).
