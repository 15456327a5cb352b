# serf10 -- placement of the 10T static energy recovery full adder (SERF).
#
# Columns by gate: X | B | A | X | CIN.
#   P row: COUT MP5 CIN  |  X MP2 p1 MP1 VDD MP3 p2 MP4 SUM
#   N row: COUT MN5 A MN2 X MN1 B  |  CIN MN3 SUM MN4 X
# The cell never touches VSS except through the N bulks (the substrate taps).
set columns {
    {MP5 MN5} {MP2 MN2} {MP1 MN1} {MP3 MN3} {MP4 MN4}
}
set tracks {A t1 B t2 X t3 CIN t4}
# A and B are the Metal2 risers of their N contacts, SUM the strap of its N contact:
# all three sit on the Metal2 grid.
set snap {nr1 nr3 r4}

# Wiring. Every diffusion input/output reaches its gate track by a Metal2 riser from its
# row contact; SUM's P contact (right end) joins the SUM strap over the P row, because the
# X riser of the N row's right end stands at the same x.
set routes {
    {strap COUT l1}
    {via CIN pr1 p} {m2 CIN pr1 p pr1 t4} {via CIN pr1 t4}
    {via CIN nl4 n} {m2 CIN nl4 n nl4 t4} {via CIN nl4 t4}
    {via A nr1 n} {m2 A nr1 n nr1 t1} {via A nr1 t1}
    {via B nr3 n} {m2 B nr3 n nr3 t2} {via B nr3 t2}
    {via X pl2 p} {m2 X pl2 p pl2 t3} {via X pl2 t3}
    {via X nr2 n} {m2 X nr2 n nr2 t3} {via X nr2 t3}
    {via X nr5 n} {m2 X nr5 n nr5 t3} {via X nr5 t3}
    {via SUM r4 n} {m2 SUM r4 n r4 p@pr5} {m2 SUM r4 p@pr5 pr5 p} {via SUM pr5 p}
}
set pins {
    {A nr1 n t1 input}
    {B nr3 n t2 input}
    {SUM r4 n p@pr5 output}
}

# Carry track on g12, right of the last column (no Metal2 grid line inside the 11-site slice is
# free for both stubs; g11 misses M2.b to the last contact pad by 5 nm). CIN joins by its N contact's riser (even) or its P contact's (odd).
set carry {track g12 cout l1 cin_low {nl4 n} cin_high {pr1 p}}
