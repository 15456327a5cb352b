# cells.tcl -- the library: which slices get views (LEF, Liberty, Verilog, datasheet).
#
# One line per library cell: name, topology, size vector. Each cell is built in both
# carry variants (<name>_even, <name>_odd). The sizing loop's winners (reports/sweep.md),
# and the static mirror adder at two drive strengths: x1 halves the output inverters of x2.
# domino27_x1 is the domino at its default vector, the loop's fastest passing domino: since
# its carry track moved right of the columns (template v2) its ss delay (581 ps) is beyond
# the loop's 1.10 x bound (556 ps), so reports/sweep.md names no domino winner.
# serf10 and gdi10 have no winner (REJECTED on swing at every size) and get no views.
set cells {
    mirror28_x1  mirror28  {0.42 0.83 0.42 0.83 0.21 0.42 0.21 0.42}
    mirror28_x2  mirror28  {0.42 0.83 0.42 0.83 0.42 0.83 0.42 0.83}
    domino27_x1  domino27  {0.42 0.42 0.30 0.15 0.15 0.30 0.42 0.42 0.84}
}
