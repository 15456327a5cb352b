# comp42 -- placement of the 4:2 compressor slice: mirror28's one-finger placement twice, side
# by side (cells/mirror28/place.tcl), the devices of adder FAk named FAk_<device>:
#   FA1  COUT | MP13 MP4 MP5 MP3 MP1 MP2 | MP10 MP11 MP12 MP9 MP8 MP7 MP6 MP14 | s1
#   FA2  CARRY | MP13 MP4 MP5 MP3 MP1 MP2 | MP10 MP11 MP12 MP9 MP8 MP7 MP6 MP14 | SUM
# FA1 takes X1 X2 X3 (its A B CIN tracks t2 t3 t4) and gives COUT (the carry track's stub, to
# the next bit's CIN) and s1, whose strap rises to FA2's A track t2; FA2 takes s1, X4 and CIN
# (from the carry lane, riser at its r13) and gives SUM and CARRY (Metal2 pins on the grid).
set tracks {FA1_cob t1 X1 t2 X2 t3 X3 t4 FA1_sumb t1 FA2_cob t1 s1 t2 X4 t3 CIN t4 FA2_sumb t1}

set columns {
    {FA1_MP13 FA1_MN13} {FA1_MP4 FA1_MN4} {FA1_MP5 FA1_MN5} {FA1_MP3 FA1_MN3} {FA1_MP1 FA1_MN1} {FA1_MP2 FA1_MN2} |
    {FA1_MP10 FA1_MN10} {FA1_MP11 FA1_MN11} {FA1_MP12 FA1_MN12} {FA1_MP9 FA1_MN9} {FA1_MP8 FA1_MN8}
    {FA1_MP7 FA1_MN7} {FA1_MP6 FA1_MN6} {FA1_MP14 FA1_MN14} |
    {FA2_MP13 FA2_MN13} {FA2_MP4 FA2_MN4} {FA2_MP5 FA2_MN5} {FA2_MP3 FA2_MN3} {FA2_MP1 FA2_MN1} {FA2_MP2 FA2_MN2} |
    {FA2_MP10 FA2_MN10} {FA2_MP11 FA2_MN11} {FA2_MP12 FA2_MN12} {FA2_MP9 FA2_MN9} {FA2_MP8 FA2_MN8}
    {FA2_MP7 FA2_MN7} {FA2_MP6 FA2_MN6} {FA2_MP14 FA2_MN14}
}

# SUM and CARRY are the straps of their contacts: on the Metal2 grid.
set snap {l15 r28}

set routes {
    {strap COUT l1}
    {strap FA1_cob r3}  {via FA1_cob r3 t1}  {m1 FA1_cob r3 n r3 t1}
    {jumper FA1_x1 p r4 r6}  {jumper FA1_y1 n r4 r6}
    {jumper FA1_x3 p r10 r12} {jumper FA1_y3 n r10 r12}
    {strap FA1_sumb r9} {m2 FA1_sumb r9 t1 r11 t1} {via FA1_sumb r11 t1 h}
    {strap s1 r14} {via s1 r14 t2}
    {via X1 g@c7 t2}
    {via X2 g@c8 t3}
    {via X3 g@c13 t4}
    {strap CARRY l15}
    {strap FA2_cob r17}  {via FA2_cob r17 t1}  {m1 FA2_cob r17 n r17 t1}
    {jumper FA2_x1 p r18 r20}  {jumper FA2_y1 n r18 r20}
    {jumper FA2_x3 p r24 r26} {jumper FA2_y3 n r24 r26}
    {strap FA2_sumb r23} {m2 FA2_sumb r23 t1 r25 t1} {via FA2_sumb r25 t1 h}
    {strap SUM r28}
    {via X4 g@c21 t3}
}
# X3 stands right of the sum mirror (over MP6), its stub over t2..t4 only: below t2 it would come
# within M2.b of FA1's y3 jumper on the N row.
set pins {
    {X1 g@c7 t1-0.145 t4+0.145 input}
    {X2 g@c8 t1-0.145 t4+0.145 input}
    {X3 g@c13 t2-0.145 t4+0.145 input}
    {X4 g@c21 t1-0.145 t4+0.145 input}
    {SUM r28 n p output}
    {CARRY l15 n p output}
}

# Carry track on the grid line nearest FA1's c2, as in mirror28; CIN (FA2's) joins its track t4
# by a riser at r27 from the lower lane (even) or the upper one (odd), across FA1.
set carry {track g@c2 cout l1 cin_low {r27 t4} cin_high {r27 t4}}
