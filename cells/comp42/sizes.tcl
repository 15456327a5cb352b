# comp42 -- size groups of the 4:2 compressor slice. Its two adders are instances of mirror28
# (cells/comp42/comp42.sch), so they take mirror28's groups, one width each for both adders
# (cells/mirror28/sizes.tcl names the devices of every group).
#
# A size vector is a list of widths in um, one per group, in this order. L is fixed at 0.13 um.
#   wnc wpc    carry mirrors            wns wps    sum mirrors
#   wnco wpco  COUT inverters (FA1: COUT, FA2: CARRY)
#   wnso wpso  SUM inverters (FA1: s1 into FA2, FA2: SUM)
# The placement (place.tcl) draws every device in one finger: widths up to the rows' limits
# (N 0.42, P 0.85 um).
set groups  {wnc  wpc  wns  wps  wnco wpco wnso wpso}
set default {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}

# A composite cell (two mirror28 adders): built, checked and simulated from source at this vector
# (tclsh flow/mezadd.tcl check comp42, tests/cell_comp42.test); the sizing loop compares
# full-adder topologies and does not search it (its adders are mirror28's, which the loop sizes);
# the library cell comp42_x1 takes mirror28_x1's vector (flow/drives.tcl).
set role composite
