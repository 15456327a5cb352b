# flow.tcl -- the routed blocks (issue 6, item 3): each design through OpenROAD-flow-scripts on
# ihp-sg13g2, then the kit's DRC and LVS on the routed GDS, slow-corner STA, and a result file.
#
#   tclsh block/flow.tcl ?design ...?     (default: add8 add8_kit mul4 mul4_kit)
#
# Designs are the folders block/<design>/ (config.mk): add8 / mul4 use our full-adder cells,
# *_kit are the kit-only twins of the same RTL. Everything is written under
# [mezadd::path build block] (build/block/, or $MEZADD_BUILD/block in the tests):
#   views/            our macros' layouts (flow/views.tcl run with MEZADD_BUILD=views/)
#   lef/              our macros' CDL (block/cdl.tcl)
#   <design>/         ORFS WORK_HOME (logs/ objects/ results/ reports/), signoff/, result.tcl
# result.tcl is a Tcl dict (read by block/report.tcl and tests/block.test).
# Needs lib/mezadd_typ.lib and lib/mezadd_slow.lib for the designs with our cells.

source [file join [file dirname [file normalize [info script]]] signoff.tcl]

namespace eval mezadd::block {
    variable here [file dirname [file normalize [info script]]]
    variable designs {add8 add8_kit mul4 mul4_kit}
    variable macros {mirror28_x1_even mirror28_x1_odd mirror28_x2_even mirror28_x2_odd
                     domino27_x1_even domino27_x1_odd}
    variable orfs [expr {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne "" ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
}

proc mezadd::block::root {} { return [mezadd::path build block] }

proc mezadd::block::say {msg} { puts "\[block\] $msg"; flush stdout }

# Read a config.mk's BLOCK_TOP / BLOCK_NICK / BLOCK_KIT.
proc mezadd::block::config {design} {
    variable here
    set cfg [file join $here $design config.mk]
    if {![file exists $cfg]} { error "no design $design ($cfg)" }
    set d [dict create config $cfg]
    foreach l [split [slurp $cfg] \n] {
        if {[regexp {^(BLOCK_TOP|BLOCK_NICK|BLOCK_KIT)\s*=\s*(\S+)} $l -> k v]} { dict set d $k $v }
    }
    return $d
}

# Our macros' layouts (per-macro GDS), the library LEF and the CDL. Returns dict.
proc mezadd::block::views {} {
    variable here
    set vb [file join [root] views]
    set lefdir [file join [root] lef]
    file mkdir $vb $lefdir
    set env [list env MEZADD_BUILD=$vb PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT)]
    lassign [mezadd::run [list {*}$env [info nameofexecutable] [mezadd::path flow views.tcl] \
        [file join $vb out]] [file join $vb views.log]] code log
    if {$code != 0} { error "flow/views.tcl failed (exit $code): [string range $log end-800 end]" }
    # the layouts must be the ones the committed LEF describes
    if {[slurp [file join $vb out mezadd.lef]] ne [slurp [mezadd::path lib mezadd.lef]]} {
        error "lib/mezadd.lef differs from the LEF regenerated from the layouts: run make views first"
    }
    set gdsdir [file join $vb views]
    # lib/mezadd.lef is the routing abstract (flow/abstract.py, run by flow/views.tcl)
    set lef [mezadd::path lib mezadd.lef]
    set cdl [file join $lefdir mezadd.cdl]
    lassign [mezadd::run [list {*}$env [info nameofexecutable] [file join $here cdl.tcl] $cdl] \
        [file join $lefdir cdl.log]] code log
    if {$code != 0} { error "block/cdl.tcl failed: $log" }
    return [dict create gdsdir $gdsdir lef $lef cdl $cdl]
}

# OpenROAD-flow-scripts, the whole flow to 6_final.
proc mezadd::block::orfs {design cfg views} {
    variable orfs
    set work [file join [root] $design]
    if {[info exists ::env(MEZADD_BLOCK_REUSE)] && [file exists [file join $work results ihp-sg13g2 [dict get $cfg BLOCK_NICK] base 6_final.gds]]} {
        # development only: keep an existing ORFS run (never set by make block or the tests)
        return [file join $work results ihp-sg13g2 [dict get $cfg BLOCK_NICK] base]
    }
    file delete -force $work
    file mkdir $work
    set cmd [list make -f [file join $orfs Makefile] DESIGN_CONFIG=[dict get $cfg config] \
        WORK_HOME=$work FLOW_HOME=$orfs]
    if {![dict get $cfg BLOCK_KIT]} {
        lappend cmd MEZADD_VIEWS=[dict get $views gdsdir] MEZADD_LEF=[dict get $views lef]
    }
    set env [list env PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) FLOW_HOME=$orfs]
    lassign [mezadd::run [list {*}$env {*}$cmd] [file join $work orfs.log]] code log
    set res [file join $work results ihp-sg13g2 [dict get $cfg BLOCK_NICK] base]
    if {$code != 0 || ![file exists [file join $res 6_final.gds]]} {
        set why [lsearch -all -inline -regexp [split $log \n] {ERROR|Error}]
        error "ORFS failed for $design (exit $code): [join [lrange $why 0 5] { | }]; log [file join $work orfs.log]"
    }
    return $res
}

