# report.tcl -- reports/block.md from the result files of block/flow.tcl.
#
#   tclsh block/report.tcl ?OUT.md?      (default reports/block.md)
#
# Every number comes from a run's build/block/<folder>/<run>/result.tcl (ORFS's final metrics,
# OpenSTA on the routed netlist with its SPEF and the testbench's activity, the kit's DRC lyrdb
# and LVS log) and a design's comparison.tcl (the twin's lookahead and the bisection); a run
# that did not finish is shown with its error, never left out.

source [file join [file dirname [file normalize [info script]]] flow.tcl]

namespace eval mezadd::block {}

proc mezadd::block::num {v {fmt %.2f}} {
    if {[string is double -strict $v]} { return [format $fmt $v] }
    return $v
}

proc mezadd::block::lib_state {} {
    set out {}
    foreach c {typ slow} {
        set p [mezadd::path lib mezadd_$c.lib]
        if {[file exists $p]} {
            lappend out "lib/mezadd_$c.lib ([clock format [file mtime $p] -format {%Y-%m-%d %H:%M} -gmt 1] UTC)"
        } else {
            lappend out "lib/mezadd_$c.lib MISSING"
        }
    }
    return [join $out ", "]
}

proc mezadd::block::row {label vals} { return "| $label | [join $vals { | }] |\n" }

proc mezadd::block::get {r args} {
    if {[dict exists $r {*}$args]} { return [dict get $r {*}$args] }
    return "n/a"
}

# A design's setting from its config.mk or block/common.mk (first "NAME ?= / = value" line).
proc mezadd::block::setting {design name} {
    variable here
    foreach f [list [file join $here $design config.mk] [file join $here common.mk]] {
        if {[regexp -line "^(?:export\\s+)?$name\\s*\\??=\\s*(\\S+)" [slurp $f] -> v]} { return $v }
    }
    return "default"
}

proc mezadd::block::fa_text {d} {
    if {$d eq "n/a"} { return n/a }
    if {![dict size $d]} { return "0" }
    return "[dsum $d] ([join [lmap {k v} $d { string cat $k " x" $v }] {, }])"
}

proc mezadd::block::sim_text {s} {
    if {$s eq "n/a"} { return n/a }
    return "[expr {[dict get $s ok] ? "ok" : "FAIL"}] ([dict get $s vectors] vectors, [dict get $s errors] errors)"
}

proc mezadd::block::mw {p} {
    if {[string is double -strict $p]} { return [format %.4f [expr {$p * 1000}]] }
    return $p
}

