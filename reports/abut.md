# Abutment, exhaustively (flow/abut.tcl, `make abut`)

Verdict: **PASS** -- run_drc.py items 0, shorts 0, exhaustive sets complete; live check of the real macros: rows 0 items, 0 shorts; stacked 0 items, 0 shorts, 0 Metal2 shorts of the even macro. Images: 1.

This run checks the library as it is and plants no fault: tests/abut.test plants the faults (NWell bottom moved, a P-row pSD cut, carry stubs run to the cell edges) on copies of a macro's GDS and runs the same live checks on them.

Macros: mirror28_x1_even, mirror28_x1_odd, mirror28_x2_even, mirror28_x2_odd, comp42_x1_even, comp42_x1_odd.

- part abut_0: block of 16 rows x 2001.60 um, 4429 placements, and its MX, MY, R180 images
- part abut_1: block of 16 rows x 2001.60 um, 4499 placements, and its MX, MY, R180 images
- kit_stacked parts abut_ks_0..25: 27580 kit cells in K rows between macro rows, 644476 sites of rows (1.169 mm2)
- kit cells 84 (from /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef), fill sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8, macros mirror28_x1_even mirror28_x1_odd mirror28_x2_even mirror28_x2_odd comp42_x1_even comp42_x1_odd

| set | placements | of | classes | of |
|---|---|---|---|---|
| beside | 8064 | 8064 | 2016 | 2016 |
| pairs | 288 | 288 | 78 | 78 |
| stacked | 14112 | 14112 | 3828 | 3828 |
| kit_stacked | 79572 | 285504 | 71376 | 71376 |
| kit_pairs | 2016 | 2016 | 2016 | 2016 |

A class is a placement with its images (MX: rows flipped, MY: all mirrored in X), which the deck's rules cannot tell apart. beside, pairs, stacked: every class, and with images 1 every literal placement; kit_stacked (a kit cell, either X-mirror, above or below a macro at a site offset, either rail): every class, the abut_ks parts (macros unmirrored); kit_pairs: (kit cell, macro, rail, relative mirror) met at one offset or more.

| parts | run_drc.py items | by rule | cells at the items | shorts | kit-kit merges |
|---|---|---|---|---|---|
| abut_0 (1) | 0 |  |  | 0 | 0 |
| abut_1 (1) | 0 |  |  | 0 | 0 |
| abut_ks_* (26) | 0 |  |  | 0 | 0 |

Live (tests/abut.test runs them too): rows of sg13g2_xor2_1, sg13g2_a21oi_1, sg13g2_and2_1, sg13g2_inv_1, sg13g2_dfrbp_1 with every macro beside, above and below (mirror28_x1_even between sg13g2_xor2_1, sg13g2_a21oi_1, sg13g2_and2_1): run_drc.py items 0, shorts 0. mirror28_x1_even stacked with itself and the other macros (three rows): run_drc.py items 0, shorts 0, Metal2 shorts of mirror28_x1_even 0.

Run time: 2873 s in all, run_drc.py and short check 2649 s (3 parts at once).

Inputs of this verdict (SHA-256; macros: their geometry; tests/abut.test recomputes them):

    sha256 macro:mirror28_x1_even 8eb404c539fae1fb3fb27c6830acf1c28d60310aa2f7529a2bb6e711b3ea3927
    sha256 macro:mirror28_x1_odd 0e75ab38bb934c2aaca26d1608cf9ad6289ffeed2b2a3d3d036b952f24660104
    sha256 macro:mirror28_x2_even 92dc26f1c0caf061f7f7eee9c6022b7b405611e04a658b639dadf45252eaeca4
    sha256 macro:mirror28_x2_odd a196ffc3380a29bffd5119097213ab4d3c0a9810f5099b08a80853129513331b
    sha256 macro:comp42_x1_even fb3ce32f35794010368f9cab627b5935c5a176885554ee680e9f2d9d4bc852d4
    sha256 macro:comp42_x1_odd 15595b3908486b1bc51ca806648a9436e15e1db560259bdd0960f566ebbc90a0
    sha256 kit:sg13g2_stdcell.gds 6ee92931ad70eeb8f79ca89fe0d4f38892d9e7e14d1a1b21bfb7118e55bf232f
    sha256 kit:sg13g2_stdcell.lef c9bbc02d0c2cba3b15cd89a208750d25de882f02a2927ae78ba6422109fb01d0
    sha256 flow:abut.tcl 982bad2917040ee445c00d0161e09f03554d64917daa994a14b5c44428f5876d
    sha256 flow:abut.py c39641b7eee8f652337140525d50a6024834dfe005168f11d36fba591fc0f295
    sha256 flow:abut_checks.py d8ab839a4fd8cac0c96f35d89bf2f10e262263fada8ec5f1ccd2d3c2b009ba0c
    sha256 flow:drc.tcl:klayout,KlayoutOnce,count_lyrdb 0722070a950dd693fff80e7250d6d51cc8de2d22526c1084d1019916a77de3e0
    sha256 deck:run_drc.py 408e77b788a9baa2ad80f74f86efb4a5e0699fca586b329e4d9b40b00113cc17
    sha256 deck:libs.tech/klayout/tech/drc 2fba5c3a6fc9cae323b75154f059dc9a5eca65e63b1eb7dc6dcb153a5914af98
    sha256 tool:klayout KLayout_0.30.8
    sha256 value:rail_hw 0.22
