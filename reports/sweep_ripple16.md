# Sizing loop -- winners, judged by the ripple16 delay

Written by `make` or `make sweep` (flow/sweep.tcl); numbers are from that run. Bound: each judged slow-corner (ss, 1.08 V, 125 C) delay <= 1.10 x the reference's same delay (bench load 10 fF on every output): mirror28 at its default vector {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}: ripple16 5429.0 ps (no energy bound). Judged delay: the 16-bit ripple delay (any input to the first COUT, 14 carries CIN to COUT, the last SUM; from the slice's own arcs). Among the candidates that pass DRC, both LVS tools and every row at tt and ss without a swing rejection and meet every bound, the least area wins; ties go to the lower worst ss delay, then the lower tt energy, then the vector as text. Search (flow/search.tcl): every size group on its own over its range (sizes.tcl), 4 uniform levels plus the default vector, then at most 6 descent steps (each: every vector one step away in one group). 193 candidates in 490 s. Every candidate is laid out, checked by Magic DRC, extracted, compared by netgen and simulated at tt and ss; the kit's run_drc.py and KLayout LVS decks run, each once over them all, on the winner, the reference and every candidate on the Pareto front; the others are screened (they could not win) and counted as such.

Kit composition (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1, the kit's own layouts extracted by Magic with coupling C like ours, same bench): 45.36 um^2, ss 16-bit ripple delay (any input to the first COUT, 14 carries CIN to COUT, the last SUM; from the slice's own arcs) 4095.0 ps, tt 2635.4 ps, tt energy 32.42 fJ, tt PDP 5.15 fJ. Like ours it is extracted (each kit cell from the kit's GDS; no wiring between the four cells is added, which favours the kit slightly). The ratios to the kit are for full adders only (a compressor is two adders).

| topology | winner size vector | sites | area um^2 | judged ss delays ps (/ limit) | worst ss delay ps | worst tt delay ps | tt energy fJ | tt PDP fJ | area / kit | ss delay / kit | PDP / kit | candidates (ok / screened / rejected / failing) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror28 | 0.42 0.84 0.30 0.42 0.42 0.84 0.42 0.42 (wnc wpc wns wps wnco wpco wnso wpso) | 17 | 30.84 | ripple16 5246.7 (0.879) | 5246.7 | 3306.9 | 21.75 | 3.66 | 0.68 | 1.28 | 0.71 | 19 / 76 / 0 / 6 |
| domino27 | none within the bound | | | nearest {0.42 0.42 0.30 0.15 0.83 0.30 0.83 0.36 0.84}: ripple16 8768.8 (1.468) | | | | | | | | 9 / 52 / 1 / 12 |
| serf10 | none within the bound | | | no clean candidate | | | | | | | | 0 / 0 / 9 / 0 |
| gdi10 | none within the bound | | | no clean candidate | | | | | | | | 0 / 0 / 9 / 0 |

Pareto tables: reports/pareto_<topology>_ripple16.csv (every candidate, with each judged delay at ss and tt, its bound ratio (the largest judged ss delay over its limit), its status and the reason for any rejection; pareto = not dominated in area, the judged ss delays and tt energy). Plots: reports/pareto_<topology>_ripple16.png (area against the bound ratio, the bound and the winner marked).