# Least, median and greatest of a list of numbers, as text ("-" when empty).
proc mezadd::block::spread {xs} {
    if {![llength $xs]} { return - }
    set s [lsort -real $xs]; set n [llength $s]
    set med [expr {$n % 2 ? [lindex $s [expr {$n / 2}]] : ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
    return [format "%.1f / %.1f / %.1f (%d)" [lindex $s 0] $med [lindex $s end] $n]
}

# The loads on our cells' outputs (result key loads: {macro pin fF}) of the given results (key
# name: the row's label): one row per result and one of them all, each output pin kind apart.
proc mezadd::block::load_rows {results} {
    set pins {}
    foreach r $results { if {[dict exists $r loads]} { foreach l [dict get $r loads] { lappend pins [lindex $l 1] } } }
    set pins [lsort -unique $pins]
    set md "| design | [join [lmap p $pins {string cat $p " fF least / median / greatest (n)"}] { | }] | every output |\n"
    append md "|[string repeat ---| [expr {[llength $pins] + 2}]]\n"
    set all {}
    foreach r [concat $results [list [dict create name "all designs" loads {}]]] {
        if {![dict exists $r loads]} continue
        set ls [expr {[dict get $r name] eq "all designs" ? $all : [dict get $r loads]}]
        if {[dict get $r name] ne "all designs"} { lappend all {*}$ls }
        append md [row [dict get $r name] [concat [lmap p $pins {
            spread [lmap l $ls {expr {[lindex $l 1] eq $p ? [lindex $l 2] : [continue]}}]
        }] [list [spread [lmap l $ls {lindex $l 2}]]]]]
    }
    return $md
}

# The columns of a design: a list of {heading result}, at the twin's tightest clock and at the
# default one (once when they are the same).
proc mezadd::block::columns {d} {
    variable period0
    set c [comparison $d]
    if {[dict exists $c error]} { return {} }
    set a [dict get $c adder]
    set out {}
    foreach p [lsort -unique -real [list [dict get $c tight] $period0]] {
        set p [format %.2f $p]
        lappend out [list "twin, $p ns" [result [spec $d 1 adder $a period $p]]]
        foreach m {tree area} {
            lappend out [list "ours $m, $p ns" [result [spec $d 0 mode $m adder $a period $p]]]
        }
    }
    return $out
}

proc mezadd::block::drc_text {r} {
    if {[get $r drc count] eq "n/a"} { return n/a }
    set c [get $r drc categories]
    set s "[get $r drc count][expr {[get $r drc crashed] == 1 ? " (CRASHED)" : ""}]"
    if {[dict size $c]} { append s " ([join [lmap {k v} $c { string cat $k ": " $v }] {, }])" }
    return $s
}
proc mezadd::block::lvs_text {r} {
    if {[get $r lvs ok] eq "n/a"} { return n/a }
    return "[expr {[get $r lvs pass] ? "PASS" : "FAIL"}], transistors [get $r lvs devices_layout]\
        extracted / [get $r lvs devices_schematic] schematic[expr {[get $r lvs ok] ? "" : " -> FAIL"}]"
}
proc mezadd::block::macro_text {r} {
    variable macros
    set c [get $r cells]
    if {$c eq "n/a"} { return n/a }
    set l [lmap m $macros { if {![dict exists $c $m]} continue; string cat $m " x" [dict get $c $m] }]
    return [expr {[llength $l] ? [join $l {, }] : "none"}]
}

# The table of one design: a row per figure, a column per run.
proc mezadd::block::design_table {cols} {
    set rs [lmap c $cols { lindex $c 1 }]
    set md "| | [join [lmap c $cols { lindex $c 0 }] { | }] |\n|---|[string repeat ---| [llength $cols]]\n"
    if {[llength [lmap r $rs { if {![dict exists $r error]} continue; set r }]]} {
        append md [row "did not finish" [lmap r $rs { expr {[dict exists $r error] ? [string map {| /} [dict get $r error]] : "-"} }]]
    }
    foreach {label script} {
        "full adders mapped (synthesized netlist)" { fa_text [get $r fa_synth] }
        "tree depth (our cells on one path)" { get $r depth }
        "our cells in the routed netlist" { macro_text $r }
        "simulation, synthesized / routed netlist" { string cat [sim_text [get $r sim_synth]] " / " [sim_text [get $r sim_routed]] }
        "cell area (um^2, std cells, no fill)" { num [get $r cell_area] }
        "core area (um^2)" { num [get $r core_area] }
        "utilization reached (final, %)" { set u [get $r util]; expr {[string is double -strict $u] ? [format %.1f [expr {$u * 100}]] : $u} }
        "worst setup slack / TNS typ (ns)" { string cat [num [get $r sta_typ setup] %.3f] " / " [num [get $r sta_typ tns] %.3f] }
        "worst setup slack / TNS slow (ns)" { string cat [num [get $r sta_slow setup] %.3f] " / " [num [get $r sta_slow tns] %.3f] }
        "worst hold slack typ / slow (ns)" { string cat [num [get $r sta_typ hold] %.3f] " / " [num [get $r sta_slow hold] %.3f] }
        "power typ, testbench activity (mW)" { mw [get $r power_activity] }
        "power typ, ORFS default activity (mW)" { mw [get $r power_typ] }
        "DRC items (run_drc.py)" { drc_text $r }
        "LVS" { lvs_text $r }
        "shorts at our cells (extracted)" {
            set c [get $r cell_shorts]
            if {$c eq "n/a"} { set _ n/a } elseif {![dict size $c]} { set _ none } else { join [lmap {k v} $c { string cat $k " x" $v }] {, } }
        }
        "run time ORFS+STA / sign-off (s)" { string cat [get $r time_route] " / " [get $r time_finish] }
    } {
        append md [row $label [lmap r $rs $script]]
    }
    return $md
}

# The twin's choice and bisection of a design, as text.
proc mezadd::block::bisection_text {d} {
    variable period0
    set c [comparison $d]
    if {[dict exists $c error]} { return "[dict get $c error]\n" }
    set period0 [format %.2f $period0]
    set t "Twin at $period0 ns, slow setup slack: Kogge-Stone (the platform's)\
        [num [get [result [spec $d 1 adder ks]] sta_slow setup] %.3f] ns, Brent-Kung (Yosys's)\
        [num [get [result [spec $d 1 adder bk]] sta_slow setup] %.3f] ns; the twin is\
        [expr {[dict get $c adder] eq "ks" ? "Kogge-Stone" : "Brent-Kung"}], and ours uses its lookahead.\
        Its critical path at $period0 ns: [num [dict get $c cp] %.3f] ns. Bisection ($mezadd::block::steps ORFS runs at most, slow setup and hold slack >= 0):\
        [join [lmap x [dict get $c tried] { string cat [lindex $x 0] " ns " [expr {[lindex $x 1] ? "meets" : "misses"}] }] {, }];\
        tightest: **[dict get $c tight] ns**.\n"
    return $t
}

# The verdict row of a design at the twin's tightest clock: dict of the figures the targets read.
proc mezadd::block::against {d} {
    variable trees
    set c [comparison $d]
    if {[dict exists $c error]} { return [dict create error [dict get $c error]] }
    set a [dict get $c adder]; set p [dict get $c tight]
    set twin [result [spec $d 1 adder $a period $p]]
    set ours [result [spec $d 0 mode tree adder $a period $p]]
    foreach r [list $twin $ours] { if {[dict exists $r error]} { return [dict create error [dict get $r error]] } }
    return [dict create period $p adder $a tree [expr {$d in $trees}] \
        wns [get $ours sta_slow setup] hold [get $ours sta_slow hold] \
        area [get $ours cell_area] area_twin [get $twin cell_area] \
        power [get $ours power_activity] power_twin [get $twin power_activity]]
}

proc mezadd::block::ratio {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b] || $b == 0} { return n/a }
    return [format %.3f [expr {double($a) / $b}]]
}

