# Sizing loop speed (`make bench`, flow/sweep_bench.tcl)

One fresh sweep of mirror28 (4 coarse levels and the default, 1 descent step(s): the loop's own batches) on 3 parallel jobs: 19 candidates in 156.6 s wall, 7.3 candidates/min (wall times depend on the machine's load; the ratio below is from one run).

| stage | s (summed over the candidates) | % |
|---|---|---|
| netlist | 3.7 | 1 |
| layout | 25.8 | 8 |
| lvs | 113.3 | 34 |
| sim | 147.1 | 44 |
| drc | 46.1 | 14 |

evaluation / simulation: 2.29 (all stages / the extracted tt and ss benches; run_drc.py runs once over the batch and its time is shared out evenly)