# Metrics of the final stage (ORFS's 6_report.json) as a flat dict.
proc mezadd::block::metrics {design cfg} {
    set j [file join [root] $design logs ihp-sg13g2 [dict get $cfg BLOCK_NICK] base 6_report.json]
    set t [slurp $j]
    set m [dict create]
    foreach {- k v} [regexp -all -inline {"([^"]+)":\s*([-0-9.eE+]+)} $t] { dict set m $k $v }
    return $m
}

# Masters of the routed netlist: dict master -> count.
proc mezadd::block::cell_counts {verilog} {
    set c [dict create]
    foreach {- m} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+\S+\s*\(\.} [slurp $verilog]] {
        dict incr c $m
    }
    return $c
}

# Worst setup and hold slack at one corner with the routed parasitics (OpenSTA in OpenROAD).
proc mezadd::block::sta {res top libs dir tag} {
    set tcl [file join $dir sta_$tag.tcl]
    set f [open $tcl w]
    foreach l $libs { puts $f "read_liberty {$l}" }
    puts $f "read_db {[file join $res 6_final.odb]}"
    puts $f "read_sdc {[file join $res 6_final.sdc]}\nread_spef {[file join $res 6_final.spef]}"
    puts $f "puts \"MZ setup \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\""
    puts $f "puts \"MZ hold \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\""
    puts $f "report_checks -path_delay max -format full_clock_expanded -digits 3\nreport_checks -path_delay min -digits 3\nexit"
    close $f
    lassign [mezadd::run [list openroad -no_init -exit $tcl] [file join $dir sta_$tag.log]] code log
    if {![regexp {MZ setup (\S+)} $log -> setup] || ![regexp {MZ hold (\S+)} $log -> hold]} {
        error "STA ($tag) failed: [string range $log end-600 end]"
    }
    return [dict create setup $setup hold $hold log [file join $dir sta_$tag.log]]
}

proc mezadd::block::kit_libs {corner} {
    set f [dict get {typ sg13g2_stdcell_typ_1p20V_25C.lib slow sg13g2_stdcell_slow_1p08V_125C.lib} $corner]
    return [mezadd::kit_path libs.ref sg13g2_stdcell lib $f]
}

