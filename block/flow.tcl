# flow.tcl -- the routed blocks: each design through OpenROAD-flow-scripts on
# ihp-sg13g2, then the kit's DRC and LVS on the routed GDS, slow-corner STA, and a result file.
#
#   tclsh block/flow.tcl ?design ...?     (default: add8 add8_kit mul4 mul4_kit add16 add16_kit add4x8 add4x8_kit)
#
# Designs are the folders block/<design>/ (config.mk): add8 / mul4 / add16 / add4x8 use our
# cells, *_kit are the kit-only twins of the same RTL. The RTL is plain (a + b, a * b; add4x8
# names a row of compressors): ORFS's synthesis maps its full adders onto our cells
# (ADDER_MAP_FILE, block/synth/). Placement, power grid, CTS and routing are ORFS's own,
# without hooks. The synthesized and the routed netlists are simulated (Icarus, block/tb/)
# with our cells' models (lib/mezadd.v) and the kit's. $MEZADD_BLOCK_JOBS designs run at once
# (default 2, each in its own tclsh: flow.tcl --one). Everything is written under
# [mezadd::path build block] (build/block/, or $MEZADD_BUILD/block in the tests):
#   views/            our macros' layouts (flow/views.tcl run with MEZADD_BUILD=views/)
#   lef/              our macros' CDL (block/cdl.tcl)
#   <design>/         ORFS WORK_HOME (logs/ objects/ results/ reports/), signoff/, result.tcl
# result.tcl is a Tcl dict (read by block/report.tcl and tests/block.test).
# Needs lib/mezadd_typ.lib and lib/mezadd_slow.lib for the designs with our cells.

source [file join [file dirname [file normalize [info script]]] signoff.tcl]

