# Sizing loop -- winners, judged by the ripple16 delay

Written by `make` or `make sweep` (flow/sweep.tcl); numbers are from that run. Bound: slow-corner (ss, 1.08 V, 125 C) 16-bit ripple delay (any input to the first COUT, 14 carries CIN to COUT, the last SUM; from the slice's own arcs) <= 1.10 x the static reference, mirror28 at its default vector {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}: 5429.0 ps (bench load 10 fF on SUM and COUT), so <= 5971.9 ps (no energy bound). Among the candidates that pass DRC, both LVS tools and every row at tt and ss without a swing rejection, the least area wins; ties go to the lower ss delay, then the lower tt energy, then the vector as text. Search (flow/search.tcl): every size group on its own over its range (sizes.tcl), 4 uniform levels plus the default vector, then at most 6 descent steps (each: every vector one step away in one group). 173 candidates in 1 s.

Kit composition (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1, the kit's own layouts extracted by Magic with coupling C like ours, same bench): 45.36 um^2, ss 16-bit ripple delay (any input to the first COUT, 14 carries CIN to COUT, the last SUM; from the slice's own arcs) 4095.0 ps, tt 2635.4 ps, tt energy 32.42 fJ, tt PDP 5.15 fJ. Like ours it is extracted (each kit cell from the kit's GDS; no wiring between the four cells is added, which favours the kit slightly).

| topology | winner size vector | sites | area um^2 | ss delay ps | tt delay ps | tt energy fJ | tt PDP fJ | area / kit | ss delay / kit | PDP / kit | candidates (ok / rejected / failing) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror28 | 0.42 0.84 0.30 0.42 0.42 0.84 0.42 0.42 (wnc wpc wns wps wnco wpco wnso wpso) | 17 | 30.84 | 5246.7 | 3306.9 | 21.75 | 3.66 | 0.68 | 1.28 | 0.71 | 83 / 0 / 6 |
| domino27 | none within the bound | | | | | | | | | | 59 / 1 / 6 |
| serf10 | none within the bound | | | | | | | | | | 0 / 9 / 0 |
| gdi10 | none within the bound | | | | | | | | | | 0 / 9 / 0 |

Pareto tables: reports/pareto_<topology>.csv (every candidate, with its status and the reason for any rejection; pareto = not dominated in area, ss delay and tt energy). Plots: reports/pareto_<topology>.png (area against ss delay, the bound and the winner marked).

