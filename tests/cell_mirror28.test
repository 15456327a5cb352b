# cell_mirror28.test -- the 28T mirror slice end to end from source: both DRCs, both LVS tools,
# an abutment array, simulation after extraction at tt and ss, and planted faults that
# each check must catch. Slow (about a minute): it rebuilds everything under build/.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [mezadd::cell::check mirror28]
proc r {args} { dict get $::res {*}$args }
common_checks $res 28

foreach kind {pex rc} {
    foreach c {tt ss} {
        test cell-sim-$kind-$c "extracted ($kind) netlist at $c: all eight rows right, full swing" {
            list [r sim $kind $c rows_ok] [expr {[r sim $kind $c swing] >= 0.9}]
        } {1 1}
    }
}
# Stated bound: extraction adds wiring and junction capacitance, so the extracted
# cell is slower than its schematic, but by less than 60 % (same run, same bench).
foreach c {tt ss} {
    test cell-delay-$c "extracted delay at $c is 1.0x to 1.6x the schematic's" {
        set a [r sim pex $c d_worst_ps]; set b [r sim pre $c d_worst_ps]
        expr {$a > $b && $a < 1.6 * $b}
    } 1
}
test cell-corner {slow corner is slower than typical and draws less power} {
    list [expr {[r sim pex ss d_worst_ps] > [r sim pex tt d_worst_ps]}] \
         [expr {[r sim pex ss p_avg_uW] < [r sim pex tt p_avg_uW]}]
} {1 1}
test cell-pdp {PDP is power x worst delay} {
    set t [r sim pex tt]
    expr {abs([dict get $t pdp_fJ] - [dict get $t p_avg_uW] * [dict get $t d_worst_ps] / 1000.0) < 0.01}
} 1
test cell-report {the report states area, verdicts and both corners} {
    set p [mezadd::report::write $res "" [mezadd::path build mirror28 report.md]]
    set f [open $p]; set text [read $f]; close $f
    list [regexp {area \| [0-9.]+ um\^2} $text] [regexp {DRC pass, LVS pass} $text] \
         [regexp {extracted C \| tt} $text] [regexp {extracted C \| ss} $text]
} {1 1 1 1}

# the 4-bit stack after extraction (hierarchical, coupling C): 0111+0001 and 1111+0001
set sdir [file dirname [dict get $st gds]]
set spex [mezadd::magic::extract_gds [dict get $st gds] mirror28_stack4 [file join $sdir pex] pex]
foreach c {tt ss} {
    set rp($c) [mezadd::stack::ripple $spex mirror28_stack4 $c]
    test stack-ripple-$c "4-bit stack at $c: all four vectors right, ripple delays in a physical range" {
        set r $rp($c)
        list [dict get $r ok] [expr {[dict get $r d_smsb_ps] > 100 && [dict get $r d_smsb_ps] < 3000}] \
             [expr {[dict get $r d_cout_ps] > 100 && [dict get $r d_cout_ps] < 3000}]
    } {1 1 1}
}
test stack-ripple-corner {the ripple is slower at ss than at tt (same run)} {
    expr {[dict get $rp(ss) d_cout_ps] > [dict get $rp(tt) d_cout_ps]}
} 1
# planted fault: a stack of even slices only (every other bit flipped without the odd
# variant's swapped carry halves): COUT meets COUT, the carry chain is cut. The test writes a
# copy of the even GDS under the odd variant's name (tests/faults/faults.tcl) and stacks it.
set bst [mezadd::stack::check $res 4 [mezadd::faults::even_as_odd $res] mirror28_stack4_bad]
set bpex [mezadd::magic::extract_gds [dict get $bst gds] mirror28_stack4_bad [file join $sdir badpex] pex]
test fault-stack-lvs {the same bad stack fails both LVS tools against the 4-bit netlist} {
    list [dict get $bst netgen] [dict get $bst klayout_lvs]
} {0 0}
test fault-stack-variants {a stack without the odd variant gets wrong sums: the ripple check fails} {
    dict get [mezadd::stack::ripple $bpex mirror28_stack4_bad tt] ok
} 0

