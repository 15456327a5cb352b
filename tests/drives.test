# drives.test -- lib/cells.tcl names the loop's winners, never a typed vector: it equals the text
# flow/drives.tcl writes from the committed Pareto tables of `make drives` (pareto_<t>_xN.csv).
# Planted: a table whose winner flag moved to another row changes the text; a table with no
# winner drops its cell (a comment names the table); a larger drive whose winner has an output
# stage narrower than the smaller drive's is an error naming both; no table is an error naming
# the file.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root flow drives.tcl]
source [file join $root flow env.tcl]
set tmp [mezadd::build_dir drives_test]

proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc spit {p t} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $t; close $f }
# a copy of reports/ under DIR with CSV's winner flag moved to its first other ok row
proc moved {dir csv} {
    file delete -force $dir; file mkdir $dir
    file copy [file join $::root reports] $dir
    set p [file join $dir reports $csv]
    set lines [split [string trim [slurp $p]] \n]
    set iw [lsearch -exact [split [lindex $lines 0] ,] winner]
    set out [list [lindex $lines 0]]; set given 0
    foreach l [lrange $lines 1 end] {
        set c [split $l ,]
        if {[lindex $c $iw] eq "1"} { lset c $iw 0 } elseif {!$given && [lindex $c 8] eq "ok"} { lset c $iw 1; set given 1 }
        lappend out [join $c ,]
    }
    spit $p [join $out \n]\n
    return $dir
}

test drives-current {lib/cells.tcl equals the text written from the committed Pareto tables of make drives} {
    expr {[mezadd::drives::text $root] eq [slurp [file join $root lib cells.tcl]]}
} 1
test drives-all {every drive of every topology has a line: a cell, or a comment saying it has no winner} {
    set t [mezadd::drives::text $root]
    lmap c {mirror28_x1 mirror28_x2 mirror28_x4 domino27_x1 domino27_x2 comp42_x1 comp42_x2} {
        expr {[regexp -line "^    $c " $t] || [regexp -line "^# $c: no candidate within the bound" $t]}
    }
} {1 1 1 1 1 1 1}
test drives-planted-winner {planted: the x2 table's winner flag on another row changes lib/cells.tcl} {
    set d [moved [file join $tmp moved] pareto_mirror28_x2.csv]
    expr {[mezadd::drives::text $d] ne [mezadd::drives::text $root]}
} 1
test drives-no-winner {planted: a table with no winner drops its cell, with a comment naming the table} {
    set d [file join $tmp nowin]
    file delete -force $d; file mkdir $d; file copy [file join $root reports] $d
    set p [file join $d reports pareto_mirror28_x1.csv]
    spit $p [regsub -all -line {,1,([^,]*)$} [slurp $p] {,0,\1}]
    set t [mezadd::drives::text $d]
    list [regexp -line {^    mirror28_x1 } $t] [regexp -line {^# mirror28_x1: no candidate .*pareto_mirror28_x1.csv} $t]
} {0 1}
# output stages: mirror28's wnco wpco wnso wpso (sizes.tcl outputs); x1 {.. 0.42 0.84 0.42 0.84}
set groups {wnc wpc wns wps wnco wpco wnso wpso}
set outs {wnco wpco wnso wpso}
set small {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}
test drives-weaker {an output stage narrower than the smaller drive's is named; equal or wider is not; a narrower mirror is no output stage} {
    list [mezadd::drives::weaker $groups $outs $small {0.42 0.84 0.42 0.84 0.30 0.84 0.84 1.70}] \
         [mezadd::drives::weaker $groups $outs $small {0.42 0.84 0.42 0.84 0.84 1.70 0.42 0.60}] \
         [mezadd::drives::weaker $groups $outs $small $small] \
         [mezadd::drives::weaker $groups $outs $small {0.15 0.26 0.42 0.84 0.42 0.84 0.42 0.84}] \
         [mezadd::drives::weaker $groups $outs {0.42 0.84 0.42 0.84 0.30 0.84 0.84 1.70} $small] \
         [mezadd::drives::weaker $groups $outs $small {0.42 0.84 0.42 0.84 0.419 0.84 0.42 0.84}]
} {{{wnco 0.30 < 0.42}} {{wpso 0.60 < 0.84}} {} {} {{wnso 0.42 < 0.84} {wpso 0.84 < 1.70}} {{wnco 0.419 < 0.42}}}
# a copy of reports/ whose x2 table names as its winner a vector with x1's COUT inverter halved
proc planted_weak {dir} {
    file delete -force $dir; file mkdir $dir; file copy [file join $::root reports] $dir
    set one [mezadd::drives::winner [file join $dir reports pareto_mirror28_x1.csv]]
    set weak [lreplace $one 4 5 [format %.2f [expr {[lindex $one 4] / 2}]] [format %.2f [expr {[lindex $one 5] / 2}]]]
    set p [file join $dir reports pareto_mirror28_x2.csv]
    set lines [split [string trim [slurp $p]] \n]
    set head [split [lindex $lines 0] ,]
    set iw [lsearch -exact $head winner]
    set row [lrepeat [llength $head] ""]
    lset row 0 $weak; lset row $iw 1
    set out [list [lindex $lines 0]]
    foreach l [lrange $lines 1 end] { set c [split $l ,]; lset c $iw 0; lappend out [join $c ,] }
    lappend out [join $row ,]
    spit $p [join $out \n]\n
    return $dir
}
test drives-weaker-planted {planted: x2's winner with half of x1's COUT inverter is refused, naming both drives and the groups} -body {
    mezadd::drives::text [planted_weak [file join $tmp weak]]
} -returnCodes error -match glob -result {*mirror28_x2 has an output stage narrower than mirror28_x1's (wnco * < *, wpco * < *)*}
test drives-no-table {a missing table is an error naming it} -body {
    mezadd::drives::winner [file join $tmp none pareto_mirror28_x9.csv]
} -returnCodes error -match glob -result {*no Pareto table*pareto_mirror28_x9.csv*}

cleanupTests
