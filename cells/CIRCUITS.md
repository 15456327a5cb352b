# Device lists of the topologies (the schematics must match these exactly)

Device: gate; drain–source nets (order along a series stack matters: netgen does not
permute series stacks and the layouts follow this order). NMOS bulk VSS, PMOS bulk VDD
everywhere (the substrate and the n-well are shared by every slice). L = 0.13 um.

## mirror28 (ports A B CIN SUM COUT VDD VSS) -- see cells/mirror28/mirror28.sch

## mirror26 (ports A B CIN SUM COUT_N VDD VSS) -- the even bits of an inverting carry chain
mirror28 without its COUT inverter (MP13, MN13): the carry mirror's node cob is the pin COUT_N =
NOT maj(A, B, CIN); every other device as in mirror28 (the sum mirror still takes cob). 26
devices; groups wnc wpc wns wps wnso wpso.

## mirror32 (ports A B CIN_N SUM COUT VDD VSS) -- the odd bits of an inverting carry chain
The mirror adder is self-dual: fed NOT A, NOT B, NOT CIN its carry node is maj(A, B, CIN) and its
sum node A ^ B ^ CIN. So mirror32 is mirror28's 24-device mirror on the gates an, bn, CIN_N:
- MP16 A: VDD–an; MN16 A: VSS–an; MP17 B: VDD–bn; MN17 B: VSS–bn      (an, bn = NOT A, NOT B; wpi / wni)
- the carry mirror (MP1..MP5, MN1..MN5) with A -> an, B -> bn, CIN -> CIN_N: its node is COUT
  (no inverter: it drives the next bit, a mirror26, straight)                   wpc / wnc
- the sum mirror (MP6..MP12, MN6..MN12) likewise, with COUT where mirror28 has cob: its node
  sumb is SUM (true); MP14 sumb: VDD–sn; MN14 sumb: VSS–sn (wpi / wni); MP15 sn: VDD–SUM; MN15
  sn: VSS–SUM (wpso / wnso)
32 devices; groups wnc wpc wns wps wni wpi wnso wpso. A stack alternates mirror26 (bit 0, 2, ...)
and mirror32 (bit 1, 3, ...): its ports are all true (CIN in, COUT out), the carry passes no
inverter.

## comp42 (ports X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS) -- a 4:2 compressor slice of two adders
Two instances of mirror28 (cells/mirror28/mirror28.sym), every device as listed for mirror28:
- XFA1 mirror28: A = X1, B = X2, CIN = X3, SUM = s1, COUT = COUT
- XFA2 mirror28: A = s1, B = X4, CIN = CIN, SUM = SUM, COUT = CARRY
X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT); COUT does not depend on CIN, so a row of
compressors passes COUT to the next bit's CIN without a ripple. 56 devices (flat: FA1_MP1 ...,
the nets inside an adder FA1_cob ...); groups are mirror28's, one width for both adders.

## domino27 (ports A B CIN CLK SUM COUT VDD VSS)
The specification's five-transistor XNOR (MP1, MN1, MN2, MN3, MP2), K = XNOR(B, CIN), whose high
is weak (VDD - Vtn) when B = CIN = 1; a sixth device, MP11, completes MN2 into a transmission gate
(gate cb, passes B when CIN = 1), so K is full swing (kept, so the target domino_xnor5 stays unmet):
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
