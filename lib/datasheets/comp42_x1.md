# comp42_x1 -- 4:2 compressor slice (comp42: two mirror28 full adders), IHP SG13G2

FA1 adds X1 + X2 + X3 into s1 (inside the cell) and COUT; FA2 adds s1 + X4 + CIN into SUM and CARRY:
SUM = X1 ^ X2 ^ X3 ^ X4 ^ CIN, CARRY = majority(s1, X4, CIN), COUT = majority(X1, X2, X3), so
X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT). COUT does not depend on CIN: in a row of compressors each
bit's COUT is the next bit's CIN and nothing ripples. Static CMOS, all 32 input rows checked after extraction
(ngspice, tt and ss) and in the Verilog model (Icarus).

Two macros on one carry track: comp42_x1_even (CIN stub in the lower half, COUT stub in the upper half) and comp42_x1_odd (the reverse), electrically the same; placed alternately and flipped in Y, as in a compressor row, COUT of one bit faces CIN of the next across their shared rail.

| pin | direction | layer | x (um) |
|---|---|---|---|
| X1 | input | Metal2 | 3.74-3.94 |
| X2 | input | Metal2 | 4.22-4.42 |
| X3 | input | Metal2 | 6.62-6.82 |
| X4 | input | Metal2 | 11.90-12.10 |
| SUM | output | Metal2 | 15.74-15.94 |
| CARRY | output | Metal2 | 8.06-8.26 |
| CIN | input | Metal2 | 0.86-1.06 |
| COUT | output | Metal2 | 0.86-1.06 |
| VDD, VSS | power | Metal1 | rails at the top and bottom edges |

Size vector (wnc wpc wns wps wnco wpco wnso wpso) um, both adders: 0.42 0.84 0.42 0.84 0.30 0.60 0.42 0.84. Area 34 sites x 1 row = 16.32 x 3.78 um = 61.69 um^2: two mirror28 slices at this vector are 2 x 17 sites; the kit composition 90.72 um^2, ratio 0.68.

| corner | netlist | SUM ps | CARRY ps | COUT ps | CIN->SUM/CARRY ps | worst ps | power uW | PDP fJ | energy/cycle fJ | swing |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | comp42_x1 (extracted C) | 635.2 | 568.6 | 234.7 | 281.9 | 635.2 | 19.48 | 12.37 | 38.95 | 1.000 ok |
| tt 1.20 V 25 C | kit composition (extracted C) | 673.3 | 650.5 | 293.3 | 144.4 | 673.3 | 27.09 | 18.24 | 54.17 | 1.000 ok |
| tt 1.20 V 25 C | two mirror28_x1, s1 wired (extracted C) | 636.9 | 570.1 | 234.7 | 283.7 | 636.9 | 19.57 | 12.47 | 39.15 | 1.000 ok |
| ss 1.08 V 125 C | comp42_x1 (extracted C) | 1018.0 | 920.4 | 373.9 | 452.7 | 1018.0 | 15.58 | 15.86 | 31.17 | 1.000 ok |
| ss 1.08 V 125 C | kit composition (extracted C) | 1057.6 | 1020.3 | 458.6 | 224.1 | 1057.6 | 21.62 | 22.86 | 43.24 | 0.999 ok |
| ss 1.08 V 125 C | two mirror28_x1, s1 wired (extracted C) | 1021.0 | 923.3 | 373.9 | 455.5 | 1021.0 | 15.67 | 16.00 | 31.34 | 1.000 ok |

Bench: 10 fF on SUM, CARRY and COUT, 40 ps input ramps, pattern 'euler' (161 vectors: every one of the 160 single-input toggles of the 32 rows), one vector per 2 ns; delays 50 %-50 %, each output's worst over any input; CIN->SUM/CARRY the worst from CIN.
Verified: run_drc.py (full set, no density) 0 errors and Magic DRC 0; netgen match and KLayout LVS match against the hierarchical schematic (two mirror28 instances); the LEF checked pin by pin against the layout of both variants.
The kit composition is two of the full adder's (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1 each, FA1's sum into FA2), each kit cell's own layout extracted by Magic with coupling C, no wiring added. The pair row is two extracted mirror28_x1 slices wired the same way (no wire between them): the same adders the compressor draws, apart.

