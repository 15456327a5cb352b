# block.test -- the routed blocks (block/flow.tcl, block/run.tcl) as CI can afford them.
#
# Synthesis (ORFS's own, make synth) of every registered design in both modes and of its twin
# with both lookaheads: our full adders counted exactly as measured, the tree depth (log depth
# in tree mode, the ripple's length in area mode), every netlist simulated exact (Icarus, the
# testbench of block/tb/ against the RTL's arithmetic, lib/mezadd.v and the kit's Verilog), the
# twins kit cells only. Routed (ORFS, no hooks, then the kit's sign-off), ours at the default
# clock: add8 in area mode (its ripple of mirror28_x2), add4x8 and add6x8 in tree mode;
# real outcomes read from the runs' own files: both netlists simulated exact, power from the
# routed netlist's own switching, zero <item>s in every DRC lyrdb (counted here), LVS
# "Comparison mode: PASS" with as many transistors extracted as the routed netlist holds, the
# load on each output of our cells, worst setup and hold slack >= 0 at typ and slow, the full
# adders routed as mapped, every macro of lib/cells.tcl routed. The comparison against the
# stronger twin at its tightest clock is make block's (reports/block.md); its logic is tested
# in tests/blockflow.test.
# Planted faults, each must be caught: a full-adder model with a wrong SUM (simulation of the
# synthesized netlist), the synthesized netlist with our full adders removed (simulation and
# the count), a wrong techmap (SUM and COUT swapped, through ORFS's own synthesis in each mode:
# simulation), the tree's map without its constant propagation and with its rule named so that
# Yosys never takes it (the count), the routed add6x8 netlist with two of our cells' A and B pins
# swapped (LVS FAIL, on a block whose own LVS passes), a lyrdb with items (counted as errors), a
# DRC run that crashes on every run (run the stated number of times, still a crash).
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
set designs $mezadd::block::designs
foreach d $designs {
    test block-rtl-$d "$d RTL with our cells' models and with the twin's models is exact" {
        list [simulate $d ${d}_rtl_ours [list $rtl/$d.v $libv]] \
             [simulate $d ${d}_rtl_kit [list $rtl/$d.v $rtl/fa_kit.v]]
    } {0 0}
}

# Synthesis of every design in both modes (ORFS's own, make synth): our full adders counted
# (exact, as measured with Yosys 0.69), the tree depth (the most of our cells on one path), the
# netlist simulated exact. Tree mode: no full adder outside a carry-save tree (add8 and add16
# are two-operand adders with a carry in: none; add4x8's final a + b: none, its depth 2 is a
# compressor's COUT into the next one's CIN and SUM); mul4, 4 x 4 bits: 3 full adders in 2
# levels (as a Dadda tree); add6x8, six rows to two: 3 levels; mac8, nine rows (eight partial
# products and the accumulator): 4 levels. Area mode: every carry-propagate adder a ripple, so
# the depth is the ripple's length (add8 8, add16 16, mac8's 20-bit final adder behind its tree).
set synth_expect {
    add8 {tree {0 0} area {8 8}}    add16 {tree {0 0} area {16 16}}
    mul4 {tree {3 2} area {5 4}}    add4x8 {tree {0 2} area {7 9}}
    mac8 {tree {49 4} area {59 16}} add6x8 {tree {31 3} area {37 9}}
}
foreach d $designs {
    foreach m {tree area} {
        test block-synth-$d-$m "$d, $m mode: full adders mapped and tree depth as measured, the synthesized netlist exact" {
            set s [mezadd::block::spec $d 0 mode $m]
            lassign [mezadd::block::synth $s [file join $sim synth_${d}_$m]] code net
            if {$code != 0 || ![file exists $net]} { return "synthesis failed (exit $code)" }
            set t [slurp $net]
            list [mezadd::block::dsum [mezadd::block::fa_counts $net]] \
                [mezadd::block::tree_depth $t [join $mezadd::block::macros |]] \
                [simulate $d ${d}_synth_$m [list $net {*}$kitv $libv]]
        } [list {*}[dict get $synth_expect $d $m] 0]
    }
}

# The routed runs of CI: ours at the default clock with the platform's lookahead; add8 in area
# mode (its ripple of mirror28_x2), add4x8 (its compressors) and add6x8 (a tree of mirror28_x1)
# in tree mode: every macro of the library in a routed block. The comparison against the twin
# (bisection, both modes at two clocks) is make block's (reports/block.md).
set ci_runs {add8:area add4x8:tree add6x8:tree}
set t0 [clock seconds]
lassign [mezadd::run [list [info nameofexecutable] [file join $here .. block flow.tcl] --ours {*}$ci_runs] \
    [file join [mezadd::block::root] flow.log]] flow_code flow_log
puts "block flow: [expr {[clock seconds] - $t0}] s, exit $flow_code"
puts [join [lsearch -all -inline -glob [split $flow_log \n] {\[block\]*}] \n]