# One design, every stage; writes <design>/result.tcl. step/steps for the progress lines.
proc mezadd::block::run_design {design views {step 1} {steps 1}} {
    variable macros
    set cfg [config $design]
    set top [dict get $cfg BLOCK_TOP]
    set ours [expr {![dict get $cfg BLOCK_KIT]}]
    file delete [file join [root] $design result.tcl]
    if {$ours} {
        foreach c {typ slow} {
            if {![file exists [mezadd::path lib mezadd_$c.lib]]} {
                error "lib/mezadd_$c.lib is missing: the blocks with our cells need the characterized Liberty"
            }
        }
    }
    set r [dict create design $design top $top ours $ours]
    set t0 [clock seconds]
    set stage 0
    set nst 5
    set p "$design ($step of $steps)"
    say "$p: stage [incr stage] of $nst: OpenROAD-flow-scripts"
    set res [orfs $design $cfg $views]
    dict set r time_orfs [expr {[clock seconds] - $t0}]
    set m [metrics $design $cfg]
    foreach {k key} {
        cell_area finish__design__instance__area__stdcell core_area finish__design__core__area
        die_area finish__design__die__area setup_typ finish__timing__setup__ws
        hold_typ finish__timing__hold__ws power_typ finish__power__total
        instances finish__design__instance__count
    } {
        dict set r $k [expr {[dict exists $m $key] ? [dict get $m $key] : "n/a"}]
    }
    set counts [cell_counts [file join $res 6_final.v]]
    dict set r cells $counts
    dict set r macros_used [lmap x $macros { if {![dict exists $counts $x]} continue; set x }]
    set sign [file join [root] $design signoff]
    file mkdir $sign

    say "$p: stage [incr stage] of $nst: STA typ and slow (routed parasitics)"
    set t1 [clock seconds]
    set corners {typ slow}
    foreach c $corners {
        set libs [list [kit_libs $c]]
        if {$ours} { lappend libs [mezadd::path lib mezadd_$c.lib] }
        set s [sta $res $top $libs $sign $c]
        dict set r sta_$c $s
    }
    dict set r time_sta [expr {[clock seconds] - $t1}]

    say "$p: stage [incr stage] of $nst: routed netlist (write_cdl)"
    set kitcdl [mezadd::kit_path libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set masters [list $kitcdl]
    if {$ours} { lappend masters [dict get $views cdl] }
    set top_cdl [write_cdl [file join $res 6_final.odb] $masters [file join $sign $top.cdl]]
    set lvsnet [file join $sign ${top}_lvs.cdl]
    set f [open $lvsnet w]
    foreach x [list {*}$masters $top_cdl] { puts $f [slurp $x] }
    close $f

    say "$p: stage [incr stage] of $nst: KLayout LVS (kit deck, deep)"
    set t1 [clock seconds]
    set gds [file join $res 6_final.gds]
    dict set r lvs [lvs $gds $top $lvsnet [file join $sign lvs]]
    dict set r time_lvs [expr {[clock seconds] - $t1}]

    say "$p: stage [incr stage] of $nst: KLayout DRC (run_drc.py --no_density, full rule set)"
    set t1 [clock seconds]
    set mp [expr {[catch {exec nproc} n] ? 1 : $n}]
    set d [drc $gds $top [file join $sign drc] $mp]
    # one retry on a crash (run_drc.py exits 11 now and then); a crash is never a pass
    if {[dict get $d crashed]} {
        say "$p: run_drc.py crashed (exit [dict get $d exit]); retrying once"
        set d [drc $gds $top [file join $sign drc] $mp]
    }
    dict set r drc $d
    dict set r time_drc [expr {[clock seconds] - $t1}]
    dict set r time_total [expr {[clock seconds] - $t0}]
    set f [open [file join [root] $design result.tcl] w]; puts $f $r; close $f
    say "$p: done in [dict get $r time_total] s: DRC [dict get $r drc count] items\
        ([expr {[dict get $r drc ok] ? "clean" : "FAIL"}]), LVS [expr {[dict get $r lvs ok] ? "PASS" : "FAIL"}],\
        setup slack typ [dict get $r sta_typ setup] ns, slow [dict get $r sta_slow setup] ns"
    return $r
}

proc mezadd::block::run {designs} {
    set ::env(PDK) ihp-sg13g2
    file mkdir [root]
    set need_views 0
    foreach d $designs {
        if {![dict get [config $d] BLOCK_KIT]} { set need_views 1 }
    }
    set views {}
    if {$need_views} {
        say "views: our macros' layouts, CDL"
        set views [views]
    }
    set i 0
    set out {}
    set failed 0
    foreach d $designs {
        incr i
        if {[catch {run_design $d $views $i [llength $designs]} r]} {
            # a design that breaks is recorded as broken (the report shows why), never skipped
            say "$d ($i of [llength $designs]): FAILED: $r"
            set cfg [config $d]
            set r [dict create design $d top [dict get $cfg BLOCK_TOP] ours [expr {![dict get $cfg BLOCK_KIT]}] error $r]
            file mkdir [file join [root] $d]
            set f [open [file join [root] $d result.tcl] w]; puts $f $r; close $f
            incr failed
        }
        lappend out $r
    }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set designs [expr {[llength $argv] ? $argv : $mezadd::block::designs}]
    set t0 [clock seconds]
    if {[catch {mezadd::block::run $designs} m]} {
        puts stderr "block: $m"
        exit 1
    }
    set broken [llength [lmap r $m { if {![dict exists $r error]} continue; set r }]]
    mezadd::block::say "all: [llength $designs] designs in [expr {[clock seconds] - $t0}] s, $broken did not finish"
    exit [expr {$broken > 0}]
}
