# Sizing loop -- winners

Written by `make` or `make sweep` (flow/sweep.tcl); numbers are from that run. Bound: slow-corner (ss, 1.08 V, 125 C) worst delay <= 1.10 x the static reference, mirror28 at its default vector {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}: 506.2 ps (bench load 10 fF on SUM and COUT), so <= 556.8 ps  (no energy bound). Among the candidates that pass DRC, both LVS tools and every row at tt and ss without a swing rejection, the least area wins; ties go to the lower ss delay, then the lower tt energy, then the vector as text. Search (flow/search.tcl): every size group on its own over its range (sizes.tcl), 4 uniform levels plus the default vector, then at most 20 descent steps (each: every vector one step away in one group). 178 candidates in 904 s. Every candidate is laid out, checked by Magic DRC, extracted, compared by netgen and simulated at tt and ss; the kit's run_drc.py and KLayout LVS decks run, each once over them all, on the winner, the reference and every candidate on the Pareto front; the others are screened (they could not win) and counted as such.

Kit composition (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1, the kit's own layouts extracted by Magic with coupling C like ours, same bench): 45.36 um^2, ss worst delay 496.9 ps, tt 317.5 ps, tt energy 32.42 fJ, tt PDP 5.15 fJ. Like ours it is extracted (each kit cell from the kit's GDS; no wiring between the four cells is added, which favours the kit slightly).

| topology | winner size vector | sites | area um^2 | ss delay ps | tt delay ps | tt energy fJ | tt PDP fJ | area / kit | ss delay / kit | PDP / kit | candidates (ok / screened / rejected / failing) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror28 | 0.42 0.84 0.42 0.84 0.21 0.42 0.42 0.60 (wnc wpc wns wps wnco wpco wnso wpso) | 17 | 30.84 | 482.4 | 305.6 | 23.08 | 3.53 | 0.68 | 0.97 | 0.69 | 6 / 68 / 0 / 2 |
| domino27 | 0.42 0.42 0.30 0.15 0.83 0.30 0.83 0.36 0.84 (wn wf wpc wk wr wnx wpx wno wpo) | 30 | 54.43 | 550.2 | 356.1 | 66.72 | 11.88 | 1.20 | 1.11 | 2.31 | 6 / 63 / 1 / 14 |
| serf10 | none within the bound | | | | | | | | | | 0 / 0 / 9 / 0 |
| gdi10 | none within the bound | | | | | | | | | | 0 / 0 / 9 / 0 |

Pareto tables: reports/pareto_<topology>.csv (every candidate, with its status and the reason for any rejection; pareto = not dominated in area, ss delay and tt energy). Plots: reports/pareto_<topology>.png (area against ss delay, the bound and the winner marked).

