# report.tcl -- reports/block.md from the result files of block/flow.tcl.
#
#   tclsh block/report.tcl ?OUT.md?      (default reports/block.md)
#
# Every number comes from build/block/<design>/result.tcl (ORFS's final metrics, OpenSTA on
# the routed netlist with its SPEF, the kit's DRC lyrdb and LVS log); a design that did not
# finish is shown with its error, never left out.

source [file join [file dirname [file normalize [info script]]] flow.tcl]

namespace eval mezadd::block {}

proc mezadd::block::num {v {fmt %.2f}} {
    if {[string is double -strict $v]} { return [format $fmt $v] }
    return $v
}

proc mezadd::block::load {design} {
    set p [file join [root] $design result.tcl]
    if {![file exists $p]} { return [dict create design $design error "not run (no $p)"] }
    return [slurp $p]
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

proc mezadd::block::clock_period {} {
    variable here
    if {[regexp -line {^set clk_period\s+(\S+)} [slurp [file join $here constraint.sdc]] -> p]} { return $p }
    return "?"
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

# Least, median and greatest of a list of numbers, as text ("-" when empty).
proc mezadd::block::spread {xs} {
    if {![llength $xs]} { return - }
    set s [lsort -real $xs]; set n [llength $s]
    set med [expr {$n % 2 ? [lindex $s [expr {$n / 2}]] : ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
    return [format "%.1f / %.1f / %.1f (%d)" [lindex $s 0] $med [lindex $s end] $n]
}

# The loads on our cells' outputs (result key loads: {macro pin fF}) of the given designs' results:
# one row per design and one of them all, each output pin kind (COUT, SUM, ...) apart.
proc mezadd::block::load_rows {results} {
    set pins {}
    foreach r $results { if {[dict exists $r loads]} { foreach l [dict get $r loads] { lappend pins [lindex $l 1] } } }
    set pins [lsort -unique $pins]
    set md "| design | [join [lmap p $pins {string cat $p " fF least / median / greatest (n)"}] { | }] | every output |\n"
    append md "|[string repeat ---| [expr {[llength $pins] + 2}]]\n"
    set all {}
    foreach r [concat $results [list [dict create design "all designs" loads {}]]] {
        if {![dict exists $r loads]} continue
        set ls [expr {[dict get $r design] eq "all designs" ? $all : [dict get $r loads]}]
        if {[dict get $r design] ne "all designs"} { lappend all {*}$ls }
        append md [row [dict get $r design] [concat [lmap p $pins {
            spread [lmap l $ls {expr {[lindex $l 1] eq $p ? [lindex $l 2] : [continue]}}]
        }] [list [spread [lmap l $ls {lindex $l 2}]]]]]
    }
    return $md
}

proc mezadd::block::report {out} {
    variable macros
    set pairs {{add8 add8_kit} {mul4 mul4_kit} {add16 add16_kit} {add4x8 add4x8_kit}}
    set md "# Routed blocks: our full adders vs the kit-only twin\n\n"
    append md "Written by `block/report.tcl` from `build/block/<design>/result.tcl` (`make block`);"
    append md " do not edit by hand. Liberty of our cells: [lib_state].\n\n"
    append md "Flow: OpenROAD-flow-scripts on ihp-sg13g2 with the kit's LEF, Liberty, GDS and CDL"
    append md " from `\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell`, no hooks: ORFS's own global and"
    append md " detailed placement, power grid, CTS and routing place and connect our cells like any"
    append md " kit cell. Plain RTL (`a + b`, `a * b`; add4x8 names a row of"
    append md " compressors): ORFS's synthesis"
    append md " finds the full adders (`extract_fa`) and maps them onto our cells (`ADDER_MAP_FILE`,"
    append md " `block/synth/fa_map.v`); the twin is the same RTL and settings without that map. Core"
    append md " from CORE_UTILIZATION [setting add8 CORE_UTILIZATION] % of the synthesized cell area,"
    append md " the same rule for both columns;"
    append md " clock `clk` [clock_period] ns (`block/constraint.sdc`), every register on its rising edge;"
    append md " power grid `block/pdn.tcl` (the platform's, TopMetal straps at half the pitch so that the"
    append md " small 65 % cores fit it)."
    append md " Full adders mapped: our full-adder cells in the synthesized netlist (`1_2_yosys.v`), each"
    append md " one a `\$fa` of `extract_fa` with three live inputs. Simulation: Icarus, the testbench of"
    append md " `block/tb/` (random vectors against `a + b` / `a * b`) on the synthesized and on the routed"
    append md " netlist with `lib/mezadd.v` and the kit's Verilog. Slack: OpenSTA on the routed netlist with"
    append md " its extracted SPEF (typ: kit 1.20 V 25 C with lib/mezadd_typ.lib; slow: kit 1.08 V 125 C"
    append md " with lib/mezadd_slow.lib), same clock at both corners; TNS is the setup TNS. Power is"
    append md " ORFS's final report at typ (default activity). Utilization reached: ORFS's final"
    append md " instance utilization (after buffering and resizing). DRC: the kit's `run_drc.py"
    append md " --no_density` (full rule set), verdict = `<item>`s in the lyrdb, a crash is a failure."
    append md " LVS: the kit's `run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` with the"
    append md " kit CDL and ours (`block/cdl.tcl`); pass = `Comparison mode: PASS` and equal transistor"
    append md " counts. Shorts at our cells: in the extracted netlist, signal pins of our cells that came"
    append md " out on VDD/VSS, and nets joining two of their outputs.\n\n"

    append md "## Overview\n\n"
    append md "| design | full adders mapped | simulation synth / routed | DRC items | LVS | setup slack typ / slow (ns) |\n|---|---|---|---|---|---|\n"
    foreach pair $pairs {
        foreach d $pair {
            set r [load $d]
            if {[dict exists $r error]} {
                append md [row $d [list "did not finish" - - - -]]
                continue
            }
            append md [row $d [list [dsum [get $r fa_synth]] \
                "[expr {[get $r sim_synth ok] == 1 ? "ok" : "FAIL"}] / [expr {[get $r sim_routed ok] == 1 ? "ok" : "FAIL"}]" \
                [get $r drc count] [expr {[get $r lvs ok] == 1 ? "PASS" : "FAIL"}] \
                "[num [get $r sta_typ setup] %.3f] / [num [get $r sta_slow setup] %.3f]"]]
        }
    }
    append md "\n"
    append md "## Loads on our cells' outputs\n\n"
    append md "Total capacitance of the net on each output pin of our cells (OpenSTA at typ with the routed"
    append md " SPEF: the wire and the input pins it drives). The library's x1 is sized for 10 fF on every"
    append md " output (flow/sweep.tcl load_default), x2 and x4 for twice and four times that (-drive); the"
    append md " last row is every design's outputs together.\n\n"
    append md [load_rows [lmap pair $pairs {load [lindex $pair 0]}]]
    append md "\n"

    foreach pair $pairs {
        lassign $pair a b
        set ra [load $a]; set rb [load $b]
        append md "## [dict get $ra design] (ours) vs [dict get $rb design] (kit only)\n\n"
        set ar [setting $a CORE_ASPECT_RATIO]
        append md "CORE_UTILIZATION [setting $a CORE_UTILIZATION] %[expr {$ar eq "default" ? "" : ", CORE_ASPECT_RATIO $ar"}] (both columns).\n\n"
        append md "| | ours ($a) | kit only ($b) |\n|---|---|---|\n"
        set cols [list $ra $rb]
        set err [lmap r $cols { expr {[dict exists $r error] ? [dict get $r error] : ""} }]
        if {[lindex $err 0] ne "" || [lindex $err 1] ne ""} {
            append md [row "did not finish" [lmap e $err { expr {$e eq "" ? "-" : [string map {| /} $e]} }]]
        }
        append md [row "full adders mapped (synthesized netlist)" [lmap r $cols { fa_text [get $r fa_synth] }]]
        append md [row "our cells in the routed netlist" [lmap r $cols {
            set c [get $r cells]
            if {$c eq "n/a"} { set _ n/a } else {
                set l [lmap m $macros { if {![dict exists $c $m]} continue; string cat $m " x" [dict get $c $m] }]
                expr {[llength $l] ? [join $l {, }] : "none"}
            } }]]
        append md [row "simulation, synthesized netlist" [lmap r $cols { sim_text [get $r sim_synth] }]]
        append md [row "simulation, routed netlist" [lmap r $cols { sim_text [get $r sim_routed] }]]
        append md [row "cell area (um^2, std cells, no fill)" [lmap r $cols { num [get $r cell_area] }]]
        append md [row "core area (um^2)" [lmap r $cols { num [get $r core_area] }]]
        append md [row "die area (um^2)" [lmap r $cols { num [get $r die_area] }]]
        append md [row "utilization reached (final, %)" [lmap r $cols { set u [get $r util]; expr {[string is double -strict $u] ? [format %.1f [expr {$u * 100}]] : $u} }]]
        append md [row "worst setup slack typ (ns)" [lmap r $cols { num [get $r sta_typ setup] %.3f }]]
        append md [row "setup TNS typ (ns)" [lmap r $cols { num [get $r sta_typ tns] %.3f }]]
        append md [row "worst setup slack slow (ns)" [lmap r $cols { num [get $r sta_slow setup] %.3f }]]
        append md [row "setup TNS slow (ns)" [lmap r $cols { num [get $r sta_slow tns] %.3f }]]
        append md [row "worst hold slack typ / slow (ns)" [lmap r $cols { string cat [num [get $r sta_typ hold] %.3f] " / " [num [get $r sta_slow hold] %.3f] }]]
        append md [row "total power typ (mW)" [lmap r $cols { set p [get $r power_typ]; if {[string is double -strict $p]} { format %.4f [expr {$p * 1000}] } else { set p } }]]
        append md [row "instances (ORFS count)" [lmap r $cols { get $r instances }]]
        append md [row "DRC items (run_drc.py)" [lmap r $cols {
            if {[get $r drc count] eq "n/a"} { set _ n/a } else {
                set c [get $r drc categories]
                set s "[get $r drc count][expr {[get $r drc crashed] == 1 ? " (CRASHED)" : ""}]"
                if {[dict size $c]} { append s " ([join [lmap {k v} $c { string cat $k ": " $v }] {, }])" }
                set s
            } }]]
        append md [row "LVS" [lmap r $cols {
            if {[get $r lvs ok] eq "n/a"} { set _ n/a } else {
                string cat [expr {[get $r lvs pass] ? "PASS" : "FAIL"}] ", transistors " \
                    [get $r lvs devices_layout] " extracted / " [get $r lvs devices_schematic] " schematic" \
                    [expr {[get $r lvs ok] ? "" : " -> FAIL"}]
            } }]]
        append md [row "shorts at our cells (extracted)" [lmap r $cols {
            set c [get $r cell_shorts]
            if {$c eq "n/a"} { set _ n/a } elseif {![dict size $c]} { set _ none } else {
                join [lmap {k v} $c { string cat $k " x" $v }] {, }
            } }]]
        append md [row "run time ORFS / sim / STA / LVS / DRC / total (s)" [lmap r $cols {
            join [lmap k {time_orfs time_sim time_sta time_lvs time_drc time_total} { get $r $k }] " / " }]]
        append md "\nCell counts (routed netlist, without fill):\n\n"
        set all {}
        foreach r $cols { set c [get $r cells]; if {$c ne "n/a"} { lappend all {*}[dict keys $c] } }
        append md "| cell | ours | kit only |\n|---|---|---|\n"
        foreach m [lsort -unique $all] {
            append md [row $m [lmap r $cols { set c [get $r cells]; expr {$c ne "n/a" && [dict exists $c $m] ? [dict get $c $m] : 0} }]]
        }
        append md "\n"
    }
    append md "## How synthesis maps the full adders\n\n"
    append md "ORFS's `scripts/synth.tcl` has the hook: when `ADDER_MAP_FILE` is set it runs `extract_fa`"
    append md " on the fine-grained netlist, then `techmap -map \$ADDER_MAP_FILE`, before `dfflibmap` and"
    append md " `abc`. `block/synth/fa_map.v` maps each `\$fa` bit with three live inputs onto a"
    append md " `mirror28_x1` cell (`block/synth/fa_map_x2.v`: `mirror28_x2`, used by add8), the"
    append md " `_even` / `_odd` carry variant by the parity of the `\$fa`'s id (electrically the same full"
    append md " adder), and a bit with a constant input (`extract_fa`'s half adders) onto plain logic that"
    append md " `abc` maps onto kit cells. ORFS's default `SYNTH_OPERATIONS_ARGS` would bring in a"
    append md " Kogge-Stone carry lookahead, in which few carries are a full adder's majority (measured on"
    append md " a 16-bit adder: 9 of 16 bits); `block/synth/lcu_ripple.v` (passed the same way,"
    append md " `-extra-map`, for ours and the twin) makes the carries ripple. The multiplier's half"
    append md " adders stay kit logic. `abc` and the"
    append md " resizer never pick our cells (`DONT_USE_CELLS`; `abc` does not map multi-output cells)."
    append md " A 4:2 compressor is no `\$fa`: add4x8 (a + b + c + d of 8-bit operands) instantiates a row"
    append md " of eight compressors by name (`comp42_x1` in bits 0-3, `comp42_x2` in bits 4-7; the `_even` /"
    append md " `_odd` variants alternating with the bit, each bit's COUT into the next bit's CIN) and adds"
    append md " their SUM and CARRY vectors with a plain `+`, whose full adders are mapped onto `mirror28_x1`."
    append md " Every macro of `lib/cells.tcl` is in one of the designs (the domino has no library cell: no"
    append md " size of it meets the loop's bound on CIN-to-COUT, reports/sweep_x1.md).\n\n"
    append md "## The LEF the router sees\n\n"
    append md "Magic's \`lef write -hide\` OBS are merged blobs at one minimum spacing from every 0.20 um"
    append md " Metal2 pin, and no Via2 of the kit tech LEF fits a 0.20 um pin there (DRT-0073, no access"
    append md " point, on A/B of every cell). \`lib/mezadd.lef\` is therefore the routing abstract written by"
    append md " \`flow/abstract.py\` (run by \`make views\`): the same macros (SIZE, SITE, pins) with the"
    append md " layouts' exact Metal2/Metal3/Via1/Via2 shapes as OBS and each pin's own strap added to its"
    append md " port. The routed GDS goes through the full DRC and LVS above, so the abstract cannot hide a"
    append md " violation.\n\n"
    append md "## Placement of our cells\n\n"
    append md "No placement hook, no blockage, no dont_touch: ORFS's global and detailed placer put our"
    append md " cells in any row, in either orientation, beside any kit cell or filler, and the power grid"
    append md " drops its via stacks on their rails like on any kit cell's. What that breaks in a library"
    append md " is in the DRC, LVS and shorts rows above: it is the library's to fix, nothing here works"
    append md " around it. The detailed router stops after [setting add8 DETAILED_ROUTE_END_ITERATION]"
    append md " iterations (`block/common.mk`); whatever it leaves is in the sign-off counts.\n"
    set f [open $out w]; puts -nonewline $f $md; close $f
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set out [expr {[llength $argv] ? [lindex $argv 0] : [mezadd::path reports block.md]}]
    puts "report: [mezadd::block::report $out]"
}
