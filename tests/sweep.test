# sweep.test -- the sizing loop: its choice rule and Pareto front on stated rows, bad input
# refused by name, a broken candidate recorded while the others are kept, and two runs from
# the same start picking the same winner.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow sweep.tcl]

proc row {k status area dss ett} {
    list $k [dict create status $status reason "" area $area sites 0 d_ss $dss d_tt 0 e_tt $ett pdp_tt 0 swing 1]
}
set rows [list [row a ok 30.0 500 20] [row b ok 30.0 480 25] [row c ok 28.0 600 18] \
              [row d REJECTED 20.0 300 5] [row e ok 32.0 450 30] [row f ok 30.0 480 22]]

test sweep-choose-1 {least area within the delay bound; ties to lower ss delay, then lower energy} {
    mezadd::sweep::choose $rows 550 ""
} f
test sweep-choose-2 {a looser bound admits the smaller, slower slice} {
    mezadd::sweep::choose $rows 650 ""
} c
test sweep-choose-3 {an energy bound removes candidates; a rejected one never wins} {
    list [mezadd::sweep::choose $rows 650 19] [mezadd::sweep::choose $rows 550 21] [mezadd::sweep::choose $rows 100 ""]
} {c a {}}
test sweep-choose-4 {the choice does not depend on the order of the rows} {
    lsort -unique [lmap p {0 1 2 3} {
        mezadd::sweep::choose [lrange [concat [lrange $rows $p end] [lrange $rows 0 $p-1]] 0 end] 550 ""
    }]
} f
test sweep-pareto {Pareto front: ok rows not dominated in area, ss delay and energy (b loses to f)} {
    lsort [mezadd::sweep::pareto $rows]
} {a c e f}
test sweep-start {vector zero: NMOS W = Lmin mapped up to the kit minimum, PMOS W = 2 Lmin} {
    mezadd::sweep::start_vector mirror28
} {0.15 0.26 0.15 0.26}
test sweep-cands {candidates: scaled vector zero capped at the row limits (N 0.42, P 0.85), plus the default} {
    mezadd::sweep::candidates mirror28 {1 10}
} {{0.15 0.26 0.15 0.26} {0.42 0.84 0.42 0.84} {0.42 0.85 0.42 0.85}}
test sweep-hold {a held group (the domino keeper wk) stays at its default in every candidate} {
    lsort -unique [lmap v [mezadd::sweep::candidates domino27 {1 2.4}] {lindex $v 3}]
} 0.15
test sweep-bad-topology {an unknown topology is refused by name} -body {
    mezadd::sweep::main -cells {mirror28 adder99}
} -returnCodes error -match glob -result {*unknown topology 'adder99'*}
test sweep-bad-bound {a malformed bound is refused by name} -body {
    mezadd::sweep::main -bound 1,1
} -returnCodes error -match glob -result {*bound '1,1' is not a positive number*}
test sweep-bad-ebound {a negative energy bound is refused} -body {
    mezadd::sweep::main -ebound -3
} -returnCodes error -match glob -result {*energy bound '-3'*}
test sweep-empty {an empty search range is refused} -body {
    mezadd::sweep::candidates serf10 {}
} -returnCodes error -match glob -result {*empty search range*serf10*}

# a broken candidate (a width the template cannot hold) is recorded, the other is kept
set R [mezadd::sweep::run [list {mirror28 {0.36 0.62 0.36 0.62}} {mirror28 {0.36 1.50 0.36 0.62}}] 2]
test sweep-broken {the broken candidate is FAILED with the reason, the good one is ok} {
    set good [mezadd::sweep::metrics [dict get $R {mirror28 0.36_0.62_0.36_0.62}]]
    set bad [mezadd::sweep::metrics [dict get $R {mirror28 0.36_1.50_0.36_0.62}]]
    list [dict get $good status] [dict get $bad status] [string match *1.5* [dict get $bad reason]]
} {ok FAILED 1}

# determinism: two runs from the same start, each in its own build folder (no shared cache)
set base [expr {[info exists ::env(MEZADD_BUILD)] ? $::env(MEZADD_BUILD) : [mezadd::path build tests sweep]}]
set winners {}
foreach run {1 2} {
    set ::env(MEZADD_BUILD) [file join $base det$run]
    file delete -force $::env(MEZADD_BUILD)
    set s [mezadd::sweep::main -cells mirror28 -quick 1 -reports $::env(MEZADD_BUILD)]
    lappend winners [dict get $s cells mirror28 winner]
}
if {[info exists ::env(MEZADD_BUILD)]} { set ::env(MEZADD_BUILD) $base }
test sweep-determinism {two runs from the same start pick the same winner} {
    list [llength [lsort -unique $winners]] [expr {[lindex $winners 0] ne ""}]
} {1 1}
cleanupTests
