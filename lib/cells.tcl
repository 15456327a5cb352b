# cells.tcl -- the library: which slices get views (LEF, Liberty, Verilog, datasheet).
#
# Written by flow/drives.tcl (make drives) from the sizing loop's winners; do not edit. Each
# drive xN of a topology is the least-area slice whose every judged delay (worst input-to-SUM
# and CIN-to-COUT; a compressor's each output) at N x 10 fF stays within the loop's bound
# (1.10 x the reference's same delay at ss, at 10 fF): reports/sweep_xN.md. No drive has an
# output stage narrower than the next smaller drive's.
# Each cell is built in both carry variants (<name>_even, <name>_odd).
# serf10 and gdi10 have no winner (REJECTED on swing at every size) and get no views.
# mirror28_x4: no candidate within the bound at its load (reports/pareto_mirror28_x4.csv): no cell
# domino27_x1: no candidate within the bound at its load (reports/pareto_domino27_x1.csv): no cell
# domino27_x2: no candidate within the bound at its load (reports/pareto_domino27_x2.csv): no cell
# comp42_x2: no candidate within the bound at its load (reports/pareto_comp42_x2.csv): no cell
set cells {
    mirror28_x1   mirror28  {0.42 0.84 0.42 0.84 0.30 0.60 0.42 0.60}
    mirror28_x2   mirror28  {0.84 1.70 0.42 0.84 0.84 1.70 0.84 1.70}
    comp42_x1     comp42    {0.42 0.84 0.42 0.84 0.30 0.60 0.42 0.84}
}
