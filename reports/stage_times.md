# Test stage times

One run of `make test` (tests/all.tcl) on 2026-12-17, 2 parallel jobs (nproc = 2); each test file runs in its own tclsh, wall time from its start to its end (files overlap). Total wall time 4946 s; 483 passed, 0 failed.

| test file | wall s |
|---|---|
| liberty.test | 2013 |
| abut.test | 1981 |
| block.test | 1874 |
| stacks.test | 1279 |
| cell_mirror28.test | 599 |
| cell_comp42.test | 374 |
| cell_domino27.test | 291 |
| sweep.test | 289 |
| kitxor.test | 193 |
| stack_inv.test | 192 |
| views.test | 176 |
| cell_serf10.test | 147 |
| cell_gdi10.test | 143 |
| liberty_kit.test | 137 |
| kit.test | 62 |
| corners.test | 58 |
| bench.test | 21 |
| netlist.test | 2 |
| layout.test | 1 |
| targets.test | 1 |
| verilog.test | 1 |
| drives.test | 0 |
| pdp.test | 0 |
| rules.test | 0 |
| template.test | 0 |
