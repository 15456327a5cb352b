# Ripple stacks of the library cells

Written by `make stacks` (flow/stacks.tcl). Each stack is one GDS of the cell's slices, bits alternately the even slice and the odd one mirrored in Y onto the shared rail, each carry a Metal2 hop across it (flow/stack.py); both DRCs (run_drc.py items, Magic), both LVS tools against a stack netlist made from the cell's xschem netlist (KLayout: devices layout / schematic), extracted hierarchically with coupling C and simulated at tt and ss: 0111...1 + 0...01 (the carry ripples into the top bit) and 1...1 + 0...01 (the full ripple, COUT = 1), 10 fF on every output; delays from B0's edge (a domino: from CLK's rise). Per bit: (COUT delay of the 16-bit stack - the 8-bit one's) / 8.

Kit composition's CIN->COUT (same bench, extracted, 10 fF): tt 144.7 ps, ss 224.4 ps.

| cell | bits | run_drc.py / Magic | netgen / KLayout LVS (devices) | tt | ss | COUT tt ps | COUT ss ps | per bit tt ps | per bit ss ps | per bit / kit tt | per bit / kit ss |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror28_x1 | 4 | 0 / 0 | match / match (112/112) | ok | ok | 926.6 | 1498.2 |  |  |  |  |
| mirror28_x1 | 8 | 0 / 0 | match / match (224/224) | ok | ok | 1869.5 | 3021.5 |  |  |  |  |
| mirror28_x1 | 16 | 0 / 0 | match / match (448/448) | ok | ok | 3755.2 | 6067.9 | 235.7 | 380.8 | 1.63 | 1.70 |
| mirror28_x2 | 4 | 0 / 0 | match / match (112/112) | ok | ok | 697.6 | 1133.0 |  |  |  |  |
| mirror28_x2 | 8 | 0 / 0 | match / match (224/224) | ok | ok | 1412.7 | 2295.4 |  |  |  |  |
| mirror28_x2 | 16 | 0 / 0 | match / match (448/448) | ok | ok | 2842.8 | 4620.1 | 178.8 | 290.6 | 1.24 | 1.30 |
| mirrorinv | 4 | 0 / 0 | match / match (116/116) | ok | ok | 649.5 | 1046.9 |  |  |  |  |
| mirrorinv | 8 | 0 / 0 | match / match (232/232) | ok | ok | 1318.6 | 2125.6 |  |  |  |  |
| mirrorinv | 16 | 0 / 0 | match / match (464/464) | ok | ok | 2656.2 | 4282.2 | 167.2 | 269.6 | 1.16 | 1.20 |