proc ci_spec {d} {
    foreach it $::ci_runs { lassign [split $it :] x m; if {$x eq $d} { return [mezadd::block::spec $d 0 mode $m] } }
    error "$d is not routed in CI"
}
proc result {d} { return [mezadd::block::result [ci_spec $d]] }
proc results_dir {d} { return [mezadd::block::results_dir [ci_spec $d]] }
proc signoff_dir {d} { return [file join [mezadd::block::run_dir [ci_spec $d]] signoff] }
proc lyrdb_items {d} {
    set r [result $d]
    if {[dict exists $r error]} { return "not run: [dict get $r error]" }
    set dbs [glob -nocomplain -directory [file join [signoff_dir $d] drc] *.lyrdb]
    if {![llength $dbs]} { return "no lyrdb" }
    set n 0
    foreach db $dbs { incr n [regexp -all {<item>} [slurp $db]] }
    return $n
}

test block-flow-exit "the flow's exit status: 0 when every run finished" {
    set flow_code
} 0

foreach it $ci_runs {
    set d [lindex [split $it :] 0]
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
    test block-$d-power "$d: power at typ from the routed netlist's own switching (read_vcd annotated its pins), above 0" {
        set r [result $d]
        if {[dict exists $r error]} { return [dict get $r error] }
        list [expr {[dict get $r power_pins] > 100}] [expr {[dict get $r power_activity] > 0}]
    } {1 1}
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
    test block-$d-fa "$d: the routed netlist holds the full adders synthesis mapped, as many as measured" {
        set r [result $d]
        if {[dict exists $r error]} { return [dict get $r error] }
        set n [mezadd::block::dsum [dict get $r fa_synth]]
        list $n [mezadd::block::dsum [dict get $r fa_routed]]
    } [lrepeat 2 [lindex [dict get $synth_expect $d [dict get [ci_spec $d] mode]] 0]]
}

test block-cells "every macro of lib/cells.tcl (every cell, drive and carry variant) is in a routed block" {
    set used {}
    foreach it $ci_runs {
        set v [file join [results_dir [lindex [split $it :] 0]] 6_final.v]
        if {[file exists $v]} { lappend used {*}[dict keys [mezadd::block::cell_counts $v]] }
    }
    set missing {}
    foreach c $mezadd::block::macros {
        if {$c ni $used} { lappend missing $c }
    }
    set missing
} {}

# every twin with the platform's lookahead, and mul4's with Yosys's Brent-Kung too
test block-kit-only "the twins (ORFS synthesis) hold only kit cells, and compute the RTL's arithmetic (Icarus)" {
    set bad {}
    foreach d $designs {
        foreach a [expr {$d eq "mul4" ? {ks bk} : {ks}}] {
            lassign [mezadd::block::synth [mezadd::block::spec $d 1 adder $a] [file join $sim twin_${d}_$a]] code net
            if {$code != 0 || ![file exists $net]} { lappend bad "$d $a: synthesis failed (exit $code)"; continue }
            set cells [dict keys [mezadd::block::cell_counts $net]]
            if {![llength $cells]} { lappend bad "$d $a: no cells" }
            foreach m $cells { if {![string match sg13g2_* $m]} { lappend bad "$d $a: $m" } }
            set e [simulate $d ${d}_twin_$a [list $net {*}$kitv]]
            if {$e != 0} { lappend bad "$d $a: simulation $e" }
        }
    }
    set bad
} {}

# --- planted faults -------------------------------------------------------------------------

# the synthesized add6x8 of tree mode (block-synth-add6x8-tree): 31 of our full adders
set net6 [file join $sim synth_add6x8_tree results ihp-sg13g2 add6x8 base 1_2_yosys.v]

test block-sim-fault-model "a full-adder model with a wrong SUM fails the synthesized add6x8's simulation" {
    if {![file exists $net6]} { return "no synthesized add6x8" }
    set good [slurp $libv]
    # the first model (mirror28_x1_even): SUM = A ^ B instead of A ^ B ^ CIN
    set i [string first "xor (SUM, A, B, CIN);" $good]
    if {$i < 0} { return "no SUM primitive in lib/mezadd.v" }
    set bad [file join $sim mezadd_badsum.v]
    spit $bad [string replace $good $i [expr {$i + 20}] "xor (SUM, A, B);"]
    list [simulate add6x8 add6x8_goodsum [list $net6 {*}$kitv $libv]] \
         [expr {[simulate add6x8 add6x8_badsum [list $net6 {*}$kitv $bad]] > 0}]
} {0 1}

