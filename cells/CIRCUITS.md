# Device lists of the four topologies (the schematics must match these exactly)

Device: gate; drain–source nets (order along a series stack matters: netgen does not
permute series stacks and the layouts follow this order). NMOS bulk VSS, PMOS bulk VDD
everywhere (the substrate and the n-well are shared by every slice). L = 0.13 um.

## mirror28 (ports A B CIN SUM COUT VDD VSS) -- see cells/mirror28/mirror28.sch

## domino27 (ports A B CIN CLK SUM COUT VDD VSS)
Five-transistor XNOR, K = XNOR(B, CIN), whose high is weak (VDD - Vtn) when B = CIN = 1; MP11
completes MN2 into a transmission gate (gate cb, passes B when CIN = 1), so K is full swing:
- MP1 CIN: VDD–cb; MN1 CIN: VSS–cb                 (cb = NOT CIN)            groups wpx / wnx
- MN2 CIN: B–K; MN3 B: CIN–K; MP2 B: cb–K                                  wnx, wnx, wpx
- MP11 cb: B–K (with MN2 a transmission gate for CIN = 1, wr)
Inverters: MP3 K: VDD–kb; MN4 K: VSS–kb (kb = NOT K); MP4 A: VDD–ab; MN5 A: VSS–ab   wpx / wnx
Domino stages, one shared footer MN10 CLK: f–VSS (wf, m = 2: it carries both stages' current);
dynamic nodes precharged high while CLK = 0:
- COUT: MP5 CLK: VDD–xc (precharge, wpc); MP6 COUT: VDD–xc (keeper, wk);
  MN6 K: xc–c1; MN7 CIN: c1–f; MN8 kb: xc–c2; MN9 A: c2–f (evaluate, wn);
  MP7 xc: VDD–COUT (wpo); MN11 xc: VSS–COUT (wno)
- SUM: MP8 CLK: VDD–xs (wpc); MP9 SUM: VDD–xs (wk);
  MN12 K: xs–s1; MN13 A: s1–f; MN14 kb: xs–s2; MN15 ab: s2–f (wn);
  MP10 xs: VDD–SUM (wpo); MN16 xs: VSS–SUM (wno)
COUT = K·CIN + kb·A, SUM = K·A + kb·ab; both 0 while CLK = 0. 11 PMOS + 16 NMOS = 27.
Size groups, in this order: wn wf wpc wk wr wnx wpx wno wpo;
default 0.42 0.42 0.30 0.15 0.15 0.30 0.42 0.42 0.84.
(History: first drawn with a footer per stage and no restorer, K's weak high starved the
K-gated stacks (rows 011 and 111 never evaluated at tt); then with a level restorer MP11 gate kb,
VDD–K, which restored too slowly after extraction at ss (rows 011/111 failed); see git history.)

## serf10 (ports A B CIN SUM COUT VDD VSS) -- static energy recovery full adder
- X = XNOR(A, B): MP1 A: VDD–p1; MP2 B: p1–X; MN1 A: B–X; MN2 B: A–X
- SUM = XNOR(X, CIN): MP3 X: VDD–p2; MP4 CIN: p2–SUM; MN3 X: CIN–SUM; MN4 CIN: X–SUM
- COUT = X ? A : CIN: MN5 X: A–COUT; MP5 X: CIN–COUT
No device touches VSS except through its bulk. Groups: wn (MN1-4) wp (MP1-4) wnc (MN5) wpc (MP5);
default 0.42 0.84 0.42 0.84.

## gdi10 (ports A B CIN SUM COUT VDD VSS) -- hybrid GDI with pass-transistor restoration
- H = A XOR B: GDI cell on gate A (MP1 A: B–H; MN1 A: H–n1) with restoring passes MP2 B: A–H and
  MN2 B: n1–VSS
- SUM = H XOR CIN: MP3 H: CIN–SUM; MN3 H: SUM–n2; MP4 CIN: H–SUM; MN4 CIN: n2–VSS
- COUT = H ? CIN : A: MN5 H: CIN–COUT; MP5 H: A–COUT
Bulks on the rails (the paper's GDI ties each bulk to its P/N input; a shared substrate and n-well
cannot), which adds body effect to every pass device. Groups: wn wp wnc wpc; default 0.42 0.84 0.42 0.84.
