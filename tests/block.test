# block.test -- the routed blocks (block/flow.tcl): add8, mul4, add16 and add4x8 with our cells
# through OpenROAD-flow-scripts without hooks, then the kit's sign-off on the routed GDS. Their
# kit-only twins (make block routes them too, for reports/block.md) are only synthesized here:
# routing kit cells proves nothing about ours, and CI time is bounded.
#
# Real outcomes, read from the run's own files: the plain RTL's full adders mapped onto our
# cells by synthesis (ADDER_MAP_FILE, block/synth/fa_map.v), the synthesized and the routed
# netlists simulated by Icarus against a + b / a * b with lib/mezadd.v and the kit's Verilog,
# zero <item>s in every DRC lyrdb (counted here, not taken from the flow's summary), LVS
# "Comparison mode: PASS" with as many transistors extracted as the routed netlist holds, every
# macro of lib/cells.tcl (every cell, drive and carry variant) in the routed netlists, worst setup and hold slack >= 0 at typ and at slow (OpenSTA on the routed netlist with
# its SPEF). Before that, the RTL is simulated with our cells' models and with the twin's.
# The load on each output pin of our cells is measured (reports/block.md, the x1 load's source).
# Planted faults, each must be caught: a full-adder model with a wrong SUM (simulation of the
# synthesized netlist), the synthesized netlist with our full adders removed (simulation and
# the full-adder count), a wrong techmap (SUM and COUT swapped, through ORFS's own synthesis:
# simulation), the routed mul4 netlist with two of our cells' A and B pins swapped (LVS FAIL,
# on a block whose own LVS passes), a lyrdb with items (counted as errors), a DRC run that
# crashes on every run (run the stated number of times, still a crash).
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. block flow.tcl]
source [file join $here .. block cdl.tcl]

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

set sim [file join [mezadd::block::root] sim]
file mkdir $sim

# testbench block/tb/tb_<top>.v on files; returns the testbench's error count, or why none
proc simulate {top tag files} {
    set s [mezadd::block::simulate $top $files $::sim $tag]
    return [dict get $s errors]
}

set rtl [file join $here .. block rtl]
set libv [mezadd::path lib mezadd.v]
set kitv [mezadd::block::kit_verilog]
set ours_designs {add8 mul4 add16 add4x8}
set designs $ours_designs
foreach d $ours_designs {
    test block-rtl-$d "$d RTL with our cells' models and with the twin's models is exact" {
        list [simulate $d ${d}_rtl_ours [list $rtl/$d.v $libv]] \
             [simulate $d ${d}_rtl_kit [list $rtl/$d.v $rtl/fa_kit.v]]
    } {0 0}
}

# the whole flow, our four designs (this is the slow part)
set t0 [clock seconds]
lassign [mezadd::run [list [info nameofexecutable] [file join $here .. block flow.tcl] {*}$designs] \
    [file join [mezadd::block::root] flow.log]] flow_code flow_log
puts "block flow: [expr {[clock seconds] - $t0}] s, exit $flow_code"
puts [join [lsearch -all -inline -glob [split $flow_log \n] {\[block\]*}] \n]

proc result {d} {
    set p [file join [mezadd::block::root] $d result.tcl]
    if {![file exists $p]} { return [dict create error "no result file"] }
    return [slurp $p]
}
proc results_dir {d} {
    return [file join [mezadd::block::root] $d results ihp-sg13g2 [dict get [mezadd::block::config $d] BLOCK_NICK] base]
}
proc lyrdb_items {d} {
    set r [result $d]
    if {[dict exists $r error]} { return "not run: [dict get $r error]" }
    set dbs [glob -nocomplain -directory [file join [mezadd::block::root] $d signoff drc] *.lyrdb]
    if {![llength $dbs]} { return "no lyrdb" }
    set n 0
    foreach db $dbs { incr n [regexp -all {<item>} [slurp $db]] }
    return $n
}

