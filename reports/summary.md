# Mezadd slices -- summary

Each cell's own report (reports/<cell>.md) holds the conditions and the details. Delays are
from the extracted (C) netlist; for the domino cell they are CLK-to-output. REJECTED = an output
level off its rail by more than the swing threshold on some row (see the cell report).

Power, PDP and energy per cycle count the supply (and the CLK pin); the pass-transistor
cells (serf10, gdi10) take their energy mostly from the cells driving their inputs, shown as
input energy: compare them on energy + input energy.

| cell | sites | area um^2 | DRC | LVS | array | corner | rows | SUM ps | COUT ps | power uW | PDP fJ | energy/cycle fJ | input energy fJ | swing | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror28 | 17 | 30.84 | pass | pass | pass | tt | 8/8 | 311 | 207 | 12.16 | 3.79 | 24.32 | 11.81 | 1.000 | ok |
| mirror28 | 17 | 30.84 | pass | pass | pass | ss | 8/8 | 506 | 327 | 9.79 | 4.95 | 19.58 | 9.50 | 1.000 | ok |
| domino27 | 30 | 54.43 | pass | pass | pass | tt | 8/8 | 351 | 376 | 33.28 | 12.52 | 66.56 | 14.59 | 1.000 | ok |
| domino27 | 30 | 54.43 | pass | pass | pass | ss | 8/8 | 544 | 582 | 26.09 | 15.17 | 52.17 | 12.04 | 0.995 | ok |
| serf10 | 13 | 23.59 | pass | pass | pass | tt | FAIL | 885 | 265 | 4.95 | 4.38 | 9.90 | 11.18 | 0.030 | REJECTED |
| serf10 | 13 | 23.59 | pass | pass | pass | ss | FAIL | 1880 | 536 | 3.68 | 6.91 | 7.35 | 8.65 | -0.044 | REJECTED |
| gdi10 | 13 | 23.59 | pass | pass | pass | tt | FAIL | 611 | 361 | -0.01 | -0.01 | -0.03 | 20.34 | -0.131 | REJECTED |
| gdi10 | 13 | 23.59 | pass | pass | pass | ss | FAIL | 1207 | 760 | -0.01 | -0.01 | -0.02 | 15.99 | -0.200 | REJECTED |

