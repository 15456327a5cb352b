# Ripple stacks of the library cells

Written by `make stacks` (flow/stacks.tcl). Each stack is one GDS of the cell's slices, bits alternately the even slice and the odd one mirrored in Y onto the shared rail, each carry a Metal2 hop across it (flow/stack.py); both DRCs (run_drc.py items, Magic), both LVS tools against a stack netlist made from the cell's xschem netlist (KLayout: devices layout / schematic), extracted hierarchically with coupling C and simulated at tt and ss: 0111...1 + 0...01 (the carry ripples into the top bit) and 1...1 + 0...01 (the full ripple, COUT = 1), 10 fF on every output; delays from B0's edge (a domino: from CLK's rise). Per bit: (COUT delay of the 16-bit stack - the 8-bit one's) / 8.

Kit composition's CIN->COUT (same bench, extracted, 10 fF): tt 144.7 ps, ss 224.4 ps.

| cell | bits | run_drc.py / Magic | netgen / KLayout LVS (devices) | tt | ss | COUT tt ps | COUT ss ps | per bit tt ps | per bit ss ps | per bit / kit tt | per bit / kit ss |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror28_x1 | 4 | 0 / 0 | match / match (112/112) | ok | ok | 1046.8 | 1693.8 |  |  |  |  |
| mirror28_x1 | 8 | 0 / 0 | match / match (224/224) | ok | ok | 2120.9 | 3429.7 |  |  |  |  |
| mirror28_x1 | 16 | 0 / 0 | match / match (448/448) | ok | ok | 4269.0 | 6901.2 | 268.5 | 433.9 | 1.86 | 1.93 |
| mirror28_x2 | 4 | 0 / 0 | match / match (112/112) | ok | ok | 1039.9 | 1682.7 |  |  |  |  |
| mirror28_x2 | 8 | 0 / 0 | match / match (224/224) | ok | ok | 2107.4 | 3408.4 |  |  |  |  |
| mirror28_x2 | 16 | 0 / 0 | match / match (448/448) | ok | ok | 4242.4 | 6859.4 | 266.9 | 431.4 | 1.84 | 1.92 |
| domino27_x1 | 4 | 0 / 0 | match / match (108/108) | WRONG: v1 S1, v1 S2, v3 S1, v3 S2, v3 S3 | WRONG: v1 S1, v1 S2, v1 S3, v3 S1, v3 S2, v3 S3, v3 COUT | 1527.3 |  |  |  |  |  |
| domino27_x1 | 8 | 0 / 0 | match / match (216/216) | WRONG: v1 S1, v1 S2, v1 S3, v1 S4, v1 S5, v1 S6, v1 S7, v3 S1, v3 S2, v3 S3, v3 S4, v3 S5, v3 S6, v3 S7, v3 COUT | WRONG: v1 S1, v1 S2, v1 S3, v1 S4, v1 S5, v1 S6, v1 S7, v3 S1, v3 S2, v3 S3, v3 S4, v3 S5, v3 S6, v3 S7, v3 COUT |  |  |  |  |  |  |
| domino27_x1 | 16 | 0 / 0 | match / match (432/432) | WRONG: v1 S1, v1 S2, v1 S3, v1 S4, v1 S5, v1 S6, v1 S7, v1 S8, v1 S9, v1 S10, v1 S11, v1 S12, v1 S13, v1 S14, v1 S15, v3 S1, v3 S2, v3 S3, v3 S4, v3 S5, v3 S6, v3 S7, v3 S8, v3 S9, v3 S10, v3 S11, v3 S12, v3 S13, v3 S14, v3 S15, v3 COUT | WRONG: v1 S1, v1 S2, v1 S3, v1 S4, v1 S5, v1 S6, v1 S7, v1 S8, v1 S9, v1 S10, v1 S11, v1 S12, v1 S13, v1 S14, v1 S15, v3 S1, v3 S2, v3 S3, v3 S4, v3 S5, v3 S6, v3 S7, v3 S8, v3 S9, v3 S10, v3 S11, v3 S12, v3 S13, v3 S14, v3 S15, v3 COUT |  |  | no ripple | no ripple |  |  |
| mirrorinv | 4 | 0 / 0 | match / match (116/116) | ok | ok | 649.5 | 1046.9 |  |  |  |  |
| mirrorinv | 8 | 0 / 0 | match / match (232/232) | ok | ok | 1318.6 | 2125.6 |  |  |  |  |
| mirrorinv | 16 | 0 / 0 | match / match (464/464) | ok | ok | 2656.2 | 4282.2 | 167.2 | 269.6 | 1.16 | 1.20 |

A domino stack is clocked: its carry ripples during evaluation, and bit i's K = XNOR(B, CIN) changes while bit i evaluates; the failing vectors say where it goes wrong (Known limits in the README).

