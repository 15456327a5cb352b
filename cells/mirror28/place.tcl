# mirror28 -- placement of the 28T mirror adder in the slice template.
#
# One P row over one N row; each column is a P/N pair on one gate (the mirror's
# networks are duals, so the same order serves both rows). Two placements, by the fingers
# the size vector draws the carry mirror in (`fingers`, from flow/layout.tcl: device -> n):
#
# One finger (carry mirror W up to the row's limit), two diffusion runs:
#   run 1  COUT | MP13 MP4 MP5 MP3 MP1 MP2 | x1        (carry mirror + COUT inverter)
#   run 2  VDD  | MP10 MP11 MP12 MP9 MP8 MP7 MP6 MP14 | SUM   (sum mirror + SUM inverter)
#
# Two fingers (a fast carry: the carry mirror up to twice the row's limit), the carry mirror
# folded once, one diffusion run:
#   COUT | MP13 MP4.1 MP5.1 MP3.1 MP1.1 MP2.1 MP2.2 MP1.2 MP3.2 MP5.2 MP4.2 MP10 ... MP14 | SUM
#   contacts of the fold: x2 cob x1 VDD x1 VDD x1 cob x2 (VDD between the runs is shared).
#   The fold's copies of a net are joined: x1/y1 by Metal2 jumpers over their rows, cob by
#   straps at both contacts on its own channel track t1, x2 (P) and y2 (N) by via stacks
#   and the Metal3 tracks at 2.52 and 1.26 um. The carry track stands right of the SUM
#   inverter (no grid line inside the fold is clear of the stacks and jumpers).
set nc [expr {[dict exists $fingers MN1] ? [dict get $fingers MN1] : 1}]
set pc [expr {[dict exists $fingers MP1] ? [dict get $fingers MP1] : 1}]
if {$nc != $pc || $nc > 2} {
    error "no placement for the carry mirror in $nc finger(s) of NMOS (wnc) and $pc of PMOS (wpc): the two rows must have the same number, one or two"
}

# Gate nets on the channel tracks (sumb shares t1 right of cob's last gate).
set tracks {cob t1 A t2 B t3 CIN t4 sumb t1}

if {$nc == 1} {
set columns {
    {MP13 MN13} {MP4 MN4} {MP5 MN5} {MP3 MN3} {MP1 MN1} {MP2 MN2} |
    {MP10 MN10} {MP11 MN11} {MP12 MN12} {MP9 MN9} {MP8 MN8} {MP7 MN7} {MP6 MN6} {MP14 MN14}
}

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
} else {
set columns {
    {MP13 MN13} {MP4.1 MN4.1} {MP5.1 MN5.1} {MP3.1 MN3.1} {MP1.1 MN1.1} {MP2.1 MN2.1}
    {MP2.2 MN2.2} {MP1.2 MN1.2} {MP3.2 MN3.2} {MP5.2 MN5.2} {MP4.2 MN4.2}
    {MP10 MN10} {MP11 MN11} {MP12 MN12} {MP9 MN9} {MP8 MN8} {MP7 MN7} {MP6 MN6} {MP14 MN14}
}
set snap {r19}
set routes {
    {strap COUT l1}
    {strap cob r3}  {via cob r3 t1}  {m1 cob r3 n r3 t1}
    {strap cob r9}  {via cob r9 t1}  {m1 cob r9 n r9 t1}
    {jumper x1 p r4 r6} {jumper x1 p r6 r8} {jumper y1 n r4 r6} {jumper y1 n r6 r8}
    {stack x2 r2 p 2.52} {stack x2 r10 p 2.52} {m3 x2 r2 2.52 r10 2.52}
    {stack y2 r2 n 1.26} {stack y2 r10 n 1.26} {m3 y2 r2 1.26 r10 1.26}
    {jumper x3 p r15 r17} {jumper y3 n r15 r17}
    {strap sumb r14} {m2 sumb r14 t1 r16 t1} {via sumb r16 t1 h}
    {strap SUM r19}
    {via A g@c12 t2}
    {via B g@c13 t3}
}
set pins {
    {A g@c12 t1-0.145 t4+0.145 input}
    {B g@c13 t1-0.145 t4+0.145 input}
    {SUM r19 n p output}
}
set carry {track g@r19+0.48 cout l1 cin_low {r18 t4} cin_high {r18 t4}}
}
unset nc pc
