# flow.tcl -- the routed blocks: every registered design, ours against its kit-only twin, through
# OpenROAD-flow-scripts on ihp-sg13g2 and the kit's sign-off (block/run.tcl does one run).
#
#   tclsh block/flow.tcl                      every design compared (make block)
#   tclsh block/flow.tcl design ...           those designs compared
#   tclsh block/flow.tcl --ours design:mode ...   ours only, at the default clock (the tests)
#
# A comparison of one design (the RTL of block/rtl/<design>.v, plain a + b, a * b, acc + a * b):
#   1. the twin (kit cells only) with the platform's Kogge-Stone lookahead and with Yosys's
#      Brent-Kung, at the default clock (ORFS and STA); the one with the larger slow setup slack
#      is the twin (equal: Kogge-Stone, the platform's default), and its run is finished;
#   2. the twin's tightest clock at slow: `steps` ORFS runs bisecting the period (below);
#   3. ours in both synthesis modes (tree, area; block/common.mk), with the twin's lookahead, at
#      the default clock and at the twin's tightest.
# Ours are full runs (ORFS, STA, simulations, activity power, LVS, DRC); the twin's runs are
# ORFS and STA, and the two it is shown by (the chosen lookahead at the default clock, and the
# tightest period that met) are finished after. Runs go $MEZADD_BLOCK_JOBS at
# a time (default 2), each in its own tclsh (flow.tcl --run), one folder each.
# Needs lib/mezadd_typ.lib and lib/mezadd_slow.lib.
#
# Parameters
#   designs   the registered designs (block/<design>/ and block/<design>_kit/)
#   trees     those with a multiplier or a sum of more than two operands (a carry-save tree)
#   steps     ORFS runs of the bisection: the first at the twin's critical path at the default
#             clock (its period minus its slow setup slack), then halving the interval
#   grid      periods are rounded up to this (ns)

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval mezadd::block {
    variable designs {add8 mul4 add16 add4x8 mac8 add6x8}
    variable trees {mul4 add4x8 mac8 add6x8}
    variable steps 5
    variable grid 0.01
}

# Runs at once: $MEZADD_BLOCK_JOBS, default 2.
proc mezadd::block::jobs {} {
    if {[info exists ::env(MEZADD_BLOCK_JOBS)] && [string is integer -strict $::env(MEZADD_BLOCK_JOBS)]
        && $::env(MEZADD_BLOCK_JOBS) > 0} {
        return $::env(MEZADD_BLOCK_JOBS)
    }
    return 2
}

# DRC threads of one run: the machine's cores shared among the runs at once.
proc mezadd::block::drc_threads {} {
    set n [expr {[catch {exec nproc} n] ? 1 : $n}]
    return [expr {max(1, $n / [jobs])}]
}

# Whether a routed result meets its clock at slow (setup and hold slack >= 0).
proc mezadd::block::meets {r} {
    return [expr {![dict exists $r error] && ![llength [slack_fails $r slow]]}]
}

# The better of the twin's two results at the default clock: the larger slow setup slack; equal
# or neither finished: the first (Kogge-Stone).
proc mezadd::block::better {ks bk} {
    foreach r [list $ks $bk] {
        if {[dict exists $r error] || ![string is double -strict [dict get $r sta_slow setup]]} {
            return [expr {[dict exists $ks error] && ![dict exists $bk error] ? $bk : $ks}]
        }
    }
    return [expr {[dict get $bk sta_slow setup] > [dict get $ks sta_slow setup] ? $bk : $ks}]
}

# A period rounded up to the grid.
proc mezadd::block::on_grid {p} {
    variable grid
    return [format %.2f [expr {ceil($p / $grid - 1e-6) * $grid}]]
}

# The bisection: the next period to try, given the state {lo hi tried}: lo the greatest period
# that failed (0: none), hi the least that met, tried the number of runs so far; "" when done.
# The first run is at the critical path cp; then the middle of [lo, hi], or of [hi/2, hi] while
# nothing has failed.
proc mezadd::block::next_period {state cp} {
    variable steps
    lassign $state lo hi tried
    if {$tried >= $steps} { return "" }
    if {$tried == 0} { return [on_grid $cp] }
    set a [expr {$lo > 0 ? $lo : $hi / 2.0}]
    set p [on_grid [expr {($a + $hi) / 2.0}]]
    if {$p >= $hi || $p <= $lo} { return "" }
    return $p
}
proc mezadd::block::bisect_step {state p met} {
    lassign $state lo hi tried
    if {$met} { set hi [expr {min($hi, $p)}] } else { set lo [expr {max($lo, $p)}] }
    return [list $lo $hi [incr tried]]
}

# --- the scheduler: tasks {spec fresh then}; `then` is a command prefix called with the result

proc mezadd::block::submit {s fresh then} {
    variable queue
    lappend queue [list $s $fresh $then]
}

proc mezadd::block::schedule {views} {
    variable queue
    variable running [dict create]
    variable wake 0
    variable here
    set jobs [jobs]
    set mp [drc_threads]
    set n 0
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue task]
            lassign $task s fresh then
            set p "[label $s] (run [incr n])"
            set ch [open "|[list [info nameofexecutable] [file join $here flow.tcl] --run $s $views $p $mp $fresh] 2>@1" r]
            fconfigure $ch -blocking 0 -buffering line
            dict set running $ch [list $s $then]
            fileevent $ch readable [list mezadd::block::child $ch]
        }
        vwait mezadd::block::wake
    }
    return $n
}

