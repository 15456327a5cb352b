# stack_inv.test -- the inverting carry chain from source: its two bits, mirror26 (even bits:
# carry out inverted, COUT_N, no COUT inverter) and mirror32 (odd bits: A, B and the carry in
# inverted, COUT straight from the carry mirror), each clean in both DRCs and both LVS tools in
# both carry variants; the 8-bit stack (mirror26, mirror32, ... ; one GDS) clean in both DRCs,
# matching in both LVS tools a netlist made from the two xschem netlists, extracted with
# coupling C and adding right at tt and ss when the carry ripples through all eight bits.
# Planted: a chain of mirror26 alone (every bit's inverted carry taken as true) gets wrong sums.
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

set top mirrorinv_stack8
set st [mezadd::stack::check $p 8 odd $q $top]
test stackinv-8 "8-bit inverting stack: both DRCs zero, both LVS tools match (4 x 26 + 4 x 32 devices)" {
    list [dict get $st klayout_drc] [dict get $st magic_drc] [dict get $st netgen] [dict get $st klayout_lvs] [dict get $st devices]
} {0 0 1 1 {232 232}}
set pex [mezadd::magic::extract_gds [dict get $st gds] $top [file join [file dirname [dict get $st gds]] pex_$top] pex]
foreach c {tt ss} {
    set rp($c) [mezadd::stack::ripple $pex $top $c]
    test stackinv-ripple-$c "8-bit inverting stack at $c: 01111111+00000001 and 11111111+00000001 right, the carry through all eight bits in a physical range" {
        list [dict get $rp($c) ok] [dict get $rp($c) bits] [expr {[dict get $rp($c) d_cout_ps] > 200 && [dict get $rp($c) d_cout_ps] < 6000}]
    } {1 8 1}
}
test stackinv-corner {the ripple is slower at ss than at tt} {
    expr {[dict get $rp(ss) d_cout_ps] > [dict get $rp(tt) d_cout_ps]}
} 1

# the 16-bit stack too: the chain's per-bit carry at tt, (COUT of 16 bits - of 8 bits) / 8, is
# the figure reports/stacks.md gives (target stack8_inv), to its last digit
set st16 [mezadd::stack::check $p 16 odd $q mirrorinv_stack16]
set pex16 [mezadd::magic::extract_gds [dict get $st16 gds] mirrorinv_stack16 [file join [file dirname [dict get $st16 gds]] pex16] pex]
set rp16 [mezadd::stack::ripple $pex16 mirrorinv_stack16 tt]
set perbit [format %.1f [expr {([dict get $rp16 d_cout_ps] - [dict get $rp(tt) d_cout_ps]) / 8.0}]]
proc reported {} {
    set f [open [file join $::root reports stacks.md]]; set t [read $f]; close $f
    foreach l [split $t \n] {
        set c [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[lindex $c 0] eq "mirrorinv" && [lindex $c 1] eq "16"} { return [lindex $c 8] }
    }
    return ""
}
test stackinv-16 "16-bit inverting stack: both DRCs zero, both LVS tools match, right at tt; per-bit carry as reported" {
    list [dict get $st16 klayout_drc] [dict get $st16 magic_drc] [dict get $st16 netgen] [dict get $st16 klayout_lvs] \
        [dict get $rp16 ok] [expr {abs($perbit - [reported]) <= 0.1}]
} {0 0 1 1 1 1}

# planted: every bit a mirror26 (its COUT_N taken as the next bit's true CIN): the stack is
# clean and matches its own (wrong) netlist, but its sums are wrong when the carry ripples
set bad [mezadd::stack::check $p 8 odd $p mirror26_stack8_bad]
set bpex [mezadd::magic::extract_gds [dict get $bad gds] mirror26_stack8_bad [file join [file dirname [dict get $bad gds]] pex_bad] pex]
test stackinv-planted {planted: a chain of mirror26 alone is laid out and matched, but adds wrong at tt} {
    list [dict get $bad netgen] [dict get $bad klayout_lvs] [dict get [mezadd::stack::ripple $bpex mirror26_stack8_bad tt] ok]
} {1 1 0}

cleanupTests
