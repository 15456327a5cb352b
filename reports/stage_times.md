# Test stage times

One run of `make test` (tests/all.tcl) on 2026-12-17, 2 parallel jobs (nproc = 2); each test file runs in its own tclsh, wall time from its start to its end (files overlap). Total wall time 3262 s; 574 passed, 0 failed.

| test file | wall s |
|---|---|
| block.test | 1287 |
| liberty.test | 1120 |
| abut.test | 1060 |
| stacks.test | 787 |
| cell_mirror28.test | 424 |
| cell_comp42.test | 314 |
| sweep.test | 258 |
| cell_domino27.test | 176 |
| stack_inv.test | 159 |
| views.test | 157 |
| cell_gdi10.test | 134 |
| cell_serf10.test | 132 |
| kitxor.test | 127 |
| liberty_kit.test | 102 |
| datasheet.test | 82 |
| corners.test | 48 |
| kit.test | 42 |
| bench.test | 20 |
| netlist.test | 2 |
| targets.test | 2 |
| layout.test | 1 |
| verilog.test | 1 |
| blockflow.test | 0 |
| drc_attempts.test | 0 |
| drives.test | 0 |
| minmax.test | 0 |
| pdp.test | 0 |
| rules.test | 0 |
| template.test | 0 |
