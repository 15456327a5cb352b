# stack_inv.test -- the inverting carry chain's two bits from source: mirror26 (even bits: carry
# out inverted, COUT_N, no COUT inverter) and mirror32 (odd bits: A, B and the carry in inverted,
# COUT straight from the carry mirror), each clean in both DRCs and both LVS tools in both carry
# variants. Their 4-, 8- and 16-bit stacks are checked and simulated in tests/stacks.test.
# Planted: a chain of mirror26 alone (every bit's inverted carry taken as the next bit's true
# CIN) is laid out and matched, but its sums are wrong when the carry ripples.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow stack.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

set p [mezadd::cell::check mirror26 "" {drc lvs}]
set q [mezadd::cell::check mirror32 "" {drc lvs}]
foreach r [list $p $q] n {26 32} {
    set cell [dict get $r cell]
    foreach v {even odd} {
        test $cell-$v "$cell $v slice: both DRCs zero; netgen and KLayout match, $n devices" {
            list [dict get $r $v magic_drc] [dict get $r $v klayout_drc] [dict get $r $v netgen] \
                [dict get $r $v klayout_lvs] [lindex [dict get $r $v klayout_lvs_devices] 1]
        } [list 0 0 1 1 $n]
    }
}
test stackinv-sites {mirror32 is wider than mirror26 (its three extra inverters), both whole sites} {
    list [expr {[dict get $q sites] > [dict get $p sites]}] \
        [expr {abs([dict get $p width] - [dict get $p sites] * [mezadd::template::get site_w]) < 1e-6}]
} {1 1}

# planted: every bit a mirror26 (its COUT_N taken as the next bit's true CIN): the stack is
# clean and matches its own (wrong) netlist, but its sums are wrong when the carry ripples
set bad [mezadd::stack::check $p 8 $p mirror26_stack8_bad]
set bpex [mezadd::magic::extract_gds [dict get $bad gds] mirror26_stack8_bad [file join [file dirname [dict get $bad gds]] pex_bad] pex]
test stackinv-planted {planted: a chain of mirror26 alone is laid out and matched, but adds wrong at tt} {
    list [dict get $bad netgen] [dict get $bad klayout_lvs] [dict get [mezadd::stack::ripple $bpex mirror26_stack8_bad tt] ok]
} {1 1 0}

cleanupTests
