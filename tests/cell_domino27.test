# cell_domino27.test -- the 27T domino slice end to end from source (see cell_mirror28.test
# for the common checks), both clock phases after extraction, and its planted faults:
# the K node of the XNOR cut, and the precharge PMOS's drain contact removed.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [mezadd::cell::check domino27]
common_checks $res 27
foreach kind {pex rc} {
    foreach c {tt ss} {
        test domino-phases-$kind-$c "extracted ($kind) at $c: outputs 0 in precharge, right after evaluate, full swing" {
            set r [dict get $res sim $kind $c]
            list [dict get $r precharge_ok] [dict get $r eval_ok] [lindex [dict get $r swing_verdict] 0]
        } {1 1 ok}
    }
}
test domino-clk {CLK is a Metal3 pin across the slice on the template's clock track, half a Metal3 space short of each edge} {
    set p [lsearch -inline -index 0 [dict get $res layout even pins] CLK]
    lassign $p - - layer x0 y0 x1 y1
    set e [expr {[mezadd::rule::get M2.b] / 2.0}]
    list $layer [expr {abs($x0 - $e) < 1e-6 && abs($x1 - ([dict get $res width] - $e)) < 1e-6}] \
        [expr {abs(($y0 + $y1) / 2 - [mezadd::template::y clk]) < 1e-6}]
} {metal3 1 1}
# The 4-bit domino stack after extraction, clocked: the carry ripples during evaluation. A carry
# that rises while bit i evaluates flips its K = XNOR(B, CIN) node, but SUM's dynamic node
# has already discharged on the early K: the rippled sums come out wrong. The stack is right
# on the vectors with no ripple (0111+0000, 1111+0000) and wrong on the rippling ones - a
# limit of this domino slice (it needs its CIN settled before CLK rises), reported as found.
set sdir [file dirname [dict get $st gds]]
set spex [mezadd::magic::extract_gds [dict get $st gds] domino27_stack4 [file join $sdir pex] pex]
foreach c {tt ss} {
    set rp($c) [mezadd::stack::ripple $spex domino27_stack4 $c]
    puts "    domino27 4-bit stack ripple at $c: $rp($c)"
    test stack-ripple-$c "4-bit domino stack at $c: right without ripple and in precharge; wrong sums where the carry ripples in evaluate" {
        set f [dict get $rp($c) failing]
        list [dict get $rp($c) clocked] [expr {[llength $f] > 0}] \
             [llength [lsearch -all -regexp $f {^v[02] }]] [llength [lsearch -all $f *precharge*]] \
             [expr {[llength [lsearch -all -regexp $f {^v[13] S[123]$}]] > 0}]
    } {1 1 0 0 1}
}

# planted faults, each on a copy of the even slice's GDS
set k [mezadd::faults::via_cut $res [dict get $res layout even xref r9] [mezadd::template::y t4] k_cut]
test fault-k-cut {the Via1 joining the XNOR's K node to the K gate track removed: both LVS tools fail} {
    list [dict get $k netgen] [dict get $k klayout]
} {0 0}
set d [mezadd::faults::contact_cut $res pr2 p]
test fault-precharge-drain {the drain contact of the precharge PMOS MP5 (node xc) removed: both LVS tools fail} {
    list [dict get $d netgen] [dict get $d klayout]
} {0 0}
cleanupTests
