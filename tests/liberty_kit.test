# liberty_kit.test -- the characterizer proves itself on the kit (flow/libkit.tcl): flow/liberty.tcl
# re-characterizes sg13g2_inv_1 and sg13g2_xor2_1 from the kit's own (pre-layout) netlists at every
# Liberty corner of the library (typ, slow, fast) and compares every table entry with the kit's
# Liberty of the same corner.
#
# Tolerance, fixed before the first run and never widened (mezadd::libkit::tolerance): every delay
# and transition entry within 0.80-1.20 of the kit's, and each table's mean ratio within 0.90-1.10.
# typ and slow must hold it for both cells. At fast, inv_1 must; xor2_1's positive-unate output
# transitions do not at the largest input slew and the smallest load (up to 1.44 x): that figure is
# target liberty_kit_fast (reports/targets.md), and the comparison must equal the committed
# reports/liberty_kit.md (numbers within 0.5 %), so the report states what the sources give.
# A planted fault proves the comparison bites: the kit's xor2_1 read against inv_1's tables fails.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow libkit.tcl]
source [file join $root tests figures.tcl]

set results [mezadd::libkit::characterize]
dict for {corner cells} $results {
    dict for {cell d} $cells {
        set cmp [mezadd::libkit::compare $d $corner $cell]
        foreach c $cmp { puts [format "  %-5s %-14s %s" $corner $cell $c] }
        if {$corner ne "fast" || $cell eq "sg13g2_inv_1"} {
            test liberty-kit-$corner-$cell "$cell at $corner: every delay/transition entry within 0.80-1.20 of the kit's Liberty, table means within 0.90-1.10" {
                mezadd::libkit::outside $cmp
            } {}
        }
    }
    test liberty-kit-$corner-count "$corner: inv_1 has 1 arc (negative unate), xor2_1 has 4 (A and B, each when the other is 0 or 1)" {
        list [llength [dict get $results $corner sg13g2_inv_1 arcs]] [dict get [lindex [dict get $results $corner sg13g2_inv_1 arcs] 0] toggles] \
             [lmap a [dict get $results $corner sg13g2_xor2_1 arcs] {list [dict get $a input] [dict get $a when] [dict get $a toggles]}]
    } {1 {Y negative_unate} {{A !B {X positive_unate}} {A B {X negative_unate}} {B !A {X positive_unate}} {B A {X negative_unate}}}}
}

test liberty-kit-report "reports/liberty_kit.md (make liberty) equals the comparison from source: every table's row at every corner, numbers within 0.5 %" {
    set f [open [file join $root reports liberty_kit.md]]; set committed [read $f]; close $f
    set p [mezadd::libkit::report $results [file join [mezadd::build_dir liberty_kit] liberty_kit.md]]
    set f [open $p]; set fresh [read $f]; close $f
    same_figures [table_rows $fresh] [table_rows $committed]
} {}

test liberty-kit-report-fault "planted fault: a report with one ratio 1 % off is caught" {
    set rows [table_rows $committed]
    lset rows 0 4 [format %.3f [expr {[lindex $rows 0 4] * 1.01}]]
    expr {[same_figures [table_rows $fresh] $rows] ne ""}
} 1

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
    expr {[llength [mezadd::libkit::outside $cmp]] > 0}
} 1
cleanupTests