foreach d $designs {
    test block-$d-finished "$d: the flow ran to the end" {
        set r [result $d]
        expr {[dict exists $r error] ? [dict get $r error] : "ok"}
    } ok
    test block-$d-sim "$d: synthesized and routed netlists simulated exact (Icarus, lib/mezadd.v + kit Verilog)" {
        set r [result $d]
        if {[dict exists $r error]} { return [dict get $r error] }
        list [dict get $r sim_synth errors] [expr {[dict get $r sim_synth vectors] > 250}] \
             [dict get $r sim_routed errors] [expr {[dict get $r sim_routed vectors] > 250}]
    } {0 1 0 1}
    test block-$d-drc "$d: zero items in the run_drc.py lyrdb (full rule set, no density), no crash" {
        set r [result $d]
        list [lyrdb_items $d] [expr {[dict exists $r drc crashed] ? [dict get $r drc crashed] : "n/a"}]
    } {0 0}
    test block-$d-lvs "$d: KLayout LVS PASS against write_cdl, transistor counts equal" {
        set r [result $d]
        if {[dict exists $r error]} { return [dict get $r error] }
        set log [slurp [dict get $r lvs log]]
        list [regexp {Comparison mode: PASS} $log] \
            [expr {[dict get $r lvs devices_layout] == [dict get $r lvs devices_schematic]
                   && [dict get $r lvs devices_schematic] > 1000}]
    } {1 1}
    test block-$d-loads "$d: the load on every output pin of our cells is measured (routed parasitics), each above 0" {
        set r [result $d]
        if {[dict exists $r error]} { return [dict get $r error] }
        set ours 0
        dict for {m n} [dict get $r cells] { if {$m in $mezadd::block::macros} { incr ours $n } }
        set ls [dict get $r loads]
        list [expr {[llength $ls] >= 2 * $ours && $ours > 0}] [llength [lmap l $ls {expr {[lindex $l 2] > 0 ? [continue] : $l}}]]
    } {1 0}
    test block-$d-slack "$d: worst setup and hold slack >= 0 at typ and at slow (routed parasitics)" {
        set r [result $d]
        if {[dict exists $r error]} { return [dict get $r error] }
        mezadd::block::slack_fails $r
    } {}
}

# Full adders of the plain RTL that synthesis must map onto our cells (Yosys 0.69 with
# block/synth/lcu_ripple.v): add8's eight bits; a * b of 4 and 8 bits as measured
# (the multiplier's other adders have a constant input, half adders, which stay kit logic).
set fa_expect {add8 8 mul4 4 add16 16 add4x8 7}
foreach d $ours_designs {
    test block-$d-fa "$d: synthesis mapped the RTL's full adders onto our cells, and they are routed" {
        set r [result $d]
        if {[dict exists $r error]} { return [dict get $r error] }
        set n [mezadd::block::dsum [dict get $r fa_synth]]
        list [expr {$n >= [dict get $fa_expect $d]}] [expr {[mezadd::block::dsum [dict get $r fa_routed]] == $n}]
    } {1 1}
}

test block-cells "every macro of lib/cells.tcl (every cell, drive and carry variant) is in a routed block" {
    set used {}
    foreach d $ours_designs {
        set v [file join [results_dir $d] 6_final.v]
        if {[file exists $v]} { lappend used {*}[dict keys [mezadd::block::cell_counts $v]] }
    }
    set missing {}
    foreach c $mezadd::block::macros {
        if {$c ni $used} { lappend missing $c }
    }
    set missing
} {}

test block-kit-only "the twins (ORFS synthesis) hold only kit cells, and compute a + b / a * b (Icarus)" {
    set bad {}
    foreach d {add8_kit mul4_kit add16_kit add4x8_kit} {
        lassign [mezadd::block::synth $d [file join $sim twin_$d]] code net
        if {$code != 0 || ![file exists $net]} { lappend bad "$d: synthesis failed (exit $code)"; continue }
        set cells [dict keys [mezadd::block::cell_counts $net]]
        if {![llength $cells]} { lappend bad "$d: no cells" }
        foreach m $cells { if {![string match sg13g2_* $m]} { lappend bad $d:$m } }
        set top [dict get [mezadd::block::config $d] BLOCK_TOP]
        set e [simulate $top ${d}_twin [list $net {*}$kitv]]
        if {$e != 0} { lappend bad "$d: simulation $e" }
    }
    set bad
} {}

# --- planted faults -------------------------------------------------------------------------

test block-sim-fault-model "a full-adder model with a wrong SUM fails the synthesized add16's simulation" {
    set net [file join [results_dir add16] 1_2_yosys.v]
    if {![file exists $net]} { return "no synthesized add16" }
    set good [slurp $libv]
    # the first model (mirror28_x1_even): SUM = A ^ B instead of A ^ B ^ CIN
    set i [string first "xor (SUM, A, B, CIN);" $good]
    if {$i < 0} { return "no SUM primitive in lib/mezadd.v" }
    set bad [file join $sim mezadd_badsum.v]
    spit $bad [string replace $good $i [expr {$i + 20}] "xor (SUM, A, B);"]
    list [simulate add16 add16_goodsum [list $net {*}$kitv $libv]] \
         [expr {[simulate add16 add16_badsum [list $net {*}$kitv $bad]] > 0}]
} {0 1}

