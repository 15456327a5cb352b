# Sizing loop speed (`make bench`, flow/sweep_bench.tcl)

One fresh sweep of mirror28 (4 coarse levels and the default, 1 descent step(s): the loop's own batches) on 4 parallel jobs: 19 candidates in 83.2 s wall, 13.7 candidates/min (wall times depend on the machine's load; the ratio below is from one run).

| stage | s (summed over the candidates) | % |
|---|---|---|
| netlist | 3.5 | 2 |
| layout | 24.5 | 12 |
| lvs | 8.8 | 4 |
| sim | 147.1 | 72 |
| drc | 17.2 | 8 |
| klvs | 4.7 | 2 |

evaluation / simulation: 1.40 (all stages / the extracted tt and ss benches; run_drc.py runs once over the batch and its time is shared out evenly)

