# stacks.test -- the ripple stacks from source (flow/stacks.tcl, as `make stacks` runs them): the
# 4-, 8- and 16-bit stacks of every library cell and of the inverting carry chain, each one GDS,
# both DRCs, both LVS tools, extracted with coupling C, the full ripple at tt and ss. The report
# they give must equal the committed reports/stacks.md (verdicts exactly, measured numbers within
# 0.5 %: so every figure there, the per-bit carry of target stack8_inv among them, is what the
# sources give), and each row's
# verdicts are read here too: every static stack clean and right, the domino's stacks clean but
# wrong where the carry ripples (its known limit, reported with the failing vectors).
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow stacks.tcl]
source [file join $root tests figures.tcl]
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

set committed [slurp [file join $root reports stacks.md]]
set results [mezadd::stacks::all]
set p [mezadd::stacks::report $results [file join [mezadd::path build] stacks.md]]

test stacks-report {the stacks' report from source equals the committed reports/stacks.md (measured numbers within 0.5 %, verdicts exact)} {
    list [llength [table_rows $committed]] [same_figures [table_rows [slurp $p]] [table_rows $committed]]
} [list [expr {([llength [mezadd::views::adders]] + 1) * [llength $mezadd::stacks::bits]}] {}]
test stacks-report-planted {planted: the committed table with one COUT delay 1 % off, or one verdict changed, is not the same} {
    set r [table_rows $committed]
    set a $r; lset a 0 6 [format %.1f [expr {[lindex $r 0 6] * 1.01}]]
    set b $r; lset b 0 4 WRONG
    list [expr {[same_figures $a $r] ne ""}] [expr {[same_figures $b $r] ne ""}]
} {1 1}
dict for {name r} $results {
    foreach n $mezadd::stacks::bits {
        set s [dict get $r $n]
        set clocked [dict get $s tt clocked]
        test stacks-$name-$n "$name $n-bit stack: both DRCs zero, both LVS tools match with equal device counts[expr {$clocked ? {; clocked: wrong where the carry ripples} : {; right at tt and ss}}]" {
            lassign [dict get $s devices] dl ds
            list [dict get $s klayout_drc] [dict get $s magic_drc] [dict get $s netgen] [dict get $s klayout_lvs] \
                [expr {$dl == $ds && $ds > 0}] [dict get $s tt ok] [dict get $s ss ok] [dict get $s tt bits]
        } [list 0 0 1 1 1 [expr {!$clocked}] [expr {!$clocked}] $n]
    }
}
test stacks-inverting-faster {the inverting chain's carry costs less a bit than every library mirror28's} {
    set pb [dict create]
    foreach line [split [slurp $p] \n] {
        set c [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        if {[lindex $c 1] eq "16" && [string is double -strict [lindex $c 8]]} { dict set pb [lindex $c 0] [lindex $c 8] }
    }
    set inv [dict get $pb mirrorinv]
    list [llength [dict keys $pb mirror28_*]] [expr {[llength [lmap {k v} $pb {expr {[string match mirror28_* $k] && $v <= $inv ? 1 : [continue]}}]] == 0}]
} [list [llength [lmap c [mezadd::views::cells] {expr {[lindex $c 1] eq "mirror28" ? $c : [continue]}}]] 1]

cleanupTests
