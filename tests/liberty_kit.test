# liberty_kit.test -- the characterizer proves itself on the kit: flow/liberty.tcl re-characterizes
# sg13g2_inv_1 and sg13g2_xor2_1 from the kit's own (pre-layout) netlists and compares every
# table entry with the kit's Liberty of the same corner.
#
# Tolerance, fixed before the first run and never widened: every delay and transition entry
# within 0.80-1.20 of the kit's, and each table's mean ratio within 0.90-1.10. (The kit's tables
# were characterized from extracted netlists with another tool's input waveform; ours are
# pre-layout here, so they may differ a little, not by more.)
# A planted fault proves the comparison bites: the kit's xor2_1 read against inv_1's tables fails.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow liberty.tcl]

set kn [mezadd::kit_path libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set specs [dict create \
    sg13g2_inv_1  [dict create name sg13g2_inv_1  netlist $kn subckt sg13g2_inv_1  inputs {A}   outputs {{Y {!$A} {!A}}} area 5.4432] \
    sg13g2_xor2_1 [dict create name sg13g2_xor2_1 netlist $kn subckt sg13g2_xor2_1 inputs {A B} outputs {{X {$A ^ $B} {(A^B)}}} area 12.7008]]

# Ratios ours/kit of every entry of every delay/transition table: list of {table min max mean}.
#   libcell  the kit cell whose tables are read (= the characterized one, unless damaged)
proc compare {data corner libcell} {
    set out {}
    set kl [mezadd::liberty::kit_lib $corner]
    foreach a [dict get $data arcs] {
        dict for {pin tabs} [dict get $a tables] {
            foreach key {cell_rise cell_fall rise_transition fall_transition} {
                set kt [mezadd::liberty::read_table $kl $libcell $pin [dict get $a input] [dict get $a when] $key]
                if {$kt eq ""} { lappend out [list "$pin [dict get $a input] [dict get $a when] $key" missing]; continue }
                set rs {}
                dict for {pt v} [dict get $tabs $key] {
                    lassign $pt i j
                    lappend rs [expr {$v / [lindex $kt 2 $i $j]}]
                }
                lappend out [list "$pin [dict get $a input] [dict get $a when] $key" \
                    [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs] [expr {[tcl::mathop::+ {*}$rs] / [llength $rs]}]]
            }
        }
    }
    return $out
}

# Tables outside the tolerance (or missing).
proc outside {cmp} {
    set bad {}
    foreach c $cmp {
        if {[llength $c] != 4} { lappend bad $c; continue }
        lassign $c what lo hi mean
        if {$lo < 0.80 || $hi > 1.20 || $mean < 0.90 || $mean > 1.10} {
            lappend bad [format "%s: min %.3f max %.3f mean %.3f" $what $lo $hi $mean]
        }
    }
    return $bad
}

set results [dict create]
foreach corner {typ slow} {
    foreach cell {sg13g2_inv_1 sg13g2_xor2_1} {
        set d [mezadd::liberty::characterize [dict get $specs $cell] $corner]
        dict set results $corner $cell $d
        set cmp [compare $d $corner $cell]
        foreach c $cmp { puts [format "  %-5s %-14s %s" $corner $cell $c] }
        test liberty-kit-$corner-$cell "$cell at $corner: every delay/transition entry within 0.80-1.20 of the kit's Liberty, table means within 0.90-1.10" {
            outside $cmp
        } {}
    }
    test liberty-kit-$corner-count "$corner: inv_1 has 1 arc (negative unate), xor2_1 has 4 (A and B, each when the other is 0 or 1)" {
        list [llength [dict get $results $corner sg13g2_inv_1 arcs]] [dict get [lindex [dict get $results $corner sg13g2_inv_1 arcs] 0] toggles] \
             [lmap a [dict get $results $corner sg13g2_xor2_1 arcs] {list [dict get $a input] [dict get $a when] [dict get $a toggles]}]
    } {1 {Y negative_unate} {{A !B {X positive_unate}} {A B {X negative_unate}} {B !A {X positive_unate}} {B A {X negative_unate}}}}
}

test liberty-kit-caps "input capacitances within 0.80-1.20 of the kit's (typ)" {
    set bad {}
    set f [open [mezadd::liberty::kit_lib typ]]; set txt [read $f]; close $f
    foreach cell {sg13g2_inv_1 sg13g2_xor2_1} {
        set cs [string first "cell ($cell)" $txt]
        dict for {pin c} [dict get $results typ $cell caps] {
            set ps [string first "pin ($pin)" $txt $cs]
            regexp -start $ps {capacitance : ([0-9.e-]+);} $txt -> kc
            set ours [expr {([dict get $c rise] + [dict get $c fall]) / 2}]
            if {$ours / $kc < 0.8 || $ours / $kc > 1.2} { lappend bad "$cell $pin ours $ours kit $kc" }
        }
    }
    set bad
} {}

test liberty-kit-fault "planted fault: xor2_1's tables checked against inv_1's Liberty are caught" {
    set d [dict get $results typ sg13g2_xor2_1]
    # read inv_1 (pin Y, related A, no when) where xor2_1 (pin X) is expected
    set cmp {}
    set kl [mezadd::liberty::kit_lib typ]
    foreach a [lrange [dict get $d arcs] 0 0] {
        foreach key {cell_rise cell_fall rise_transition fall_transition} {
            set kt [mezadd::liberty::read_table $kl sg13g2_inv_1 Y A "" $key]
            set rs {}
            dict for {pt v} [dict get $a tables X $key] { lassign $pt i j; lappend rs [expr {$v / [lindex $kt 2 $i $j]}] }
            lappend cmp [list $key [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs] [expr {[tcl::mathop::+ {*}$rs] / [llength $rs]}]]
        }
    }
    expr {[llength [outside $cmp]] > 0}
} 1
cleanupTests
