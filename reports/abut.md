# Abutment, exhaustively (flow/abut.tcl, `make abut`)

Verdict: **PASS** -- run_drc.py items 0, shorts 0, exhaustive sets complete, planted faults caught: NWell 1, carry 1.

Macros: mirror28_x1_even, mirror28_x1_odd, mirror28_x2_even, mirror28_x2_odd, domino27_x1_even, domino27_x1_odd.

- part abut_0: block of 16 rows x 1446.24 um, 3190 placements, and its MX, MY, R180 images
- part abut_1: block of 16 rows x 1446.24 um, 3255 placements, and its MX, MY, R180 images
- kit cells 84 (from /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef), fill sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8, macros mirror28_x1_even mirror28_x1_odd mirror28_x2_even mirror28_x2_odd domino27_x1_even domino27_x1_odd

| set | placements | of | classes | of |
|---|---|---|---|---|
| beside | 8064 | 8064 | 2016 | 2016 |
| pairs | 288 | 288 | 78 | 78 |
| stacked | 12000 | 12000 | 3256 | 3256 |
| kit_stacked | 9884 | 255936 | 2471 | 63984 |
| kit_pairs | 1310 | 2016 | 1310 | 2016 |

Placements are literal (cells, X-mirrors, side or site offset, row orientation); a class is a placement together with its images (MX: rows flipped, MY: everything mirrored in X), which the deck's rules cannot tell apart. beside, pairs, stacked are exhaustive (all classes; all placements with images = 1, `make abut`). kit_stacked (a kit cell above or below a macro at a site offset) is sampled where the rows meet; kit_pairs counts (kit cell, macro, shared rail, relative mirror) met at one offset or more. Images: 1.

| part | run_drc.py items | by rule | cells at the items | shorts | kit-kit merges |
|---|---|---|---|---|---|
| abut_0 | 0 |  |  | 0 | 0 |
| abut_1 | 0 |  |  | 0 | 0 |

Planted faults: (1) mirror28_x1_even with its NWell bottom at 1.675 um beside sg13g2_xor2_1, sg13g2_a21oi_1, sg13g2_and2_1: NW.d 42; rules beside: NW.d {mirror28_x1_even sg13g2_a21oi_1 sg13g2_and2_1 sg13g2_xor2_1}. (2) mirror28_x1_even with its carry stubs run to both edges, stacked with itself and other macros: 2 Metal2 shorts of it (the same rows with the macro itself: 0).

Run time: 851 s in all, run_drc.py 791 s (2 parts at once).
