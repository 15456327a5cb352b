# mirror28 -- size groups of the 28-transistor static mirror adder.
#
# A size vector is a list of widths in um, one per group, in this order.
# Each group name appears in mirror28.sch as the device parameter W={name};
# the sizing step substitutes the numbers. L is fixed at 0.13 um. The carry path (carry
# mirror and COUT inverter) has its own groups, so that a ripple adder's carry can be sized
# apart from the sum. A width above the row's limit (N 0.42, P 0.85 um) is drawn as fingers:
# the two output inverters side by side (up to four), the carry mirror folded (two: a second
# copy of its run, place.tcl). wnc and wpc are tied: both rows of the carry mirror are drawn in
# the same number of fingers (the more either needs), so the fold pairs their gates.
#
#   wnc   NMOS of the carry mirror (MN1..MN5)
#   wpc   PMOS of the carry mirror (MP1..MP5)
#   wns   NMOS of the sum mirror (MN6..MN12)
#   wps   PMOS of the sum mirror (MP6..MP12)
#   wnco  NMOS of the COUT inverter (MN13)      wpco  PMOS of the COUT inverter (MP13)
#   wnso  NMOS of the SUM inverter (MN14)       wpso  PMOS of the SUM inverter (MP14)
set groups  {wnc  wpc  wns  wps  wnco wpco wnso wpso}
set default {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}

set tied {{wnc wpc}}

# The output stages (the COUT and SUM inverters): a larger drive never has them narrower than
# the next smaller drive's (flow/sweep.tcl -drive, flow/drives.tcl).
set outputs {wnco wpco wnso wpso}

# Search ranges of the sizing loop (flow/sweep.tcl): the widths each group may take, um.
# The sum mirror stays within one finger; the carry mirror goes to two (folded), the
# inverters to four.
set ranges {
    wnc  {0.15 0.21 0.30 0.42 0.60 0.84} wpc  {0.26 0.42 0.60 0.84 1.20 1.70}
    wns  {0.15 0.21 0.30 0.42}          wps  {0.26 0.42 0.60 0.84}
    wnco {0.21 0.30 0.42 0.84 1.26 1.68} wpco {0.42 0.60 0.84 1.70 2.55 3.40}
    wnso {0.21 0.30 0.42 0.84 1.26 1.68} wpso {0.42 0.60 0.84 1.70 2.55 3.40}
}
