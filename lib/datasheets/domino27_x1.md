# domino27_x1 -- full-adder bit slice (domino27), IHP SG13G2

SUM = A ^ B ^ CIN, COUT = A·B + CIN·(A ^ B).
Domino: while CLK is low both outputs are 0 (precharge); on CLK rising they take the sum and carry of the inputs, which must be stable from before CLK rises until CLK falls (the Liberty's setup and hold, still to come, will give the margins).
Two macros on one carry track: domino27_x1_even (CIN stub in the lower half, COUT stub in the upper half) and domino27_x1_odd (the reverse), electrically the same. Placed alternately, flipped in Y, the COUT of one bit faces the CIN of the next across their shared rail, a short Metal2 hop for the router; placed anywhere else they are ordinary pins. No metal but the rails lies within M2.b of the rails' span, so a power grid may drop vias anywhere on a rail.

| pin | direction | layer | x (um) |
|---|---|---|---|
| A | input | Metal2 | 3.74-3.94 |
| B | input | Metal2 | 5.66-5.86 |
| CLK | input | Metal3 | 0.10-14.29 |
| SUM | output | Metal2 | 11.90-12.10 |
| CIN | input | Metal2 | 13.82-14.02 |
| COUT | output | Metal2 | 13.82-14.02 |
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

Size vector (wn wf wpc wk wr wnx wpx wno wpo) um: 0.42 0.42 0.30 0.15 0.83 0.30 0.83 0.36 0.84. Area 30 sites x 1 row = 14.40 x 3.78 um = 54.43 um^2 (kit composition 45.36 um^2, ratio 1.20).

| corner | netlist | SUM ps | CIN->COUT ps | worst ps | power uW | PDP fJ | energy/cycle fJ | swing |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | domino27_x1 (extracted C) | 332.5 | 356.1 | 356.1 | 33.36 | 11.88 | 66.72 | 1.000 ok |
| tt 1.20 V 25 C | kit composition (extracted C) | 317.5 | 144.7 | 317.5 | 16.21 | 5.15 | 32.42 | 1.000 ok |
| ss 1.08 V 125 C | domino27_x1 (extracted C) | 515.8 | 550.2 | 550.2 | 26.23 | 14.43 | 52.45 | 0.997 ok |
| ss 1.08 V 125 C | kit composition (extracted C) | 496.9 | 224.4 | 496.9 | 13.02 | 6.47 | 26.04 | 1.000 ok |

Bench: 10 fF on SUM and COUT, 40 ps input ramps, pattern 'euler' (25 vectors, every row and single-input toggle), one vector per 2 ns; delays 50 %-50 %, from CLK rising.
Verified: run_drc.py (full set, no density) 0 errors and Magic DRC 0; netgen match and KLayout LVS match; the LEF (lib/mezadd.lef) checked pin by pin against the layout of both variants, which are Magic DRC clean; the topology's Verilog model (cells/domino27/domino27.v, renamed in lib/mezadd.v) checked on all eight rows in Icarus. The odd variant's kit DRC/LVS and the 2 x 2 abutment array are checked for the topology's default size vector (0.42 0.42 0.30 0.15 0.15 0.30 0.42 0.42 0.84) by `make check`.
The kit composition (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1) is measured the same way: each kit cell's own layout read from the kit's GDS at run time and extracted by Magic with coupling C, the same bench and corners (no wiring between its four cells is added).

## Liberty (lib/mezadd_typ.lib, lib/mezadd_slow.lib, lib/mezadd_fast.lib)

Characterized by flow/liberty.tcl from the even macro's Magic extraction (coupling C) in ngspice: NLDM 7 x 7 tables on the kit's index (input slew 0.0186-2.5074 ns, load 0.001-0.3 pF), delay 50 %, transition 20-80 %, the input edges shaped like a kit inverter's output. The odd macro carries the same tables; `make test` re-simulates both macros from their own extractions against them (within 10 %). Figures below at input slew 0.0966 ns and load 0.0234 pF, worst over the arcs' conditions.

| corner | CLK->SUM rise ns | CLK->COUT rise ns | CLK fall->SUM/COUT fall ns | setup A/B/CIN ns (rise, fall) | hold A/B/CIN ns (rise, fall) | min pulse high/low ns | C(CLK) fF | C(A/B/CIN) fF |
|---|---|---|---|---|---|---|---|---|
| typ | 0.481 | 0.500 | 0.365 / 0.387 | -0.030, -0.022 / 0.098, 0.110 / 0.078, 0.144 | -0.156, -0.188 / -0.186, -0.262 / -0.236, -0.306 | 0.323 / 0.255 | 8.13 | 8.77/8.04/10.78 |
| slow | 0.714 | 0.742 | 0.565 / 0.600 | -0.050, -0.032 / 0.162, 0.160 / 0.126, 0.212 | -0.220, -0.274 / -0.268, -0.388 / -0.352, -0.446 | 0.506 / 0.408 | 7.73 | 8.66/7.93/10.57 |
| fast | 0.325 | 0.337 | 0.250 / 0.264 | -0.012, -0.018 / 0.068, 0.066 / 0.048, 0.086 | -0.118, -0.128 / -0.136, -0.182 / -0.162, -0.206 | 0.213 / 0.165 | 8.35 | 8.86/8.16/11.00 |

The clocked model: CLK is a clock pin. Its rising edge (evaluate) launches SUM and COUT (rising_edge arcs: an output that evaluates to 1 rises, one that evaluates to 0 stays low; the tables are the worst over the data states); its falling edge (precharge) returns both to 0 (falling_edge arcs). A, B and CIN are data pins checked against CLK: setup_rising (the data's 50 % point at least 'setup' before CLK rises; a negative value means it may come that much after) and hold_falling (the data must not change until 'hold' after CLK falls; negative: that much before). A trial passes when both outputs end right, an output that must stay low never passes 0.2 VDD, and for setup an output that rises does so within 1.1 x its settled CLK->output delay. Minimum pulse widths: CLK high until the outputs reach 80 % (evaluation complete), low until they fall to 20 % (precharge complete). The CLK pin's internal power is the cell's energy per CLK edge (mean over the data states, load charging removed); the functions give the evaluated value. In STA the cell behaves like a register clocked by CLK: its outputs are valid while CLK is high and 0 while it is low, so the next stage must sample them during the high phase (e.g. on the falling edge). The Verilog model is stricter: any input change while CLK is high makes the outputs X.

Not a ripple-carry slice: in a 4-bit stack (tests/cell_domino27.test) a carry that arrives while the next bit is already evaluating flips its K = XNOR(B, CIN) node after SUM's dynamic node has discharged on the old value, and the rippled sums come out wrong (right where no carry ripples). Use it where A, B and CIN are all settled before CLK rises (as the setup says), e.g. fed by registers, one bit per clock phase.

Layout: build/views/domino27_x1_even.png (`make views`).
