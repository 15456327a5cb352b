# Abutment, exhaustively (flow/abut.tcl, `make abut`)

Verdict: **PASS** -- run_drc.py items 0, shorts 0, exhaustive sets complete; live check of the real macros: rows 0 items, 0 shorts; stacked 0 items, 0 shorts, 0 Metal2 shorts of the even macro. Images: 1.

This run checks the library as it is and plants no fault: tests/abut.test plants the faults (NWell bottom moved, a P-row pSD cut, carry stubs run to the cell edges) on copies of a macro's GDS and runs the same live checks on them.

Macros: mirror28_x1_even, mirror28_x1_odd, mirror28_x2_even, mirror28_x2_odd, domino27_x1_even, domino27_x1_odd, comp42_x1_even, comp42_x1_odd.

- part abut_0: block of 20 rows x 3255.84 um, 10929 placements, and its MX, MY, R180 images
- part abut_1: block of 18 rows x 3255.84 um, 9348 placements, and its MX, MY, R180 images
- kit_stacked parts abut_ks_0..33: 36134 kit cells in K rows between macro rows, 846412 sites of rows (1.536 mm2)
- kit cells 84 (from /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef), fill sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8, macros mirror28_x1_even mirror28_x1_odd mirror28_x2_even mirror28_x2_odd domino27_x1_even domino27_x1_odd comp42_x1_even comp42_x1_odd

| set | placements | of | classes | of |
|---|---|---|---|---|
| beside | 10752 | 10752 | 2688 | 2688 |
| pairs | 512 | 512 | 136 | 136 |
| stacked | 24832 | 24832 | 6604 | 6604 |
| kit_stacked | 105824 | 377984 | 94496 | 94496 |
| kit_pairs | 2688 | 2688 | 2688 | 2688 |

A class is a placement with its images (MX: rows flipped, MY: all mirrored in X), which the deck's rules cannot tell apart. beside, pairs, stacked: every class, and with images 1 every literal placement; kit_stacked (a kit cell, either X-mirror, above or below a macro at a site offset, either rail): every class, the abut_ks parts (macros unmirrored); kit_pairs: (kit cell, macro, rail, relative mirror) met at one offset or more.

| parts | run_drc.py items | by rule | cells at the items | shorts | kit-kit merges |
|---|---|---|---|---|---|
| abut_0 (1) | 0 |  |  | 0 | 0 |
| abut_1 (1) | 0 |  |  | 0 | 0 |
| abut_ks_* (34) | 0 |  |  | 0 | 0 |

Live (tests/abut.test runs them too): rows of sg13g2_xor2_1, sg13g2_a21oi_1, sg13g2_and2_1, sg13g2_inv_1, sg13g2_dfrbp_1 with every macro beside, above and below (mirror28_x1_even between sg13g2_xor2_1, sg13g2_a21oi_1, sg13g2_and2_1): run_drc.py items 0, shorts 0. mirror28_x1_even stacked with itself and the other macros (three rows): run_drc.py items 0, shorts 0, Metal2 shorts of mirror28_x1_even 0.

Run time: 2835 s in all, run_drc.py and short check 2624 s (4 parts at once).

Inputs of this verdict (SHA-256; macros: their geometry; tests/abut.test recomputes them):

    sha256 macro:mirror28_x1_even f00dd553e625740f40ccc0c2e5bcaf7687e02ef1344ba8ea1125e412f1cc4c96
    sha256 macro:mirror28_x1_odd 7f10a360692d9f8b804505959e4f0635ee4bc2e6d5575b8ce4b366288fa75862
    sha256 macro:mirror28_x2_even 56422f6bd0bdae98d8bafdae5d1e15bd1b85be259a68c669ad20b4a254b21e88
    sha256 macro:mirror28_x2_odd 22c28e0d8e64cfad9acbb59e76241cc9973104188b748289588aa3a550dec822
    sha256 macro:domino27_x1_even 2d3c5074de667c74558076d075376a429f5babd9c04d6c800f7596ed3944e537
    sha256 macro:domino27_x1_odd 3210950af4656a595386f08e0c08f03da8cbdfb7b3ec03d13b1f4762bd9651a6
    sha256 macro:comp42_x1_even 84989838b4d67ba361a4b086c488e8fdd5d9a1df90c961e31f7c5a9f0b8c00ba
    sha256 macro:comp42_x1_odd 323a13154882b6bbe8e6146740f23664863a4f4bff6c252d4df2173cd764e941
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
