# abut.test -- every library macro abuts anything a placer may put beside it (flow/abut.tcl,
# flow/abut.py): every macro (both carry variants) beside each of the kit's stdcell cells (the
# CORE macros of its LEF) on both sides, in R0 and MX rows, each unmirrored and mirrored; every
# ordered macro pair side by side; every macro over every macro at every site offset, both
# shared rails; kit cells above and below macros where the rows meet (sampled, counted in the
# report). The kit's run_drc.py (full set, no density) must count zero items in its lyrdb and
# the short check zero merges of Metal1 (off the rails), Via1, Metal2, Via2, Metal3 between
# two instances.
# Planted faults: a macro with its NWell bottom at 1.675 um fails NW.d/NW.b beside xor2_1,
# a21oi_1 and and2_1; an even macro with its carry stubs run to both edges shorts on Metal2
# when stacked (and the same rows without the fault do not).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow abut.tcl]

set mezadd::abut::images 0           ;# every class (make abut: every literal placement)
set dir [mezadd::build_dir abut]
set res [mezadd::abut::run $dir [file join $dir abut.md]]
set v [mezadd::abut::verdict $res]
puts [join [dict get $res lines] \n]

test abut-kit "the neighbours are the kit LEF's 84 CORE cells, row ends filled with its fill cells" {
    regexp {^kit cells 84 .* fill sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8,} [lindex [dict get $res lines] end]
} 1
test abut-cover "exhaustive sets complete: beside, pairs, stacked (every class: a placement or its MX/MY image)" {
    lmap k {beside pairs stacked} { lassign [dict get $res cover $k] n m cn cm; expr {$cn == $cm && $cm > 0} }
} {1 1 1}
test abut-drc "every part: zero run_drc.py items in the lyrdb" {
    set out {}
    dict for {top d} [dict get $res drc] { lappend out $top [dict get $d errors] [dict get $d by_rule] }
    set out
} {abut_0 0 {} abut_1 0 {}}
test abut-shorts "every part: no merged metal or via between two instances" {
    set out {}
    dict for {top s} [dict get $res shorts] { lappend out $top [dict get $s shorts] [lrange [dict get $s lines] 0 2] }
    set out
} {abut_0 0 {} abut_1 0 {}}
test abut-fault-nwell "planted fault: NWell bottom at 1.675 um fails NW.d or NW.b beside xor2_1, a21oi_1, and2_1" {
    set near {}
    dict for {rule cells} [dict get $res faults nwell near] {
        if {$rule in {NW.d NW.b}} { lappend near {*}$cells }
    }
    lmap k $mezadd::abut::fault_kits { expr {$k in $near} }
} {1 1 1}
test abut-fault-carry "planted fault: carry stubs run to the edges short on Metal2 when stacked; not without" {
    list [expr {[dict get $res faults carry fault] > 0}] [dict get $res faults carry control]
} {1 0}
cleanupTests
