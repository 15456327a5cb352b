# minmax.test -- least, median and greatest values reported by this change, on small unequal
# inputs in both orders: the block report's load spread (block/report.tcl spread) and the
# target list's nearest candidate of a drive with no winner (flow/targets.tcl Nearest).
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block flow.tcl]
source [file join $root block report.tcl]
source [file join $root flow targets.tcl]

test minmax-spread {load spread: least / median / greatest (n), the same in both orders; an even count's median is the mean of the middle two} {
    list [mezadd::block::spread {12.1 2.0 21.5}] [mezadd::block::spread {21.5 2.0 12.1}] \
         [mezadd::block::spread {4 1 3 2}] [mezadd::block::spread {}]
} {{2.0 / 12.1 / 21.5 (3)} {2.0 / 12.1 / 21.5 (3)} {1.0 / 2.5 / 4.0 (4)} -}

proc prow {v ratio status} { dict create vector $v bound_ratio $ratio status $status }
test minmax-nearest {a drive's nearest candidate: the least bound ratio among the clean rows, in both orders; a failing row never counts} {
    set a [prow a 1.20 ok]; set b [prow b 1.05 screened]; set c [prow c 0.50 DRC]; set d [prow d 1.10 ok]
    list [dict get [mezadd::targets::Nearest [list $a $b $c $d]] vector] \
         [dict get [mezadd::targets::Nearest [list $d $c $b $a]] vector] \
         [mezadd::targets::Nearest [list $c]]
} {b b {}}
cleanupTests
