# corners.test -- one library cell (mirror28_x1) at every process corner of the kit, at each
# corner's own supply and temperature, from source (flow/corners.tcl, as `make corners` runs it):
# all rows right with full swing, ff faster than tt faster than ss, sf and fs between ff and ss;
# and those five rows equal to the committed reports/corners.md (measured numbers within 0.5 %),
# so the report's table is what the sources give.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow corners.tcl]
source [file join $root tests figures.tcl]

set cell [lsearch -inline -index 0 [mezadd::views::cells] mirror28_x1]
lassign $cell name topo vec
set rows {}
foreach c $mezadd::corners::corners {
    set v [dict get $mezadd::bench::corners $c vdd]
    lappend rows {*}[mezadd::corners::measure $name $topo $vec [list $c] [list $v]]
}
set d [dict create]
foreach r $rows { lassign $r c v res; dict set d $c $res }
foreach c $mezadd::corners::corners {
    test corners-$c "$name at $c (own supply and temperature): all rows right, swing >= 0.9" {
        list [dict get $d $c rows_ok] [expr {[dict get $d $c swing] >= 0.9}]
    } {1 1}
}
test corners-order {worst delay: ff < tt < ss, and sf, fs within [ff, ss]} {
    set w [dict map {c r} $d {dict get $r d_worst_ps}]
    list [expr {[dict get $w ff] < [dict get $w tt] && [dict get $w tt] < [dict get $w ss]}] \
        [expr {[dict get $w sf] > [dict get $w ff] && [dict get $w sf] < [dict get $w ss]}] \
        [expr {[dict get $w fs] > [dict get $w ff] && [dict get $w fs] < [dict get $w ss]}]
} {1 1 1}
# the committed report's rows of this cell at the corners' own supplies
proc committed {name} {
    set f [open [file join $::root reports corners.md]]; set t [read $f]; close $f
    set in 0; set out {}
    foreach l [split $t \n] {
        if {[string match "## *" $l]} { set in [expr {$l eq "## $name"}]; continue }
        if {$in && [string match "*(own)*" $l]} { lappend out $l }
    }
    return $out
}
test corners-report-planted {planted: a committed row with its worst delay 1 % off is not the same} {
    set c [table_rows [join [committed $name] \n]]
    set a $c; lset a 0 5 [format %.1f [expr {[lindex $c 0 5] * 1.01}]]
    expr {[same_figures $a $c] ne ""}
} 1
test corners-report "the five own-supply rows of $name equal those of the committed reports/corners.md (measured numbers within 0.5 %)" {
    set mine [lmap l [mezadd::corners::Table $rows] {expr {[string match "*(own)*" $l] ? $l : [continue]}}]
    list [llength $mine] [same_figures [table_rows [join $mine \n]] [table_rows [join [committed $name] \n]]]
} {5 {}}

cleanupTests
