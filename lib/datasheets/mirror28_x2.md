# mirror28_x2 -- full-adder bit slice (mirror28), IHP SG13G2

SUM = A ^ B ^ CIN, COUT = A·B + CIN·(A ^ B).
Static CMOS.
Two macros on one carry track: mirror28_x2_even (CIN stub in the lower half, COUT stub in the upper half) and mirror28_x2_odd (the reverse), electrically the same. Placed alternately, flipped in Y, the COUT of one bit faces the CIN of the next across their shared rail, a short Metal2 hop for the router; placed anywhere else they are ordinary pins. No metal but the rails lies within M2.b of the rails' span, so a power grid may drop vias anywhere on a rail.

| pin | direction | layer | x (um) |
|---|---|---|---|
| A | input | Metal2 | 3.74-3.94 |
| B | input | Metal2 | 4.22-4.42 |
| SUM | output | Metal2 | 7.58-7.78 |
| CIN | input | Metal2 | 0.86-1.06 |
| COUT | output | Metal2 | 0.86-1.06 |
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

Size vector (wnc wpc wns wps wnco wpco wnso wpso) um: 0.42 0.84 0.42 0.84 0.21 0.42 0.84 1.70. Area 18 sites x 1 row = 8.64 x 3.78 um = 32.66 um^2 (kit composition 45.36 um^2, ratio 0.72).

| corner | netlist | SUM ps | CIN->COUT ps | worst ps | power uW | PDP fJ | energy/cycle fJ | swing |
|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | mirror28_x2 (extracted C) | 298.2 | 230.4 | 298.2 | 13.14 | 3.92 | 26.27 | 1.000 ok |
| tt 1.20 V 25 C | kit composition (extracted C) | 317.5 | 144.7 | 317.5 | 16.21 | 5.15 | 32.42 | 1.000 ok |
| ss 1.08 V 125 C | mirror28_x2 (extracted C) | 481.5 | 373.0 | 481.5 | 10.53 | 5.07 | 21.05 | 1.000 ok |
| ss 1.08 V 125 C | kit composition (extracted C) | 496.9 | 224.4 | 496.9 | 13.02 | 6.47 | 26.04 | 1.000 ok |

Bench: 10 fF on SUM and COUT, 40 ps input ramps, pattern 'euler' (25 vectors, every row and single-input toggle), one vector per 2 ns; delays 50 %-50 %.
Verified: run_drc.py (full set, no density) 0 errors and Magic DRC 0; netgen match and KLayout LVS match; the LEF (lib/mezadd.lef) checked pin by pin against the layout of both variants, which are Magic DRC clean; the topology's Verilog model (cells/mirror28/mirror28.v, renamed in lib/mezadd.v) checked on all eight rows in Icarus. The odd variant's kit DRC/LVS and the 2 x 2 abutment array are checked for the topology's default size vector (0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84) by `make check`.
The kit composition (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1) is measured the same way: each kit cell's own layout read from the kit's GDS at run time and extracted by Magic with coupling C, the same bench and corners (no wiring between its four cells is added).

## Liberty (lib/mezadd_typ.lib, lib/mezadd_slow.lib, lib/mezadd_fast.lib)

Characterized by flow/liberty.tcl from the even macro's Magic extraction (coupling C) in ngspice: NLDM 7 x 7 tables on the kit's index (input slew 0.0186-2.5074 ns, load 0.001-0.3 pF), delay 50 %, transition 20-80 %, the input edges shaped like a kit inverter's output. The odd macro carries the same tables; `make test` re-simulates both macros from their own extractions against them (within 10 %). Figures below at input slew 0.0966 ns and load 0.0234 pF, worst over the arcs' conditions.

| corner | A->SUM ns | B->SUM ns | CIN->SUM ns | A->COUT ns | B->COUT ns | CIN->COUT ns | C(A/B/CIN) fF | leakage nW |
|---|---|---|---|---|---|---|---|---|
| typ | 0.373 | 0.369 | 0.351 | 0.384 | 0.385 | 0.369 | 11.97/11.01/8.93 | 0.281 |
| slow | 0.584 | 0.572 | 0.542 | 0.602 | 0.596 | 0.583 | 11.48/10.61/8.66 | 1.473 |
| fast | 0.253 | 0.255 | 0.242 | 0.259 | 0.264 | 0.253 | 12.65/11.54/9.33 | 0.489 |

Layout: build/views/mirror28_x2_even.png (`make views`).
