# mirror26 -- size groups of the even bit of an inverting mirror-adder carry chain (mirror28
# without its COUT inverter: the carry mirror's node is the pin COUT_N and drives the next bit,
# a mirror32, directly). See cells/CIRCUITS.md.
#
# A size vector is a list of widths in um, one per group, in this order. L is fixed at 0.13 um.
#   wnc   NMOS of the carry mirror (MN1..MN5)    wpc   PMOS of the carry mirror (MP1..MP5)
#   wns   NMOS of the sum mirror (MN6..MN12)     wps   PMOS of the sum mirror (MP6..MP12)
#   wnso  NMOS of the SUM inverter (MN14)        wpso  PMOS of the SUM inverter (MP14)
set groups  {wnc  wpc  wns  wps  wnso wpso}
set default {0.42 0.84 0.15 0.26 0.42 0.84}

# A bit of the inverting carry chain: built, checked (both DRCs, both LVS tools) and simulated in
# its stack (flow/stacks.tcl, tests/stack_inv.test), not searched or simulated alone (its carry
# pins are of one polarity only: the bench's rows need both bits).
set role stackbit
