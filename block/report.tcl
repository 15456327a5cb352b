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

proc mezadd::block::report {out} {
    variable macros
    set pairs {{add8 add8_kit} {mul4 mul4_kit}}
    set md "# Routed blocks: our full adders vs the kit-only twin\n\n"
    append md "Written by `block/report.tcl` from `build/block/<design>/result.tcl` (`make block`);"
    append md " do not edit by hand. Liberty of our cells: [lib_state].\n\n"
    append md "Flow: OpenROAD-flow-scripts on ihp-sg13g2 with the kit's LEF, Liberty, GDS and CDL"
    append md " from `\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell`; core from CORE_UTILIZATION 40 %"
    append md " (same rule for both columns, 25 % for the 4x4 pair); clock `clk` [clock_period] ns (`block/constraint.sdc`). Slack is"
    append md " OpenSTA's worst slack on the routed netlist with its extracted SPEF (typ: kit 1.20 V 25 C"
    append md " with lib/mezadd_typ.lib; slow: kit 1.08 V 125 C with lib/mezadd_slow.lib). Power is ORFS's"
    append md " final report at typ (default activity). DRC: the kit's `run_drc.py --no_density` (full"
    append md " rule set), verdict = `<item>`s in the lyrdb, a crash is a failure. LVS: the kit's"
    append md " `run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` with the kit CDL and"
    append md " ours (`block/cdl.tcl`); pass = `Comparison mode: PASS` and equal transistor counts.\n\n"
    foreach pair $pairs {
        lassign $pair a b
        set ra [load $a]; set rb [load $b]
        append md "## [dict get $ra design] (ours) vs [dict get $rb design] (kit only)\n\n"
        append md "| | ours ($a) | kit only ($b) |\n|---|---|---|\n"
        set cols [list $ra $rb]
        set err [lmap r $cols { expr {[dict exists $r error] ? [dict get $r error] : ""} }]
        if {[lindex $err 0] ne "" || [lindex $err 1] ne ""} {
            append md [row "did not finish" [lmap e $err { expr {$e eq "" ? "-" : [string map {| /} $e]} }]]
        }
        proc get {r args} { if {[dict exists $r {*}$args]} { return [dict get $r {*}$args] }; return "n/a" }
        append md [row "cell area (um^2, std cells, no fill)" [lmap r $cols { num [get $r cell_area] }]]
        append md [row "core area (um^2)" [lmap r $cols { num [get $r core_area] }]]
        append md [row "die area (um^2)" [lmap r $cols { num [get $r die_area] }]]
        append md [row "worst setup slack typ (ns)" [lmap r $cols { num [get $r sta_typ setup] %.3f }]]
        append md [row "worst hold slack typ (ns)" [lmap r $cols { num [get $r sta_typ hold] %.3f }]]
        append md [row "worst setup slack slow (ns)" [lmap r $cols { num [get $r sta_slow setup] %.3f }]]
        append md [row "worst hold slack slow (ns)" [lmap r $cols { num [get $r sta_slow hold] %.3f }]]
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
        append md [row "our cells in the routed netlist" [lmap r $cols {
            set c [get $r cells]
            if {$c eq "n/a"} { set _ n/a } else {
                set l [lmap m $macros { if {![dict exists $c $m]} continue; string cat $m " x" [dict get $c $m] }]
                expr {[llength $l] ? [join $l {, }] : "none"}
            } }]]
        append md [row "run time ORFS / DRC / LVS (s)" [lmap r $cols { string cat [get $r time_orfs] " / " [get $r time_drc] " / " [get $r time_lvs] }]]
        append md "\nCell counts (routed netlist, without fill):\n\n"
        set all {}
        foreach r $cols { set c [get $r cells]; if {$c ne "n/a"} { lappend all {*}[dict keys $c] } }
        append md "| cell | ours | kit only |\n|---|---|---|\n"
        foreach m [lsort -unique $all] {
            append md [row $m [lmap r $cols { set c [get $r cells]; expr {$c ne "n/a" && [dict exists $c $m] ? [dict get $c $m] : 0} }]]
        }
        append md "\n"
    }
    append md "## How the domino slice is clocked\n\n"
    append md "Every register of both blocks is a kit flip-flop on the falling edge of `clk` (the kit has"
    append md " no falling-edge flop: Yosys maps each to `sg13g2_dfrbpq_1` with an inverted clock). The"
    append md " domino27 CLK pin is `clk` itself: it precharges (SUM = COUT = 0) while `clk` is low and"
    append md " evaluates while `clk` is high. Its inputs come only from the falling-edge registers"
    append md " (add8 bit 0: A, B, CIN are register outputs; mul4 row 1 first adder: two partial"
    append md " products, AND gates of register outputs, and a constant 0 carry), so they change only"
    append md " during precharge and are stable through the evaluate phase; no domino input is driven by"
    append md " a domino or by logic downstream of one. The static mirror28 adders after it settle"
    append md " during the evaluate phase and the results are captured at the next falling edge, i.e."
    append md " at the end of evaluate, before the precharge clears the domino outputs. STA sees the"
    append md " domino through its Liberty: the evaluate path (`clk` rise -> domino -> ripple -> falling"
    append md " capture edge) has half a period, and the precharge at the capture edge is a hold check."
    append md " In the kit-only twin the same RTL has a static adder in that place.\n\n"
    append md "## The LEF the router sees\n\n"
    append md "Magic's \`lef write -hide\` OBS are merged blobs at one minimum spacing from every 0.20 um"
    append md " Metal2 pin, and no Via2 of the kit tech LEF fits a 0.20 um pin there (DRT-0073, no access"
    append md " point, on A/B of every cell; the domino's A pin was also covered by a Metal3 OBS except on"
    append md " the CLK track). \`lib/mezadd.lef\` is therefore the routing abstract written by"
    append md " \`flow/abstract.py\` (run by \`make views\`): the same macros (SIZE, SITE, pins) with the"
    append md " layouts' exact Metal2/Metal3/Via1/Via2 shapes as OBS and each pin's own strap added to its"
    append md " port. The routed GDS goes through the full DRC and LVS above, so the abstract cannot hide a"
    append md " violation.\n\n"
    append md "## Placement of our cells\n\n"
    append md "`block/hooks/place.tcl` (ORFS POST_PDN_TCL) places every carry chain as one stack of"
    append md " slices, as they are built to abut: bit 0 at the bottom, even variants in R0 rows, odd"
    append md " ones in MX rows, carry tracks on one vertical line, the carries joined by abutment (those"
    append md " nets are marked special so the router adds no wire; LVS checks the joint), clear of the"
    append md " vertical power stripes, with a hard placement blockage three sites wider than the stack"
    append md " on both sides. Left to the placer (first attempt) the same add8 had 46 DRC items: pSD.b"
    append md " where a kit cell or filler abuts a slice's side (the slice's pSD steps back 0.175 um at"
    append md " its corners while the kit's reaches 0.07 um past the edge: a 0.105 um notch), M2.b where"
    append md " a slice's carry stub met the carry lane of a slice one row up at another x, and M2.b next to"
    append md " a power-grid via stack dropped onto the rail beside a slice's Metal2 carry lane. The gap width"
    append md " was measured too: one site leaves 0.245 um of pSD to sg13g2_decap_4, two sites an NWell gap"
    append md " of 0.48 um (NW.b 0.62). So the slices are not drop-in row cells beside kit cells: that is"
    append md " a property of the cell template, and the stacks work around it without waiving a rule.\n"
    set f [open $out w]; puts -nonewline $f $md; close $f
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set out [expr {[llength $argv] ? [lindex $argv 0] : [mezadd::path reports block.md]}]
    puts "report: [mezadd::block::report $out]"
}