# planted faults
set sp [mezadd::faults::spacing_cut $res]
test fault-spacing {a Metal1 box M1.b/2 from the rail: run_drc.py flags M1.b, Magic flags it too} {
    list [expr {[dict get $sp klayout_rules M1.b] > 0}] [expr {[dict get $sp magic] > 0}]
} {1 1}
set cc [mezadd::faults::contact_cut $res]
test fault-contact {the only contact of the cob P diffusion removed: both LVS tools fail} {
    list [dict get $cc netgen] [dict get $cc klayout]
} {0 0}

# fingers: output inverters of 1.2 / 2.4 um (three fingers in each row, their net's contacts
# joined by Metal2 jumpers): both DRCs and both LVS tools, both variants
set fvec {0.42 0.83 0.42 0.83 1.2 2.4 1.2 2.4}
set fres [mezadd::cell::check mirror28 $fvec {drc lvs}]
test fingers-clean "mirror28 {$fvec} (3-finger output inverters): both DRCs zero, both LVS match, even and odd" {
    set out {}
    foreach v {even odd} {
        lappend out [dict get $fres $v magic_drc] [dict get $fres $v klayout_drc] \
            [dict get $fres $v netgen] [dict get $fres $v klayout_lvs]
    }
    list $out [expr {[dict get $fres sites] > [dict get $res sites]}]
} {{0 0 1 1 0 0 1 1} 1}
# planted fault: the fingers' jumpers left out: COUT and SUM each split in two, LVS fails
rename mezadd::layout::FingerJumpers FingerJumpers_real
proc mezadd::layout::FingerJumpers {} { return {} }
set nres [mezadd::cell::check mirror28 $fvec {lvs}]
rename mezadd::layout::FingerJumpers {}
rename FingerJumpers_real mezadd::layout::FingerJumpers
test fault-fingers {fingers without their jumpers: both LVS tools fail} {
    list [dict get $nres even netgen] [dict get $nres even klayout_lvs]
} {0 0}

# the carry mirror in two fingers (folded, place.tcl): both DRCs, both LVS tools, both variants,
# and after extraction a faster carry than the one-finger default at the same other sizes
set cvec {0.84 1.70 0.42 0.84 0.42 0.84 0.42 0.84}
set cres [mezadd::cell::check mirror28 $cvec {drc lvs sim}]
test fold-clean "mirror28 {$cvec} (carry mirror folded): both DRCs zero, both LVS match, even and odd" {
    set out {}
    foreach v {even odd} {
        lappend out [dict get $cres $v magic_drc] [dict get $cres $v klayout_drc] \
            [dict get $cres $v netgen] [dict get $cres $v klayout_lvs]
    }
    set out
} {0 0 1 1 0 0 1 1}
# stated bound: twice the carry mirror's width takes at least 5 % off CIN->COUT after extraction
foreach c {tt ss} {
    test fold-faster-$c "folded carry: CIN->COUT at $c < 0.95 x the default's, all rows right (extracted, same bench)" {
        set a [dict get $cres sim pex $c d_cout_ps]; set b [r sim pex $c d_cout_ps]
        list [dict get $cres sim pex $c rows_ok] [expr {$a < 0.95 * $b}]
    } {1 1}
}
# planted fault: the fold's x2/y2 copies left apart (their Metal3 joins removed): two series
# stacks with distinct inner nodes are not the schematic's m = 2 devices, both LVS tools fail
rename mezadd::layout::read_place read_place_real
proc mezadd::layout::read_place {args} {
    set p [read_place_real {*}$args]
    dict set p routes [lsearch -all -inline -not -regexp [dict get $p routes] {^m3 [xy]2 }]
    return $p
}
set jres [mezadd::cell::check mirror28 $cvec {lvs}]
rename mezadd::layout::read_place {}
rename read_place_real mezadd::layout::read_place
test fault-fold {the fold's inner nodes left unjoined: both LVS tools fail} {
    list [dict get $jres even netgen] [dict get $jres even klayout_lvs]
} {0 0}

cleanupTests
