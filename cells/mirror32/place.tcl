# mirror32 -- placement of the odd bit of an inverting carry chain: mirror26's placement (the
# carry mirror first, so that both bits put the carry track on the same grid line), with gates
# an, bn, CIN_N (its carry node is COUT), then the two SUM inverters and the A, B inverters.
# One P row over one N row, each column a P/N pair on one gate:
#   run 1  VDD | MP4 MP5 MP3 MP1 MP2 | x1               (carry mirror; its node is COUT)
#   run 2  VDD | MP10 MP11 MP12 MP9 MP8 MP7 MP6 MP14 | sn (sum mirror + first SUM inverter)
#   run 3  VDD | MP15 | SUM                             (SUM output inverter)
#   run 4  an | MP16 MP17 | bn                          (A, B inverters sharing VDD)
# The carry leaves on COUT's strap (r2); CIN_N rises to its track t4 on the carry track's own
# grid line (no Metal3 lane: the carry net of a chain bit is as short as it can be).
# The pins A and B stand where mirror28's do (over MP10, MP11: no strap within a Metal2 space);
# each reaches its inverter's gate on Metal3 (A at 1.26, B at 2.52 um) and a via stack at r15,
# the inverters' shared VDD contact, clear of the an and bn straps.
set tracks {COUT t1 an t2 bn t3 CIN_N t4 sumb t1 sn t4 A t1 B t4}

set columns {
    {MP4 MN4} {MP5 MN5} {MP3 MN3} {MP1 MN1} {MP2 MN2} |
    {MP10 MN10} {MP11 MN11} {MP12 MN12} {MP9 MN9} {MP8 MN8} {MP7 MN7} {MP6 MN6} {MP14 MN14} |
    {MP15/VDD MN15/VSS} |
    {MP16 MN16} {MP17 MN17}
}
set snap {r14}

set routes {
    {strap COUT r2}  {via COUT r2 t1}  {m1 COUT r2 n r2 t1}
    {jumper x1 p r3 r5}  {jumper y1 n r3 r5}
    {jumper x3 p r9 r11} {jumper y3 n r9 r11}
    {strap sumb r8} {m2 sumb r8 t1 r10 t1} {via sumb r10 t1 h}
    {strap sn r13} {via sn r13 t4}
    {strap SUM r14}
    {strap an l15} {via an l15 t2}
    {strap bn r16} {via bn r16 t3}
    {stack A r15 t1 1.26} {m3 A r15 1.26 g@c6 1.26} {via2 A g@c6 1.26}
    {stack B r15 t4 2.52} {m3 B r15 2.52 g@c7 2.52} {via2 B g@c7 2.52}
}
set pins {
    {A g@c6 t1-0.145 t4+0.145 input}
    {B g@c7 t1-0.145 t4+0.145 input}
    {SUM r14 n p output}
}

set carry {track g@c1 cout r2 cin_low {g@c1 t4} cin_high {g@c1 t4} nets {CIN_N COUT}}
