# Test stage times

A clean clone's `bash .ci/run` under `taskset -c 0,1` (2 cores, the CI machine's size) on this machine, commit of 2026-12-16 05:46 UTC. One run of `make test` (tests/all.tcl) on 2026-12-16, 2 parallel jobs (nproc = 2); each test file runs in its own tclsh, wall time from its start to its end (files overlap). Total wall time 1955 s; 318 passed, 0 failed.

| test file | wall s |
|---|---|
| liberty.test | 1651 |
| block.test | 1283 |
| cell_mirror28.test | 184 |
| cell_domino27.test | 159 |
| abut.test | 157 |
| sweep.test | 145 |
| cell_gdi10.test | 71 |
| cell_serf10.test | 65 |
| liberty_kit.test | 51 |
| kitxor.test | 16 |
| views.test | 16 |
| bench.test | 14 |
| kit.test | 12 |
| netlist.test | 1 |
| verilog.test | 1 |
| layout.test | 0 |
| pdp.test | 0 |
| template.test | 0 |
