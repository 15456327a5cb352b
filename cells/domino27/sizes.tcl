# domino27 -- size groups of the 27-transistor domino full adder.
#
# A size vector is a list of widths in um, one per group, in this order.
# Each group name appears in domino27.sch as the device parameter W={name};
# the sizing step substitutes the numbers. L is fixed at 0.13 um.
#
#   wn   NMOS evaluate devices of both domino stages (MN6..MN9, MN12..MN15)
#   wf   NMOS clocked footer shared by both stages (MN10, f-VSS)
#   wpc  PMOS clocked precharge devices (MP5 xc, MP8 xs)
#   wk   PMOS keepers (MP6 xc, MP9 xs)
#   wr   PMOS level restorer of K (MP11, gate kb, VDD-K)
#   wnx  NMOS of the front end: cb inverter, pass XNOR, kb and ab inverters (MN1..MN5)
#   wpx  PMOS of the front end (MP1..MP4)
#   wno  NMOS of the two output inverters (MN11 COUT, MN16 SUM)
#   wpo  PMOS of the two output inverters (MP7 COUT, MP10 SUM)
set groups  {wn   wf   wpc  wk   wr   wnx  wpx  wno  wpo}
set default {0.42 0.42 0.30 0.15 0.15 0.30 0.42 0.42 0.84}

# The sizing loop keeps the keepers weak: it holds wk at its default.
set hold {wk}

# The output stages (the COUT and SUM inverters): a larger drive never has them narrower than
# the next smaller drive's (flow/sweep.tcl -drive, flow/drives.tcl).
set outputs {wno wpo}

# Search ranges of the sizing loop (flow/sweep.tcl), um; groups not named here take vector
# zero scaled up to their row's limit (flow/search.tcl). The output inverters go to two
# fingers (a drive x2: wno 0.84, wpo 1.70); three do not fit beside the clock stacks.
set ranges {
    wno {0.15 0.24 0.36 0.42 0.84}
    wpo {0.26 0.42 0.62 0.83 1.70}
}
