# Sizing loop speed (`make bench`, flow/sweep_bench.tcl)

One fresh quick sweep of mirror28 on 3 parallel jobs: 3 candidates in 51.7 s wall, 3.5 candidates/min (wall times depend on the machine's load; the ratio below is from one run).

| stage | s (summed over the candidates) | % |
|---|---|---|
| netlist | 0.8 | 1 |
| layout | 4.9 | 5 |
| lvs | 23.0 | 24 |
| sim | 45.1 | 46 |
| drc | 23.6 | 24 |

evaluation / simulation: 2.16 (all stages / the extracted tt and ss benches; run_drc.py runs once over the batch and its time is shared out evenly)

