# cells.tcl -- the library: which slices get views (LEF, Liberty, Verilog, datasheet).
#
# Written by flow/drives.tcl (make drives) from the sizing loop's winners; do not edit. Each
# drive xN of a topology is the least-area slice that meets the loop's bound (1.10 x the
# static reference's ss delay at the bench's 10 fF) at N x 10 fF: reports/sweep_xN.md.
# Each cell is built in both carry variants (<name>_even, <name>_odd).
# serf10 and gdi10 have no winner (REJECTED on swing at every size) and get no views.
# A composite cell takes the vector of its adder's winner at the same drive: comp42_x1 <- mirror28_x1.
# mirror28_x4: no candidate within the bound at its load (reports/pareto_mirror28_x4.csv): no cell
# domino27_x2: no candidate within the bound at its load (reports/pareto_domino27_x2.csv): no cell
set cells {
    mirror28_x1   mirror28  {0.42 0.84 0.42 0.84 0.21 0.42 0.42 0.60}
    mirror28_x2   mirror28  {0.42 0.84 0.42 0.84 0.21 0.42 0.84 1.70}
    domino27_x1   domino27  {0.42 0.42 0.30 0.15 0.83 0.30 0.83 0.36 0.84}
    comp42_x1     comp42    {0.42 0.84 0.42 0.84 0.21 0.42 0.42 0.60}
}