## Drive

Drive x1: sized by the loop for 10 fF on every output (1 x 10 fF, x1's load, the bench's default). Output stages (W of the whole device; one finger holds up to NMOS 0.42 / PMOS 0.85 um, the template's rows, a wider device is drawn as that many fingers side by side):

| output inverter | drives | NMOS W um | NMOS fingers | PMOS W um | PMOS fingers |
|---|---|---|---|---|---|
| wnco, wpco | COUT, CARRY | 0.30 | 1 | 0.60 | 1 |
| wnso, wpso | s1, SUM | 0.42 | 1 | 0.84 | 1 |

Delay (ps, 50 %-50 %) against the load on every output, at the three drives' sizing loads: each output's worst delay over any input; the project's bench on the extracted even slice (coupling C), 40 ps input ramps, the pattern of the table above.

| load fF | ours SUM tt | kit SUM tt | ours CARRY tt | kit CARRY tt | ours COUT tt | kit COUT tt | ours SUM ss | kit SUM ss | ours CARRY ss | kit CARRY ss | ours COUT ss | kit COUT ss |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 (x1) | 635.2 | 673.3 | 568.6 | 650.5 | 234.7 | 293.3 | 1018.0 | 1057.6 | 920.4 | 1020.3 | 373.9 | 458.6 |
| 20 (x2) | 677.6 | 731.8 | 629.2 | 680.3 | 296.4 | 323.3 | 1088.3 | 1149.6 | 1022.3 | 1066.7 | 477.3 | 505.4 |
| 40 (x4) | 758.4 | 847.6 | 741.1 | 736.3 | 409.4 | 379.6 | 1224.1 | 1331.8 | 1211.7 | 1154.5 | 668.6 | 593.5 |

Kit composition at x1 (the kit columns): 4 x sg13g2_xor2_1 + 2 x sg13g2_a22oi_1 + 2 x sg13g2_inv_1, 90.72 um^2; COUT and CARRY driven by sg13g2_inv_1, the kit's inverter of drive 1 (in its stdcell LEF and SPICE); SUM by sg13g2_xor2_1, the same cell at every drive. Measured as above: each kit cell's own layout extracted by Magic with coupling C, no wiring added.

## Liberty (lib/mezadd_typ.lib, lib/mezadd_slow.lib, lib/mezadd_fast.lib)

Characterized by flow/liberty.tcl from the even macro's Magic extraction (coupling C) in ngspice: NLDM 7 x 7 tables on the kit's index (input slew 0.0186-2.5074 ns, load 0.001-0.3 pF), delay 50 %, transition 20-80 %, the input edges shaped like a kit inverter's output. The odd macro carries the same tables; `make test` re-simulates both macros from their own extractions against them (within 10 %). Figures below at input slew 0.0966 ns and load 0.0234 pF, worst over the arcs' conditions.

| corner | any->SUM ns | any->CARRY ns | any->COUT ns | CIN->SUM ns | CIN->CARRY ns | C(X1/X2/X3/X4/CIN) fF | leakage nW |
|---|---|---|---|---|---|---|---|
| typ | 0.723 | 0.692 | 0.347 | 0.377 | 0.337 | 11.97/11.00/7.96/10.77/9.55 | 0.522 |
| slow | 1.146 | 1.107 | 0.546 | 0.589 | 0.526 | 11.51/10.63/7.71/10.40/9.31 | 2.620 |
| fast | 0.483 | 0.461 | 0.235 | 0.259 | 0.228 | 12.68/11.56/8.38/11.33/9.99 | 0.983 |

Layout: build/views/comp42_x1_even.png (`make views`).
