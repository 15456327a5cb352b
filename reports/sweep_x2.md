# Sizing loop -- winners of drive x2 (20 fF)

Written by `make drives` (flow/sweep.tcl); numbers are from that run. Bound: slow-corner (ss, 1.08 V, 125 C) worst delay <= 1.10 x the static reference, mirror28 at its default vector {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}: 506.2 ps (bench load 10 fF on SUM and COUT), so <= 556.8 ps at 2 times that load (20 fF): drive x2 moves 2 times x1's load as fast as x1 moves its own (no energy bound). Among the candidates that pass DRC, both LVS tools and every row at tt and ss without a swing rejection, the least area wins; ties go to the lower ss delay, then the lower tt energy, then the vector as text. Search (flow/search.tcl): every size group on its own over its range (sizes.tcl), 4 uniform levels plus the default vector, then at most 20 descent steps (each: every vector one step away in one group). 126 candidates in 1 s. Every candidate is laid out, checked by Magic DRC, extracted, compared by netgen and simulated at tt and ss; the kit's run_drc.py and KLayout LVS decks run, each once over them all, on the winner, the reference and every candidate on the Pareto front; the others are screened (they could not win) and counted as such.

Kit composition (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1, the kit's own layouts extracted by Magic with coupling C like ours, same bench): 45.36 um^2, ss worst delay 588.9 ps, tt 375.9 ps, tt energy 43.33 fJ, tt PDP 8.15 fJ. Like ours it is extracted (each kit cell from the kit's GDS; no wiring between the four cells is added, which favours the kit slightly).

| topology | winner size vector | sites | area um^2 | ss delay ps | tt delay ps | tt energy fJ | tt PDP fJ | area / kit | ss delay / kit | PDP / kit | candidates (ok / screened / rejected / failing) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror28 | 0.42 0.84 0.42 0.84 0.21 0.42 0.84 1.70 (wnc wpc wns wps wnco wpco wnso wpso) | 18 | 32.66 | 526.3 | 325.9 | 37.24 | 6.07 | 0.72 | 0.89 | 0.75 | 7 / 72 / 0 / 10 |
| domino27 | none within the bound | | | | | | | | | | 3 / 17 / 9 / 8 |

Pareto tables: reports/pareto_<topology>.csv (every candidate, with its status and the reason for any rejection; pareto = not dominated in area, ss delay and tt energy). Plots: reports/pareto_<topology>.png (area against ss delay, the bound and the winner marked).

