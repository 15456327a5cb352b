# Mezadd slices -- summary

Each cell's own report (reports/<cell>.md) holds the conditions and the details. Delays are
from the extracted (C) netlist; for the domino cell they are CLK-to-output. REJECTED = an output
level off its rail by more than the swing threshold on some row (see the cell report).

Power, PDP and energy per cycle count the supply (and the CLK pin); the pass-transistor
cells (serf10, gdi10) take their energy mostly from the cells driving their inputs, shown as
input energy: compare them on energy + input energy.

| cell | sites | area um^2 | DRC | LVS | array | corner | rows | SUM ps | COUT ps | power uW | PDP fJ | energy/cycle fJ | input energy fJ | swing | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror28 | 17 | 30.84 | pass | pass | pass | tt | 8/8 | 311 | 205 | 12.15 | 3.77 | 24.30 | 11.92 | 1.000 | ok |
| mirror28 | 17 | 30.84 | pass | pass | pass | ss | 8/8 | 505 | 324 | 9.78 | 4.94 | 19.56 | 9.59 | 1.000 | ok |
| domino27 | 29 | 52.62 | pass | pass | pass | tt | 8/8 | 346 | 353 | 31.24 | 11.03 | 62.48 | 12.25 | 1.000 | ok |
| domino27 | 29 | 52.62 | pass | pass | pass | ss | 8/8 | 538 | 549 | 24.50 | 13.46 | 49.00 | 9.98 | 0.999 | ok |
| serf10 | 11 | 19.96 | pass | pass | pass | tt | FAIL | 846 | 249 | 4.73 | 4.00 | 9.46 | 11.05 | 0.035 | REJECTED |
| serf10 | 11 | 19.96 | pass | pass | pass | ss | FAIL | 1796 | 506 | 3.51 | 6.30 | 7.02 | 8.55 | -0.011 | REJECTED |
| gdi10 | 11 | 19.96 | pass | pass | pass | tt | FAIL | 591 | 348 | -0.01 | -0.01 | -0.03 | 19.69 | -0.128 | REJECTED |
| gdi10 | 11 | 19.96 | pass | pass | pass | ss | FAIL | 1163 | 733 | -0.01 | -0.01 | -0.02 | 15.44 | -0.196 | REJECTED |

