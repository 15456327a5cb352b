# Test stage times

One run of `make test` (tests/all.tcl) on 2026-12-17, 2 parallel jobs (nproc = 2); each test file runs in its own tclsh, wall time from its start to its end (files overlap). Total wall time 3087 s; 533 passed, 0 failed.

| test file | wall s |
|---|---|
| liberty.test | 1347 |
| block.test | 1240 |
| abut.test | 863 |
| stacks.test | 628 |
| cell_mirror28.test | 382 |
| cell_comp42.test | 296 |
| sweep.test | 252 |
| cell_domino27.test | 175 |
| views.test | 157 |
| kitxor.test | 139 |
| stack_inv.test | 136 |
| cell_gdi10.test | 119 |
| cell_serf10.test | 113 |
| liberty_kit.test | 92 |
| datasheet.test | 68 |
| corners.test | 41 |
| kit.test | 39 |
| bench.test | 18 |
| netlist.test | 2 |
| layout.test | 1 |
| targets.test | 1 |
| verilog.test | 1 |
| drc_attempts.test | 0 |
| drives.test | 0 |
| pdp.test | 0 |
| rules.test | 0 |
| template.test | 0 |