test block-sim-fault-removed "the synthesized add6x8 with our full adders removed is caught (count and simulation)" {
    if {![file exists $net6]} { return "no synthesized add6x8" }
    # drop every instance of our cells: "  mirror28_... name (" up to its ");"
    regsub -all -lineanchor {^\s*mirror28_\w+\s+\S+\s*\([^;]*\);} [slurp $net6] {} cut
    set bad [file join $sim add6x8_nofa.v]
    spit $bad $cut
    list [expr {[mezadd::block::dsum [mezadd::block::fa_counts $net6]] > 0}] \
         [mezadd::block::dsum [mezadd::block::fa_counts $bad]] \
         [expr {[simulate add6x8 add6x8_nofa [list $bad {*}$kitv $libv]] > 0}]
} {1 0 1}

# A copy of block/synth/fa_map.v with SUM and COUT swapped, through ORFS's synthesis in each
# mode: area (ADDER_MAP_FILE) and tree (SYNTH_OPERATIONS_ARGS, the copy in the map's place).
set badmap [file join $sim fa_map_bad.v]
set n_swapped [regsub -all {\.SUM\(Y\[i\]\), \.COUT\(X\[i\]\)} [slurp [file join $here .. block synth fa_map.v]] \
    {.SUM(X[i]), .COUT(Y[i])} bad]
spit $badmap $bad
proc tree_args {map {tree ""}} {
    set syn [file join $::here .. block synth]
    if {$tree eq ""} { set tree [file join $syn tree_macc.v] }
    return "SYNTH_OPERATIONS_ARGS=-extra-map $tree -extra-map $map -extra-map $mezadd::block::orfs/platforms/common/lcu_kogge_stone.v"
}
test block-sim-fault-techmap "a wrong techmap (SUM and COUT swapped) through ORFS's synthesis fails simulation, in each mode" {
    set out [list $n_swapped]
    foreach {m extra} [list area ADDER_MAP_FILE=$badmap tree [tree_args $badmap]] {
        lassign [mezadd::block::synth [mezadd::block::spec mul4 0 mode $m] [file join $sim badmap_$m] $extra] code net
        if {$code != 0 || ![file exists $net]} { lappend out "$m: synthesis failed (exit $code)"; continue }
        lappend out [expr {[mezadd::block::dsum [mezadd::block::fa_counts $net]] > 0}] \
            [expr {[simulate mul4 mul4_badmap_$m [list $net {*}$kitv $libv]] > 0}]
    }
    set out
} {4 1 1 1 1}

# block/synth/tree_macc.v damaged on copies, each through ORFS's synthesis of mac8: without the
# constant propagation (maccmap's rows mapped as they are), and with its rule named after
# Yosys's _90_macc (so Yosys never takes it). Either changes the full-adder count from 49.
set tree_src [slurp [file join $here .. block synth tree_macc.v]]
foreach {tag from to} {
    noconst {maccmap; techmap t:$fa; opt -full; extract_fa; opt_clean} {maccmap}
    order   {module _80_mezadd_macc_tree} {module _mezadd_macc_tree}
} {
    test block-tree-fault-$tag "tree_macc.v damaged ($tag) on a copy: mac8 no longer maps 49 full adders" {
        set bad [string map [list $from $to] $tree_src]
        set n [expr {$bad ne $tree_src}]
        set copy [file join $sim tree_macc_$tag.v]
        spit $copy $bad
        lassign [mezadd::block::synth [mezadd::block::spec mac8 0] [file join $sim tree_$tag] \
            [tree_args [file join $here .. block synth fa_map.v] $copy]] code net
        if {$code != 0 || ![file exists $net]} { return "synthesis failed (exit $code)" }
        set k [mezadd::block::dsum [mezadd::block::fa_counts $net]]
        list $n [expr {$k != 49}] [simulate mac8 mac8_$tag [list $net {*}$kitv $libv]]
    } {1 1 0}
}

test block-lvs-fault "the routed add6x8 (LVS PASS) with two of our cells' A and B swapped fails LVS" {
    set r [result add6x8]
    if {[dict exists $r error]} { return [dict get $r error] }
    set sign [signoff_dir add6x8]
    set net [slurp [file join $sign add6x8_lvs.cdl]]
    # in the top subckt, the first two instance lines of our full adders: A and B are their
    # first two nets (block/cdl.tcl orders the pins as lib/mezadd.lef: A B ...)
    set n 0
    set out {}
    set intop 0
    foreach l [split $net \n] {
        if {[regexp -nocase {^\.subckt\s+add6x8\s} $l]} { set intop 1 }
        if {$intop && $n < 2 && [regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(.*\smirror28_\S+)\s*$} $l -> i a b rest]} {
            set l "$i $b $a $rest"; incr n
        }
        lappend out $l
    }
    set bad [file join $sign fault_lvs.cdl]
    spit $bad [join $out \n]
    set gds [file join [results_dir add6x8] 6_final.gds]
    set f [mezadd::block::lvs $gds add6x8 $bad [file join $sign fault_lvs]]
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
