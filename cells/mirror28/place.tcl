# mirror28 -- placement of the 28T mirror adder in the slice template.
#
# One P row over one N row; each column is a P/N pair on one gate (the mirror's
# networks are duals, so the same order serves both rows). Two diffusion runs:
#   run 1  COUT | MP13 MP4 MP5 MP3 MP1 MP2 | x1        (carry mirror + COUT inverter)
#   run 2  VDD  | MP10 MP11 MP12 MP9 MP8 MP7 MP6 MP14 | SUM   (sum mirror + SUM inverter)
set columns {
    {MP13 MN13} {MP4 MN4} {MP5 MN5} {MP3 MN3} {MP1 MN1} {MP2 MN2} |
    {MP10 MN10} {MP11 MN11} {MP12 MN12} {MP9 MN9} {MP8 MN8} {MP7 MN7} {MP6 MN6} {MP14 MN14}
}

# Gate nets on the channel tracks (sumb shares t1 right of cob's last gate).
set tracks {cob t1 A t2 B t3 CIN t4 sumb t1}

# Contacts: SUM's strap is the SUM pin, so its contact lands on the Metal2 grid.
set snap {r14}

# Wiring (template coordinates; see flow/layout.tcl). Row-to-row straps are Metal2,
# the two parallel-pull-up nodes (x1/y1, x3/y3) are joined by Metal2 jumpers over
# their rows, sumb reaches the SUM inverter's gate on t1 right of cob's last gate.
set routes {
    {strap COUT l1}
    {strap cob r3}  {via cob r3 t1}  {m1 cob r3 n r3 t1}
    {jumper x1 p r4 r6}  {jumper y1 n r4 r6}
    {jumper x3 p r10 r12} {jumper y3 n r10 r12}
    {strap sumb r9} {m2 sumb r9 t1 r11 t1} {via sumb r11 t1 h}
    {strap SUM r14}
    {via A g@c7 t2}
    {via B g@c8 t3}
}
set pins {
    {A g@c7 t1-0.145 t4+0.145 input}
    {B g@c8 t1-0.145 t4+0.145 input}
    {SUM r14 n p output}
}


# Carry track on the grid line nearest c2 (see README). CIN joins its channel track t4 by a riser at r13 from
# the bottom lane (even) or the top lane (odd); COUT leaves by its strap at l1.
set carry {track g@c2 cout l1 cin_low {r13 t4} cin_high {r13 t4}}