namespace eval mezadd::block {
    variable here [file dirname [file normalize [info script]]]
    variable designs {add8 add8_kit mul4 mul4_kit add16 add16_kit add4x8 add4x8_kit}
    # the topology of the static full adders block/synth/fa_map.v maps a $fa onto
    variable fa_topology mirror28
    variable orfs [expr {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne "" ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
}

proc mezadd::block::root {} { return [mezadd::path build block] }

# Our macros: both carry variants of every cell of lib/cells.tcl (name_even, name_odd); with
# a topology, only its cells'.
proc mezadd::block::lib_macros {{topology ""}} {
    set i [interp create -safe]
    interp invokehidden $i source [mezadd::path lib cells.tcl]
    set cells [$i eval {set cells}]
    interp delete $i
    set out {}
    foreach {name topo vec} $cells {
        if {$topology eq "" || $topo eq $topology} { lappend out ${name}_even ${name}_odd }
    }
    return $out
}

namespace eval mezadd::block {
    # every macro of the library, and the static full adders a $fa may become
    variable macros [lib_macros]
    variable fa_macros [lib_macros $fa_topology]
}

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
    file delete -force $work
    file mkdir $work
    set cmd [list make -f [file join $orfs Makefile] DESIGN_CONFIG=[dict get $cfg config] \
        WORK_HOME=$work FLOW_HOME=$orfs]
    if {![dict get $cfg BLOCK_KIT]} {
        variable macros
        lappend cmd MEZADD_VIEWS=[dict get $views gdsdir] MEZADD_LEF=[dict get $views lef] "MEZADD_MACROS=$macros"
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

# ORFS's synthesis only (make synth) of a design in its own WORK_HOME `work`, with extra make
# variables (e.g. ADDER_MAP_FILE=...). Returns {exit-code synthesized-netlist}.
proc mezadd::block::synth {design work args} {
    variable orfs
    variable macros
    set cfg [config $design]
    file delete -force $work
    file mkdir $work
    if {![dict get $cfg BLOCK_KIT]} { set args [linsert $args 0 "MEZADD_MACROS=$macros"] }
    lassign [mezadd::run [list env PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) FLOW_HOME=$orfs \
        make -f [file join $orfs Makefile] DESIGN_CONFIG=[dict get $cfg config] WORK_HOME=$work \
        FLOW_HOME=$orfs {*}$args synth] [file join $work orfs.log]] code
    return [list $code [file join $work results ihp-sg13g2 [dict get $cfg BLOCK_NICK] base 1_2_yosys.v]]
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
    # "master inst (.pin(...)" on one line (OpenROAD) or "master inst (" and the pins below (Yosys)
    foreach {- m} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+\S+\s*\((?:\s*\.|\s*$)} [slurp $verilog]] {
        if {$m in {module macromodule}} continue
        dict incr c $m
    }
    return $c
}

# Worst setup and hold slack at one corner with the routed parasitics (OpenSTA in OpenROAD).
# macros: a regexp of our macros' names; when given, the load on each of their output pins is
# measured too (wire and pins, routed parasitics): result key loads, a list of {macro pin fF}.
proc mezadd::block::sta {res top libs dir tag {macros ""}} {
    set tcl [file join $dir sta_$tag.tcl]
    set f [open $tcl w]
    foreach l $libs { puts $f "read_liberty {$l}" }
    puts $f "read_db {[file join $res 6_final.odb]}"
    puts $f "read_sdc {[file join $res 6_final.sdc]}\nread_spef {[file join $res 6_final.spef]}"
    puts $f "puts \"MZ setup \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\""
    puts $f "puts \"MZ hold \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\""
    puts $f "puts \"MZ tns \[sta::format_time \[sta::total_negative_slack_cmd max\] 4\]\""
    puts $f "report_checks -path_delay max -format full_clock_expanded -digits 3\nreport_checks -path_delay min -digits 3"
    if {$macros ne ""} { puts $f [LoadScript $macros] }
    puts $f exit
    close $f
    lassign [mezadd::run [list openroad -no_init -exit $tcl] [file join $dir sta_$tag.log]] code log
    if {![regexp {MZ setup (\S+)} $log -> setup] || ![regexp {MZ hold (\S+)} $log -> hold]
        || ![regexp {MZ tns (\S+)} $log -> tns]} {
        error "STA ($tag) failed: [string range $log end-600 end]"
    }
    set r [dict create setup $setup hold $hold tns $tns log [file join $dir sta_$tag.log]]
    if {$macros ne ""} { dict set r loads [loads_of $log] }
    return $r
}

# OpenSTA lines that print, for every output pin of an instance of the macros (a regexp), a
# marker line and the pin's net (report_net: pin and wire capacitance, fF).
proc mezadd::block::LoadScript {macros} {
    return [join [list "set_cmd_units -capacitance fF" \
        "foreach i \[get_cells *\] \{" \
        "  set ref \[get_property \$i ref_name\]" \
        "  if \{!\[regexp \{^($macros)\$\} \$ref\]\} continue" \
        "  foreach p \[get_pins -of_objects \$i -filter \"direction==output\"\] \{" \
        "    puts \"MZ load \$ref \[get_property \$p lib_pin_name\]\"" \
        "    report_net -digits 3 \[get_full_name \[get_nets -of_objects \$p\]\]" \
        "  \}" "\}"] \n]
}

# The loads of a log of LoadScript: list of {macro pin fF} (the total capacitance; of a range
# min-max, the max).
proc mezadd::block::loads_of {log} {
    set out {}; set at ""
    foreach l [split $log \n] {
        if {[regexp {^MZ load (\S+) (\S+)} $l -> ref pin]} { set at [list $ref $pin]; continue }
        if {$at ne "" && [regexp {Total capacitance:\s+(?:[-0-9.e]+-)?([-0-9.e]+)} $l -> c]} {
            lappend out [list {*}$at $c]; set at ""
        }
    }
    return $out
}

# The timing verdict of a block's result dict: the terms that fail, "<corner> <setup|hold>
# <slack>", each slack at typ and slow that is below 0 ns (worst slack, routed parasitics);
# empty when every term holds. A term missing from the result fails, never passes.
proc mezadd::block::slack_fails {r} {
    set out {}
    foreach corner {typ slow} {
        foreach kind {setup hold} {
            if {![dict exists $r sta_$corner $kind] || ![string is double -strict [dict get $r sta_$corner $kind]]} {
                lappend out "$corner $kind missing"
            } elseif {[dict get $r sta_$corner $kind] < 0} {
                lappend out "$corner $kind [dict get $r sta_$corner $kind]"
            }
        }
    }
    return $out
}

proc mezadd::block::kit_libs {corner} {
    set f [dict get {typ sg13g2_stdcell_typ_1p20V_25C.lib slow sg13g2_stdcell_slow_1p08V_125C.lib} $corner]
    return [mezadd::kit_path libs.ref sg13g2_stdcell lib $f]
}

# Functional Verilog of the kit's standard cells, for the netlist simulations.
proc mezadd::block::kit_verilog {} {
    return [list [mezadd::kit_path libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v] \
        [mezadd::kit_path libs.ref sg13g2_stdcell verilog sg13g2_udp.v]]
}

# Icarus Verilog: the testbench block/tb/tb_<top>.v (random vectors against a + b / a * b) on
# `files` (a netlist and its cell models, or the RTL). Returns dict ok errors vectors log;
# ok needs the testbench's own "N vectors, 0 errors" line.
proc mezadd::block::simulate {top files dir tag} {
    variable here
    file mkdir $dir
    set vvp [file join $dir $tag.vvp]
    set logf [file join $dir $tag.log]
    set tb [file join $here tb tb_$top.v]
    lassign [mezadd::run [list iverilog -g2012 -o $vvp $tb {*}$files] $logf] code log
    if {$code != 0} {
        return [dict create ok 0 errors "compile failed" vectors 0 log $logf]
    }
    lassign [mezadd::run [list vvp -n $vvp] $logf] code log
    if {![regexp {(\d+) vectors, (\d+) errors} $log -> nv ne]} {
        return [dict create ok 0 errors "no result" vectors 0 log $logf]
    }
    return [dict create ok [expr {$code == 0 && $ne == 0 && $nv > 0}] errors $ne vectors $nv log $logf]
}

# Our full adders in a netlist: dict macro -> count (the static ones, mapped from $fa).
proc mezadd::block::fa_counts {verilog} {
    variable fa_macros
    set c [cell_counts $verilog]
    set out [dict create]
    foreach m $fa_macros { if {[dict exists $c $m]} { dict set out $m [dict get $c $m] } }
    return $out
}

proc mezadd::block::dsum {d} {
    set n 0
    dict for {k v} $d { incr n $v }
    return $n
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
    set nst 6
    set p "$design ($step of $steps)"
    say "$p: stage [incr stage] of $nst: OpenROAD-flow-scripts"
    set res [orfs $design $cfg $views]
    dict set r time_orfs [expr {[clock seconds] - $t0}]
    set m [metrics $design $cfg]
    foreach {k key} {
        cell_area finish__design__instance__area__stdcell core_area finish__design__core__area
        die_area finish__design__die__area setup_typ finish__timing__setup__ws
        hold_typ finish__timing__hold__ws power_typ finish__power__total
        instances finish__design__instance__count util finish__design__instance__utilization
    } {
        dict set r $k [expr {[dict exists $m $key] ? [dict get $m $key] : "n/a"}]
    }
    set counts [cell_counts [file join $res 6_final.v]]
    dict set r cells $counts
    dict set r macros_used [lmap x $macros { if {![dict exists $counts $x]} continue; set x }]
    set sign [file join [root] $design signoff]
    file mkdir $sign

    say "$p: stage [incr stage] of $nst: synthesized and routed netlists simulated (Icarus)"
    set t1 [clock seconds]
    set synth [file join $res 1_2_yosys.v]
    dict set r fa_synth [fa_counts $synth]
    dict set r fa_routed [fa_counts [file join $res 6_final.v]]
    set models [kit_verilog]
    if {$ours} { lappend models [mezadd::path lib mezadd.v] }
    dict set r sim_synth [simulate $top [list $synth {*}$models] [file join $sign sim] synth]
    dict set r sim_routed [simulate $top [list [file join $res 6_final.v] {*}$models] [file join $sign sim] routed]
    dict set r time_sim [expr {[clock seconds] - $t1}]

    say "$p: stage [incr stage] of $nst: STA typ and slow (routed parasitics)"
    set t1 [clock seconds]
    set corners {typ slow}
    foreach c $corners {
        set libs [list [kit_libs $c]]
        if {$ours} { lappend libs [mezadd::path lib mezadd_$c.lib] }
        # the loads on our macros' outputs, once (at typ)
        set s [sta $res $top $libs $sign $c [expr {$ours && $c eq "typ" ? [join $macros |] : ""}]]
        if {[dict exists $s loads]} { dict set r loads [dict get $s loads]; dict unset s loads }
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
    set ext [lindex [glob -nocomplain -directory [file join $sign lvs] *_extracted.cir] 0]
    dict set r cell_shorts [expr {$ext eq "" ? {} : [cell_shorts $ext $top "^([join $macros |])\$"]}]
    dict set r time_lvs [expr {[clock seconds] - $t1}]

    say "$p: stage [incr stage] of $nst: KLayout DRC (run_drc.py --no_density, full rule set)"
    set t1 [clock seconds]
    set mp [expr {[catch {exec nproc} n] ? 1 : $n}]
    # a crash is run again (signoff.tcl: mezadd::drc::attempts runs in all) and is never a pass
    set d [drc $gds $top [file join $sign drc] $mp]
    if {[dict get $d retried]} { say "$p: run_drc.py crashed [dict get $d retried] time(s) before this verdict" }
    dict set r drc $d
    dict set r time_drc [expr {[clock seconds] - $t1}]
    dict set r time_total [expr {[clock seconds] - $t0}]
    set f [open [file join [root] $design result.tcl] w]; puts $f $r; close $f
    say "$p: done in [dict get $r time_total] s: [dsum [dict get $r fa_synth]] full adders mapped,\
        simulation synth [expr {[dict get $r sim_synth ok] ? "ok" : "FAIL"}] routed [expr {[dict get $r sim_routed ok] ? "ok" : "FAIL"}], DRC [dict get $r drc count] items\
        ([expr {[dict get $r drc ok] ? "clean" : "FAIL"}]), LVS [expr {[dict get $r lvs ok] ? "PASS" : "FAIL"}],\
        setup slack typ [dict get $r sta_typ setup] ns, slow [dict get $r sta_slow setup] ns"
    return $r
}

# One design, its failure recorded as a result (the report shows why), never skipped.
proc mezadd::block::run_one {d views i n} {
    if {[catch {run_design $d $views $i $n} r]} {
        say "$d ($i of $n): FAILED: $r"
        set cfg [config $d]
        set r [dict create design $d top [dict get $cfg BLOCK_TOP] ours [expr {![dict get $cfg BLOCK_KIT]}] error $r]
        file mkdir [file join [root] $d]
        set f [open [file join [root] $d result.tcl] w]; puts $f $r; close $f
    }
    return $r
}

# Designs run at once: $MEZADD_BLOCK_JOBS, default 2 (one design's ORFS steps, STA and
# simulations leave a second core idle much of the time; DRC uses them all).
proc mezadd::block::jobs {} {
    if {[info exists ::env(MEZADD_BLOCK_JOBS)] && [string is integer -strict $::env(MEZADD_BLOCK_JOBS)]
        && $::env(MEZADD_BLOCK_JOBS) > 0} {
        return $::env(MEZADD_BLOCK_JOBS)
    }
    return 2
}

proc mezadd::block::run {designs} {
    variable here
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
    set n [llength $designs]
    set jobs [jobs]
    if {$jobs <= 1 || $n <= 1} {
        set i 0
        return [lmap d $designs { run_one $d $views [incr i] $n }]
    }
    # each design in its own tclsh (this file with --one), $jobs at a time; their progress
    # lines are passed on as they come
    variable running [dict create]
    variable wake 0
    set queue $designs
    set i 0
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue d]
            incr i
            set ch [open "|[list [info nameofexecutable] [file join $here flow.tcl] --one $d $views $i $n] 2>@1" r]
            fconfigure $ch -blocking 0 -buffering line
            dict set running $ch $d
            fileevent $ch readable [list mezadd::block::child $ch]
        }
        vwait mezadd::block::wake
    }
    return [lmap d $designs {
        set p [file join [root] $d result.tcl]
        expr {[file exists $p] ? [slurp $p] : [dict create design $d error "no result file"]}
    }]
}

proc mezadd::block::child {ch} {
    variable running
    variable wake
    while {[gets $ch line] >= 0} { puts $line; flush stdout }
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    dict unset running $ch
    set wake 1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--one"} {
        # one design of a parallel run: --one design views i n
        lassign $argv - d views i n
        set ::env(PDK) ihp-sg13g2
        set r [mezadd::block::run_one $d $views $i $n]
        exit [dict exists $r error]
    }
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
