# gdi10 -- placement of the hybrid-GDI 10T full adder.
#
# Columns by gate: H | B | A | CIN | H.
#   P row: COUT MP5 A MP2 H MP1 B  |  H MP4 SUM MP3 CIN
#   N row: COUT MN5 CIN  |  VSS MN2 n1 MN1 H  |  VSS MN4 n2 MN3 SUM
# Bulks are on the rails (shared substrate and n-well), not on the GDI inputs.
set columns {
    {MP5 MN5/COUT} {MP2 MN2} {MP1 MN1} {MP4 MN4} {MP3 MN3}
}
set tracks {CIN t1 H t2 A t3 B t4}
# A and B are the Metal2 risers of their P contacts, SUM the strap of its P contact.
set snap {pr1 pr3 r4}

# Wiring: diffusion inputs/outputs reach their gate tracks by Metal2 risers from their row
# contacts. SUM's N contact (right end) joins the SUM strap over the N row, because the CIN
# riser of the P row's right end stands at the same x.
set routes {
    {strap COUT l1}
    {via A pr1 p} {m2 A pr1 p pr1 t3} {via A pr1 t3}
    {via CIN nr1 n} {m2 CIN nr1 n nr1 t1} {via CIN nr1 t1}
    {via CIN pr5 p} {m2 CIN pr5 p pr5 t1} {via CIN pr5 t1 h}
    {via H pr2 p} {m2 H pr2 p pr2 t2} {via H pr2 t2}
    {via H nr3 n} {m2 H nr3 n nr3 t2} {via H nr3 t2}
    {via H pl4 p} {m2 H pl4 p pl4 t2} {via H pl4 t2}
    {via B pr3 p} {m2 B pr3 p pr3 t4} {via B pr3 t4}
    {via SUM r4 p} {m2 SUM r4 p r4 n@nr5} {m2 SUM r4 n@nr5 nr5 n} {via SUM nr5 n h}
}
set pins {
    {A pr1 t3 p input}
    {B pr3 t4 p input}
    {SUM r4 n@nr5 p output}
}

# Carry track on g12, right of the last column (no Metal2 grid line inside the 11-site slice is
# free for both stubs; g11 misses M2.b to the last contact pad by 5 nm). CIN joins by its N contact's riser (even) or its P contact's (odd).
set carry {track g12 cout l1 cin_low {nr1 n} cin_high {pr5 p}}