proc mezadd::block::against_table {} {
    variable designs
    set md "| design | multiplier or multi-operand sum | twin's tightest clock (ns) | ours slow setup / hold slack (ns) | cell area ours / twin (um^2) | area ratio | activity power ours / twin (mW) | power ratio |\n"
    append md "|---|---|---|---|---|---|---|---|\n"
    foreach d $designs {
        set v [against $d]
        if {[dict exists $v error]} { append md [row $d [list [string map {| /} [dict get $v error]] - - - - - -]]; continue }
        append md [row $d [list [expr {[dict get $v tree] ? "yes" : "no"}] [dict get $v period] \
            "[num [dict get $v wns] %.3f] / [num [dict get $v hold] %.3f]" \
            "[num [dict get $v area]] / [num [dict get $v area_twin]]" [ratio [dict get $v area] [dict get $v area_twin]] \
            "[mw [dict get $v power]] / [mw [dict get $v power_twin]]" [ratio [dict get $v power] [dict get $v power_twin]]]]
    }
    return $md
}

# The Overview table of every design's columns (cols: design -> [columns design]).
proc mezadd::block::overview {cols} {
    set md "| design | run | full adders mapped | tree depth | simulation synth / routed | DRC items | LVS | setup slack typ / slow (ns) |\n|---|---|---|---|---|---|---|---|\n"
    dict for {d cs} $cols {
        foreach c $cs {
            lassign $c h r
            if {[dict exists $r error]} { append md [row $d [list $h "did not finish" - - - - -]]; continue }
            append md [row $d [list $h [dsum [get $r fa_synth]] [get $r depth] \
                "[expr {[get $r sim_synth ok] == 1 ? "ok" : "FAIL"}] / [expr {[get $r sim_routed ok] == 1 ? "ok" : "FAIL"}]" \
                [get $r drc count] [expr {[get $r lvs ok] == 1 ? "PASS" : "FAIL"}] \
                "[num [get $r sta_typ setup] %.3f] / [num [get $r sta_slow setup] %.3f]"]]
        }
    }
    return $md
}

proc mezadd::block::report {out} {
    variable designs
    variable period0
    # every run's result, read once
    set cols [dict create]
    foreach d $designs { dict set cols $d [columns $d] }
    set md "# Routed blocks: ours against the stronger kit-only twin\n\n"
    append md "Written by `block/report.tcl` from `build/block/` (`make block`); do not edit by hand."
    append md " Liberty of our cells: [lib_state].\n\n"
    variable here
    variable steps
    append md [string map [list @UTIL@ [setting add8 CORE_UTILIZATION] @PERIOD@ $period0 @STEPS@ $steps \
        @ITER@ [setting add8 DETAILED_ROUTE_END_ITERATION]] [slurp [file join $here report_method.md]]]
    append md "\n## Against the twin at its tightest clock\n\n"
    append md "Ours in tree mode, at the clock period the twin just meets at slow (bisection below)."
    append md " The targets (reports/targets.md) read this table.\n\n"
    append md [against_table]
    append md "\n## Overview\n\n"
    append md [overview $cols]
    append md "\n## Loads on our cells' outputs\n\n"
    append md "Total capacitance of the net on each output pin of our cells (OpenSTA at typ with the routed"
    append md " SPEF: the wire and the input pins it drives), in every run of ours at the default clock. The"
    append md " library's x1 is sized for 10 fF on every output (flow/sweep.tcl load_default), x2 and x4 for"
    append md " twice and four times that; the last row is every run's outputs together.\n\n"
    set lr {}
    dict for {d cs} $cols {
        foreach c $cs {
            lassign $c h r
            if {[string match "ours*, [format %.2f $period0] ns" $h]} { lappend lr [dict set r name "$d, [string trimright [lrange $h 0 1] ,]"] }
        }
    }
    append md [load_rows $lr]
    foreach d $designs {
        append md "\n## $d\n\n"
        append md "RTL `block/rtl/$d.v`; CORE_UTILIZATION [setting $d CORE_UTILIZATION] % in every column."
        append md " [bisection_text $d]\n"
        if {[llength [dict get $cols $d]]} { append md [design_table [dict get $cols $d]] }
    }
    set f [open $out w]; puts -nonewline $f $md; close $f
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set out [expr {[llength $argv] ? [lindex $argv 0] : [mezadd::path reports block.md]}]
    puts "report: [mezadd::block::report $out]"
}
