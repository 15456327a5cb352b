# mirror26 -- placement of the even bit of an inverting carry chain: mirror28's one-finger
# placement without the COUT inverter column (cells/mirror28/place.tcl). One P row over one N
# row, each column a P/N pair on one gate:
#   run 1  VDD | MP4 MP5 MP3 MP1 MP2 | x1              (carry mirror; its node is COUT_N)
#   run 2  VDD | MP10 MP11 MP12 MP9 MP8 MP7 MP6 MP14 | SUM   (sum mirror + SUM inverter)
# The carry leaves on COUT_N's strap (r2); CIN rises to its track t4 on the carry track's own
# grid line (no Metal3 lane: the carry net of a chain bit is as short as it can be).
set tracks {COUT_N t1 A t2 B t3 CIN t4 sumb t1}

set columns {
    {MP4 MN4} {MP5 MN5} {MP3 MN3} {MP1 MN1} {MP2 MN2} |
    {MP10 MN10} {MP11 MN11} {MP12 MN12} {MP9 MN9} {MP8 MN8} {MP7 MN7} {MP6 MN6} {MP14 MN14}
}
set snap {r13}

set routes {
    {strap COUT_N r2}  {via COUT_N r2 t1}  {m1 COUT_N r2 n r2 t1}
    {jumper x1 p r3 r5}  {jumper y1 n r3 r5}
    {jumper x3 p r9 r11} {jumper y3 n r9 r11}
    {strap sumb r8} {m2 sumb r8 t1 r10 t1} {via sumb r10 t1 h}
    {strap SUM r13}
    {via A g@c6 t2}
    {via B g@c7 t3}
}
set pins {
    {A g@c6 t1-0.145 t4+0.145 input}
    {B g@c7 t1-0.145 t4+0.145 input}
    {SUM r13 n p output}
}

set carry {track g@c1 cout r2 cin_low {g@c1 t4} cin_high {g@c1 t4} nets {CIN COUT_N}}