proc mezadd::block::child {ch} {
    variable running
    variable wake
    while {[gets $ch line] >= 0} { puts $line; flush stdout }
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    lassign [dict get $running $ch] s then
    dict unset running $ch
    if {$then ne ""} { {*}$then [result $s] }
    set wake 1
}

# --- one design's comparison, as callbacks of the scheduler; state in `comp`: design ->
# {ks result, bk result, twin result, adder, cp, bisection state, tight period}

proc mezadd::block::compare {d} {
    variable comp
    dict set comp $d [dict create]
    foreach a {ks bk} { submit [spec $d 1 adder $a full 0] 1 [list mezadd::block::twin_done $d $a] }
}

proc mezadd::block::twin_done {d adder r} {
    variable comp
    variable period0
    dict set comp $d $adder $r
    if {![dict exists $comp $d ks] || ![dict exists $comp $d bk]} return
    set twin [better [dict get $comp $d ks] [dict get $comp $d bk]]
    set adder [dict get $twin spec adder]
    dict set comp $d adder $adder
    # the chosen twin at the default clock is a column of the report: its sign-off
    submit [spec $d 1 adder $adder] 0 ""
    foreach m {tree area} { submit [spec $d 0 mode $m adder $adder] 1 "" }
    if {![meets $twin]} {
        say "$d: the twin misses the default clock at slow: no bisection"
        dict set comp $d cp n/a
        dict set comp $d tried {}
        return [tight_found $d $period0]
    }
    set cp [expr {$period0 - [dict get $twin sta_slow setup]}]
    dict set comp $d cp $cp
    dict set comp $d bisection [list 0 $period0 0]
    dict set comp $d tried {}
    bisect_next $d
}

proc mezadd::block::bisect_next {d} {
    variable comp
    set st [dict get $comp $d bisection]
    set p [next_period $st [dict get $comp $d cp]]
    if {$p eq ""} { return [tight_found $d [format %.2f [lindex $st 1]]] }
    submit [spec $d 1 adder [dict get $comp $d adder] period $p full 0] 1 \
        [list mezadd::block::bisect_done $d $p]
}

proc mezadd::block::bisect_done {d p r} {
    variable comp
    set met [meets $r]
    say "$d: bisection at $p ns: [expr {$met ? "meets" : "misses"}] at slow"
    dict set comp $d bisection [bisect_step [dict get $comp $d bisection] $p $met]
    dict set comp $d tried [linsert [dict get $comp $d tried] end [list $p $met]]
    bisect_next $d
}

# The twin's tightest period found: its run finished (sign-off), ours at that clock.
proc mezadd::block::tight_found {d p} {
    variable comp
    variable period0
    dict set comp $d tight $p
    set adder [dict get $comp $d adder]
    if {$p != $period0} { submit [spec $d 1 adder $adder period $p] 0 "" }
    foreach m {tree area} { submit [spec $d 0 mode $m adder $adder period $p] 1 "" }
    set f [open [file join [root] ${d}_kit comparison.tcl] w]
    puts $f [dict create adder $adder cp [dict get $comp $d cp] tight $p tried [dict get $comp $d tried]]
    close $f
}

# The comparison of a design as written: dict adder cp tight tried, or an error.
proc mezadd::block::comparison {d} {
    set p [file join [root] ${d}_kit comparison.tcl]
    if {![file exists $p]} { return [dict create error "not compared (no $p)"] }
    return [slurp $p]
}

proc mezadd::block::prepare {} {
    set ::env(PDK) ihp-sg13g2
    file mkdir [root]
    foreach c {typ slow} {
        if {![file exists [mezadd::path lib mezadd_$c.lib]]} {
            error "lib/mezadd_$c.lib is missing: the blocks with our cells need the characterized Liberty"
        }
    }
    say "views: our macros' layouts, CDL"
    return [views]
}

# Every given design compared. Returns the number of runs.
proc mezadd::block::run_compare {ds} {
    variable queue {}
    variable comp [dict create]
    # a comparison starts afresh: no run of an earlier one is read
    foreach d $ds { config $d; config ${d}_kit; file delete -force [file join [root] $d] [file join [root] ${d}_kit] }
    set views [prepare]
    foreach d $ds { compare $d }
    return [schedule $views]
}

# Ours only, at the default clock with the platform's lookahead: items design:mode (mode tree
# when left out). Returns their results.
proc mezadd::block::run_ours {items} {
    variable queue {}
    set specs {}
    foreach it $items {
        lassign [split $it :] d m
        if {$m eq ""} { set m tree }
        config $d
        set s [spec $d 0 mode $m]
        lappend specs $s
        submit $s 1 ""
    }
    schedule [prepare]
    return [lmap s $specs { result $s }]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set ::env(PDK) ihp-sg13g2
    if {[lindex $argv 0] eq "--run"} {
        lassign $argv - s views p mp fresh
        set r [mezadd::block::do_run $s $views $p $mp $fresh]
        exit [dict exists $r error]
    }
    set t0 [clock seconds]
    if {[lindex $argv 0] eq "--ours"} {
        set code [catch {mezadd::block::run_ours [lrange $argv 1 end]} m]
        set what "ours"
    } else {
        set code [catch {mezadd::block::run_compare [expr {[llength $argv] ? $argv : $mezadd::block::designs}]} m]
        set what "comparison"
    }
    if {$code} { puts stderr "block: $m"; exit 1 }
    mezadd::block::say "all: $what done in [expr {[clock seconds] - $t0}] s"
    if {$what eq "ours"} {
        set broken [lmap r $m { if {![dict exists $r error]} continue; mezadd::block::label [dict get $r spec] }]
        if {[llength $broken]} { mezadd::block::say "did not finish: [join $broken {, }]"; exit 1 }
    }
}