test block-sim-fault-removed "the synthesized add16 with our full adders removed is caught (count and simulation)" {
    set net [file join [results_dir add16] 1_2_yosys.v]
    if {![file exists $net]} { return "no synthesized add16" }
    # drop every instance of our cells: "  mirror28_... name (" up to its ");"
    regsub -all -lineanchor {^\s*mirror28_\w+\s+\S+\s*\([^;]*\);} [slurp $net] {} cut
    set bad [file join $sim add16_nofa.v]
    spit $bad $cut
    list [expr {[mezadd::block::dsum [mezadd::block::fa_counts $net]] > 0}] \
         [mezadd::block::dsum [mezadd::block::fa_counts $bad]] \
         [expr {[simulate add16 add16_nofa [list $bad {*}$kitv $libv]] > 0}]
} {1 0 1}

test block-sim-fault-techmap "a wrong techmap (SUM and COUT swapped) through ORFS's synthesis fails simulation" {
    set map [slurp [file join $here .. block synth fa_map.v]]
    set n_ [regsub -all {\.SUM\(Y\[i\]\), \.COUT\(X\[i\]\)} $map {.SUM(X[i]), .COUT(Y[i])} bad]
    set badmap [file join $sim fa_map_bad.v]
    spit $badmap $bad
    lassign [mezadd::block::synth mul4 [file join $sim badmap] ADDER_MAP_FILE=$badmap] code net
    if {$code != 0 || ![file exists $net]} { return "synthesis with the wrong map failed (exit $code)" }
    list $n_ [expr {[mezadd::block::dsum [mezadd::block::fa_counts $net]] > 0}] \
         [expr {[simulate mul4 mul4_badmap [list $net {*}$kitv $libv]] > 0}]
} {4 1 1}

test block-lvs-fault "the routed mul4 (LVS PASS) with two of our cells' A and B swapped fails LVS" {
    set r [result mul4]
    if {[dict exists $r error]} { return [dict get $r error] }
    set sign [file join [mezadd::block::root] mul4 signoff]
    set net [slurp [file join $sign mul4_lvs.cdl]]
    # in the top subckt, the first two instance lines of our full adders: A and B are their
    # first two nets (block/cdl.tcl orders the pins as lib/mezadd.lef: A B ...)
    set n 0
    set out {}
    set intop 0
    foreach l [split $net \n] {
        if {[regexp -nocase {^\.subckt\s+mul4\s} $l]} { set intop 1 }
        if {$intop && $n < 2 && [regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(.*\smirror28_\S+)\s*$} $l -> i a b rest]} {
            set l "$i $b $a $rest"; incr n
        }
        lappend out $l
    }
    set bad [file join $sign fault_lvs.cdl]
    spit $bad [join $out \n]
    set gds [file join [results_dir mul4] 6_final.gds]
    set f [mezadd::block::lvs $gds mul4 $bad [file join $sign fault_lvs]]
    list $n [dict get $r lvs pass] [dict get $f pass]
} {2 1 0}

# the slack verdict at its edge: 0 ns passes; -0.001 ns fails, in each of the four terms alone
# (the other three passing), and a missing term fails
set slack0 [dict create sta_typ {setup 0.0 hold 0.0} sta_slow {setup 0.0 hold 0.0}]
test block-slack-edge "slack verdict: every term at 0 ns passes, each term alone at -0.001 ns fails, a missing term fails" {
    set out [list [mezadd::block::slack_fails $slack0]]
    foreach corner {typ slow} {
        foreach kind {setup hold} {
            set c $slack0
            lappend out [mezadd::block::slack_fails [dict set c sta_$corner $kind -0.001]]
        }
    }
    lappend out [mezadd::block::slack_fails [dict remove $slack0 sta_slow]]
} [list {} {{typ setup -0.001}} {{typ hold -0.001}} {{slow setup -0.001}} {{slow hold -0.001}} {{slow setup missing} {slow hold missing}}]

test block-drc-count "a lyrdb with items counts as errors (the counter is not blind)" {
    set dir [file join [mezadd::block::root] fake_drc]
    file mkdir $dir
    spit [file join $dir x.lyrdb] "<report-database><items>\n<item>\n<tags/>\n<category>'M2.b'</category>\n</item>\n<item>\n<tags />\n<category>'pSD.b'</category>\n</item>\n</items></report-database>\n"
    set n 0
    foreach db [glob -directory $dir *.lyrdb] { incr n [regexp -all {<item>} [slurp $db]] }
    set n
} 2

test block-drc-crash "a deck run that crashes every time (a missing GDS) is run mezadd::drc::attempts times and stays a crash, never a pass" {
    set dir [file join [mezadd::block::root] fake_crash]
    file delete -force $dir
    set r [mezadd::block::drc [file join $dir missing.gds] missing [file join $dir run]]
    list [dict get $r crashed] [dict get $r retried] [dict get $r ok] \
        [lmap i {1 2 3} { file isdirectory [file join $dir run.crashed$i] }]
} [list 1 [expr {$mezadd::drc::attempts - 1}] 0 [lmap i {1 2 3} { expr {$i < $mezadd::drc::attempts} }]]

cleanupTests
