# Sizing loop speed (`make bench`, flow/sweep_bench.tcl)

One fresh sweep of mirror28 (4 coarse levels and the default, 1 descent step(s): the loop's own batches) on 4 parallel jobs: 19 candidates in 63.5 s wall, 17.9 candidates/min (wall times depend on the machine's load; the ratio below is from one run).

| stage | s (summed over the candidates) | % |
|---|---|---|
| netlist | 2.9 | 2 |
| layout | 18.3 | 11 |
| lvs | 6.8 | 4 |
| sim | 115.5 | 72 |
| drc | 13.4 | 8 |
| klvs | 3.5 | 2 |

evaluation / simulation: 1.39 (all stages / the extracted tt and ss benches). Every candidate is laid out, checked by Magic DRC, extracted, compared by netgen and simulated at tt and ss; the kit's run_drc.py and KLayout LVS run once over the candidates that win or stand on the Pareto front (and the reference): 6 of 19 here, each deck's time shared out evenly among them; the others are reported as screened, never as passing.

