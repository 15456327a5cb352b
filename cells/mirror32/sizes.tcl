# mirror32 -- size groups of the odd bit of an inverting mirror-adder carry chain. See
# cells/CIRCUITS.md. A and B are inverted in the cell (an, bn) and the carry arrives inverted
# (CIN_N, a mirror26's COUT_N): the mirror's carry node is COUT itself (no inverter in the
# chain), its sum node is SUM, buffered by two inverters.
#
# A size vector is a list of widths in um, one per group, in this order. L is fixed at 0.13 um.
#   wnc   NMOS of the carry mirror (MN1..MN5)    wpc   PMOS of the carry mirror (MP1..MP5)
#   wns   NMOS of the sum mirror (MN6..MN12)     wps   PMOS of the sum mirror (MP6..MP12)
#   wni   NMOS of the A, B and first SUM inverters (MN16, MN17, MN14)
#   wpi   PMOS of the same (MP16, MP17, MP14)
#   wnso  NMOS of the SUM output inverter (MN15)  wpso  PMOS of it (MP15)
set groups  {wnc  wpc  wns  wps  wni  wpi  wnso wpso}
set default {0.42 0.84 0.15 0.26 0.30 0.60 0.42 0.84}

# A bit of the inverting carry chain: built, checked (both DRCs, both LVS tools) and simulated in
# its stack (flow/stacks.tcl, tests/stack_inv.test), not searched or simulated alone (its carry
# pins are of one polarity only: the bench's rows need both bits).
set role stackbit
