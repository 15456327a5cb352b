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
# The 4-bit stack after extraction: the threshold loss of each pass stage compounds along the
# carry chain, so the stack adds wrongly where a carry ripples - the same verdict as the single
# slice's swing REJECTION, shown at block level (reported, not hidden).
set sdir [file dirname [dict get $st gds]]
set spex [mezadd::magic::extract_gds [dict get $st gds] serf10_stack4 [file join $sdir pex] pex]
set rp [mezadd::stack::ripple $spex serf10_stack4 tt]
puts "    serf10 4-bit stack ripple at tt: $rp"
test stack-ripple-tt "4-bit serf10 stack at tt: wrong outputs where the carry ripples (0111+0001, 1111+0001)" {
    set f [dict get $rp failing]
    list [dict get $rp ok] [expr {[llength [lsearch -all -regexp $f {^v[13] }]] > 0}]
} {0 1}
cleanupTests
