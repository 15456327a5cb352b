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
test domino-clk {CLK is a Metal3 pin across the slice on the template's clock track} {
    set p [lsearch -inline -index 0 [dict get $res layout even pins] CLK]
    lassign $p - - layer x0 y0 x1 y1
    list $layer [expr {$x0 == 0 && abs($x1 - [dict get $res width]) < 1e-6}] \
        [expr {abs(($y0 + $y1) / 2 - [mezadd::template::y clk]) < 1e-6}]
} {metal3 1 1}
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
