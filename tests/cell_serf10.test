# cell_serf10.test -- the serf10 slice end to end from source (see cell_mirror28.test for the
# common checks). A pass-transistor cell: it loses a threshold on some rows at 1.2 V, so it
# must come out REJECTED on swing, with its failing rows, and stay in the report.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [mezadd::cell::check serf10]
common_checks $res 10
foreach kind {pex rc} {
    foreach corner {tt ss} {
        test serf10-rejected-$kind-$corner "extracted ($kind) at $corner: REJECTED on swing with its weak rows listed" {
            set r [dict get $res sim $kind $corner]
            lassign [dict get $r swing_verdict] v sw rows
            list $v [expr {$sw < [dict get $r swing_min]}] [expr {[llength $rows] > 0}]
        } {REJECTED 1 1}
    }
}
test serf10-report {the report keeps the cell, marks REJECTED and lists the weak rows} {
    set p [mezadd::report::write $res "" [mezadd::path build serf10 report.md]]
    set f [open $p]; set text [read $f]; close $f
    list [regexp {\*\*REJECTED\*\* \(extracted C, tt\): swing} $text] [regexp {weak rows \(A B CIN} $text]          [regexp {area \| [0-9.]+ um\^2} $text]
} {1 1 1}
cleanupTests
