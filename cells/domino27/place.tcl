# domino27 -- placement of the 27T domino full adder (see cells/CIRCUITS.md).
#
# Three regions, left to right: the COUT domino stage with the shared footer, the XNOR
# (K = XNOR(B,CIN), kb, ab) with MP11 over MN2 (a split column: P gate cb two tracks above
# N gate CIN), the SUM domino stage. Long nets leave the channel: the footer
# node f on Metal3 over the N row, kb and A on Metal3 above the channel, CLK on the template's
# Metal3 clock track (the CLK pin, across the slice but half a Metal3 space short of each edge,
# so that two dominos side by side do not join their clocks: the router connects each).
# The SUM inverter's contact hint (/SUM: SUM on its left) only when it is one finger; drawn in
# fingers (wno, wpo above the row), it alternates rail / SUM from the rails it shares.
set sumhint [expr {[dict exists $fingers MN16] && [dict get $fingers MN16] > 1 ? "" : "/SUM"}]
set columns [subst -nocommands -nobackslashes {
    {MP7 MN11} {MP5 MN10.1} {MP6 MN10.2@t1:k} {- MN7} {- MN6} {- MN8} {- MN9@t2:c}
    {MP3 MN4/kb} {MP11@t3 MN2} {MP2 MN3} {MP1 MN1/VSS} {MP4@t1:x MN5@t1:x/VSS}
    {- MN15@t2} {- MN14@t3:s} {- MN12} {- MN13@t1:s} {MP10 MN16$sumhint} {MP8@t1 -} {MP9 -}
}]
unset sumhint
set tracks {CIN t1 xc t2 COUT t3 kb t3 K t4 CLK t4 B t2 cb t3 ab t2 xs t2 SUM t3}
# B and SUM are the straps of their P and N contacts: on the grid.
set snap {l9 l17}

set routes {
    {strap COUT l1} {via COUT l1 t3}
    {via xc pr2 p} {m2 xc pr2 p nr5 p@pr2} {m2 xc nr5 p@pr2 nr5 n} {via xc nr5 n} {via xc nr5 t2}
    {stack CLK c2 t4 clk} {stack CLK c3+0.3 t1:k clk}
    {stack f nr2 n 0.84}
    {stack f nl4 n 0.84}
    {stack f nr7 n 0.84}
    {stack f nl13 n 0.84}
    {stack f nr16 n 0.84}
    {m3 f nr2 0.84 nr16 0.84}
    {m1 CIN nr10 n nr10 t1}
    {strap K r9} {via K r9 t4}
    {strap kb l8} {via kb l8 t3} {via2 kb l8 1.68} {m3 kb l8 1.68 c14-0.36 1.68} {stack kb c14-0.36 t3:s 1.68}
    {strap B l9} {via B l9 t2}
    {via cb pr10 p} {m2 cb pr10 p pr10 t3} {via cb pr10 t3}
    {via cb nr11 n} {m2 cb nr11 n nr11 t3} {via cb nr11 t3}
    {stack A g@c7 t2:c 2.52}
    {stack A c12-0.35 t1:x 2.52}
    {stack A c16-0.25 t1:s 2.52}
    {m3 A g@c7 2.52 c16-0.25 2.52}
    {strap ab r12} {via ab r12 t2}
    {via xs nr14 n} {m2 xs nr14 n nr14 t2} {via xs nr14 t2}
    {via xs pr18 p} {m2 xs pr18 p pr18 t2} {via xs pr18 t2}
    {strap SUM l17} {via SUM l17 t3}
    {stack CLK c18-0.3 t1 clk}
}
set pins {
    {A g@c7 t2 2.52 input}
    {B l9 n p input}
    {CLK m3 0.105 W-0.105 clk input}
    {SUM l17 n p output}
}

# Carry track on the Metal2 grid line after the one nearest MP9's right contact (g29 with
# one-finger inverters, two lines further with two), right of the SUM stage (one more site: no
# Metal2 grid line inside the slice is free for both stubs in both variants). Even: CIN from the
# lower lane to MN3's CIN contact; odd: from the upper lane down a riser right of the kb strap
# to CIN's track. The lower lane is the Metal3 track at 1.26 um: the template's (0.84) carries
# the footer node f.
set carry {track g@pr19+0.48 cout l1 cin_low {nr10 n} cin_high {l8+0.505 t1} lanes {1.26 cl_hi}}
