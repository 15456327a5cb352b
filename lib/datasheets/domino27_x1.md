# domino27_x1 -- full-adder bit slice (domino27), IHP SG13G2

SUM = A ^ B ^ CIN, COUT = A·B + CIN·(A ^ B).
Domino: while CLK is low both outputs are 0 (precharge); on CLK rising they take the sum and carry of the inputs, which must be stable from before CLK rises until CLK falls (the Liberty's setup and hold, still to come, will give the margins).
Two macros: domino27_x1_even (CIN at the bottom edge, COUT at the top) and domino27_x1_odd (the reverse), placed alternately, flipped in Y, to stack bits on one carry track.

| pin | direction | layer | x (um) |
|---|---|---|---|
| A | input | Metal2 | 3.74-3.94 |
| B | input | Metal2 | 5.66-5.86 |
| CLK | input | Metal3 | 0.00-13.92 |
| SUM | output | Metal2 | 11.90-12.10 |
| CIN | input | Metal2 | 0.38-0.58 |
| COUT | output | Metal2 | 0.38-0.58 |
| VDD, VSS | power | Metal1 | rails at the top and bottom edges |

| A B CIN | SUM COUT |
|---|---|
| 0 0 0 | 0 0 |
| 0 0 1 | 1 0 |
| 0 1 0 | 1 0 |
| 0 1 1 | 0 1 |
| 1 0 0 | 1 0 |
| 1 0 1 | 0 1 |
| 1 1 0 | 0 1 |
| 1 1 1 | 1 1 |

Size vector (wn wf wpc wk wr wnx wpx wno wpo) um: 0.42 0.42 0.30 0.15 0.15 0.30 0.42 0.42 0.84. Area 29 sites x 1 row = 13.92 x 3.78 um = 52.62 um^2 (kit composition 45.36 um^2, ratio 1.16).

| corner | netlist | SUM ps | CIN->COUT ps | worst ps | power uW | PDP fJ | energy/cycle fJ | swing |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | domino27_x1 (extracted C) | 346.3 | 353.1 | 353.1 | 31.24 | 11.03 | 62.48 | 1.000 ok |
| tt 1.20 V 25 C | kit composition (pre-layout) | 278.1 | 138.2 | 278.1 | 14.88 | 4.14 | 29.75 | 1.000 ok |
| ss 1.08 V 125 C | domino27_x1 (extracted C) | 538.1 | 549.3 | 549.3 | 24.50 | 13.46 | 49.00 | 0.999 ok |
| ss 1.08 V 125 C | kit composition (pre-layout) | 433.6 | 215.2 | 433.6 | 11.99 | 5.20 | 23.99 | 1.000 ok |

Bench: 10 fF on SUM and COUT, 40 ps input ramps, pattern 'euler' (25 vectors, every row and single-input toggle), one vector per 2 ns; delays 50 %-50 %, from CLK rising.
Verified: run_drc.py (full set, no density) 0 errors and Magic DRC 0; netgen match and KLayout LVS match; the LEF (lib/mezadd.lef) checked pin by pin against the layout of both variants, which are Magic DRC clean; the topology's Verilog model (cells/domino27/domino27.v, renamed in lib/mezadd.v) checked on all eight rows in Icarus. The odd variant's kit DRC/LVS and the 2 x 2 abutment array are checked for the topology's default size vector (0.42 0.42 0.30 0.15 0.15 0.30 0.42 0.42 0.84) by `make check`.
Layout: build/views/domino27_x1_even.png (`make views`).
