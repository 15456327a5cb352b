# comp42 -- size groups of the 4:2 compressor slice. Its two adders are instances of mirror28
# (cells/comp42/comp42.sch), so they take mirror28's groups, one width each for both adders
# (cells/mirror28/sizes.tcl names the devices of every group).
#
# A size vector is a list of widths in um, one per group, in this order. L is fixed at 0.13 um.
#   wnc wpc    carry mirrors            wns wps    sum mirrors
#   wnco wpco  COUT inverters (FA1: COUT, FA2: CARRY)
#   wnso wpso  SUM inverters (FA1: s1 into FA2, FA2: SUM)
# A width above the row's limit (N 0.42, P 0.85 um) is drawn as fingers (flow/layout.tcl): the
# output inverters side by side, as in mirror28.
set groups  {wnc  wpc  wns  wps  wnco wpco wnso wpso}
set default {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}

# A cell of adders (its two adders are mirror28 instances): not a full adder, so the sizing loop
# judges each of its outputs (SUM, CARRY, COUT) against the compressor itself at its default
# vector (two reference adders), not against the static full adder (flow/sweep.tcl).
set role composite

# The sizing loop searches the output stages only: the mirrors stay at the reference adder's
# widths (one candidate is a 32-row bench of two adders, about ten times a full adder's), and
# the inverters go to two fingers (drive x2).
set hold {wnc wpc wns wps}
set ranges {
    wnco {0.21 0.30 0.42 0.84} wpco {0.42 0.60 0.84 1.70}
    wnso {0.21 0.30 0.42 0.84} wpso {0.42 0.60 0.84 1.70}
}

# The output stages: a larger drive never has them narrower than the next smaller drive's.
set outputs {wnco wpco wnso wpso}
