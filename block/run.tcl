# run.tcl -- one run of one block: a design (block/<design>/config.mk) in one synthesis mode at
# one clock period through OpenROAD-flow-scripts on ihp-sg13g2, then STA with the routed
# parasitics, and for a full run the simulations, the power from the testbench's activity and
# the kit's DRC and LVS. block/flow.tcl schedules the runs.
#
# A run is a dict (a "spec"):
#   design   block/<design>/ (ours) or block/<design>_kit/ (the kit-only twin): the base name
#   kit      0 ours, 1 the twin
#   mode     ours: tree or area (block/common.mk, MEZADD_MODE); the twin: kit
#   adder    ks or bk (MEZADD_ADDER): the lookahead of the carry-propagate adders
#   period   the clock period, ns (a copy of block/constraint.sdc with that literal)
#   full     1: every stage; 0: ORFS and STA only (a bisection step), finished later if kept
# Everything is written under [mezadd::block::root] (build/block/, or $MEZADD_BUILD/block):
#   views/ lef/                      our macros' layouts and CDL (once per make block)
#   <folder>/<mode>_<adder>_<period>/  ORFS WORK_HOME (logs/ objects/ results/ reports/),
#                                    constraint.sdc, signoff/, result.tcl (a Tcl dict)
#
# Parameters
#   period0   the clock of every design unless bisected, ns (block/constraint.sdc)

source [file join [file dirname [file normalize [info script]]] signoff.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval mezadd::block {
    variable here [file dirname [file normalize [info script]]]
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

# The clock period of block/constraint.sdc (its `set clk_period` literal).
proc mezadd::block::sdc_period {} {
    variable here
    if {![regexp -line {^set clk_period\s+([0-9.]+)\s*$} [slurp [file join $here constraint.sdc]] -> p]} {
        error "block/constraint.sdc: no literal `set clk_period <ns>` line"
    }
    return $p
}

namespace eval mezadd::block {
    # every macro of the library, and the static full adders a $fa may become
    variable macros [lib_macros]
    variable fa_macros [lib_macros $fa_topology]
    variable period0 [sdc_period]
}

proc mezadd::block::say {msg} { puts "\[block\] $msg"; flush stdout }

# Read a config.mk's BLOCK_TOP / BLOCK_NICK / BLOCK_KIT.
proc mezadd::block::config {folder} {
    variable here
    set cfg [file join $here $folder config.mk]
    if {![file exists $cfg]} { error "no design $folder ($cfg)" }
    set d [dict create config $cfg]
    foreach l [split [slurp $cfg] \n] {
        if {[regexp {^(BLOCK_TOP|BLOCK_NICK|BLOCK_KIT)\s*=\s*(\S+)} $l -> k v]} { dict set d $k $v }
    }
    return $d
}

# A spec with its defaults; the folder of its design and its run folder.
proc mezadd::block::spec {design kit args} {
    variable period0
    set s [dict create design $design kit $kit mode [expr {$kit ? "kit" : "tree"}] adder ks \
        period $period0 full 1]
    set s [dict merge $s $args]
    dict set s period [format %.2f [dict get $s period]]
    return $s
}
proc mezadd::block::folder {s} {
    return [expr {[dict get $s kit] ? "[dict get $s design]_kit" : [dict get $s design]}]
}
proc mezadd::block::run_dir {s} {
    return [file join [root] [folder $s] "[dict get $s mode]_[dict get $s adder]_[dict get $s period]"]
}
proc mezadd::block::label {s} {
    return "[folder $s] [dict get $s mode] [dict get $s adder] [dict get $s period] ns"
}

# The result dict of a run, or an error dict when it has none.
proc mezadd::block::result {s} {
    set p [file join [run_dir $s] result.tcl]
    if {![file exists $p]} { return [dict create spec $s error "not run (no $p)"] }
    return [slurp $p]
}
proc mezadd::block::save {s r} {
    set f [open [file join [run_dir $s] result.tcl] w]; puts $f $r; close $f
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

# block/constraint.sdc with the period p as its literal (ORFS derives abc's delay target from
# that line), written to file out.
proc mezadd::block::write_sdc {p out} {
    variable here
    set t [regsub -line {^set clk_period\s+\S+} [slurp [file join $here constraint.sdc]] "set clk_period $p"]
    set f [open $out w]; puts -nonewline $f $t; close $f
    return $out
}

# The make variables of a spec's ORFS run.
proc mezadd::block::make_vars {s work} {
    variable orfs
    variable macros
    set cfg [config [folder $s]]
    set v [list DESIGN_CONFIG=[dict get $cfg config] WORK_HOME=$work FLOW_HOME=$orfs \
        MEZADD_ADDER=[dict get $s adder] SDC_FILE=[write_sdc [dict get $s period] [file join $work constraint.sdc]]]
    if {![dict get $s kit]} { lappend v MEZADD_MODE=[dict get $s mode] "MEZADD_MACROS=$macros" }
    # OpenROAD's threads: the run's share of the cores (do_run), not every core per run
    variable threads
    if {[info exists threads]} { lappend v NUM_CORES=$threads }
    return $v
}

# OpenROAD-flow-scripts, the whole flow to 6_final, in the run's folder.
proc mezadd::block::orfs {s views} {
    variable orfs
    set work [run_dir $s]
    file delete -force $work
    file mkdir $work
    set cmd [list make -f [file join $orfs Makefile] {*}[make_vars $s $work]]
    if {![dict get $s kit]} {
        lappend cmd MEZADD_VIEWS=[dict get $views gdsdir] MEZADD_LEF=[dict get $views lef]
    }
    set env [list env PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) FLOW_HOME=$orfs]
    lassign [mezadd::run [list {*}$env {*}$cmd] [file join $work orfs.log]] code log
    set res [results_dir $s]
    if {$code != 0 || ![file exists [file join $res 6_final.gds]]} {
        set why [lsearch -all -inline -regexp [split $log \n] {ERROR|Error}]
        error "ORFS failed for [label $s] (exit $code): [join [lrange $why 0 5] { | }]; log [file join $work orfs.log]"
    }
    return $res
}
proc mezadd::block::results_dir {s} {
    set nick [dict get [config [folder $s]] BLOCK_NICK]
    return [file join [run_dir $s] results ihp-sg13g2 $nick base]
}

# ORFS's synthesis only (make synth) of a spec in the folder work, with extra make variables.
# Returns {exit-code synthesized-netlist}.
proc mezadd::block::synth {s work args} {
    variable orfs
    set cfg [config [folder $s]]
    file delete -force $work
    file mkdir $work
    lassign [mezadd::run [list env PDK=ihp-sg13g2 PDK_ROOT=$::env(PDK_ROOT) FLOW_HOME=$orfs \
        make -f [file join $orfs Makefile] {*}[make_vars $s $work] {*}$args synth] \
        [file join $work orfs.log]] code
    return [list $code [file join $work results ihp-sg13g2 [dict get $cfg BLOCK_NICK] base 1_2_yosys.v]]
}

# Metrics of the final stage (ORFS's 6_report.json) as a flat dict.
proc mezadd::block::metrics {s} {
    set nick [dict get [config [folder $s]] BLOCK_NICK]
    set t [slurp [file join [run_dir $s] logs ihp-sg13g2 $nick base 6_report.json]]
    set m [dict create]
    foreach {- k v} [regexp -all -inline {"([^"]+)":\s*([-0-9.eE+]+)} $t] { dict set m $k $v }
    return $m
}

# Worst setup and hold slack and setup TNS at one corner with the routed parasitics (OpenSTA in
# OpenROAD). extra: more STA lines (their output is in the returned log text).
proc mezadd::block::sta {res libs dir tag {extra ""}} {
    set tcl [file join $dir sta_$tag.tcl]
    set f [open $tcl w]
    foreach l $libs { puts $f "read_liberty {$l}" }
    puts $f "read_db {[file join $res 6_final.odb]}"
    puts $f "read_sdc {[file join $res 6_final.sdc]}\nread_spef {[file join $res 6_final.spef]}"
    puts $f "puts \"MZ setup \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\""
    puts $f "puts \"MZ hold \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\""
    puts $f "puts \"MZ tns \[sta::format_time \[sta::total_negative_slack_cmd max\] 4\]\""
    puts $f "report_checks -path_delay max -format full_clock_expanded -digits 3\nreport_checks -path_delay min -digits 3"
    puts $f $extra
    puts $f exit
    close $f
    lassign [mezadd::run [list openroad -no_init -exit $tcl] [file join $dir sta_$tag.log]] code log
    if {![regexp {MZ setup (\S+)} $log -> setup] || ![regexp {MZ hold (\S+)} $log -> hold]
        || ![regexp {MZ tns (\S+)} $log -> tns]} {
        error "STA ($tag) failed: [string range $log end-600 end]"
    }
    return [dict create setup $setup hold $hold tns $tns log [file join $dir sta_$tag.log] text $log]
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

# OpenSTA lines that read a VCD of the testbench (its scope tb/dut) and print the total power.
proc mezadd::block::PowerScript {vcd scope} {
    return [join [list "read_vcd -scope {$scope} {$vcd}" "report_power -digits 6"] \n]
}

# The total power (W) of report_power's "Total" row in a log, and how many pins read_vcd
# annotated (none: the VCD's scope did not match the netlist, an error).
proc mezadd::block::power_of {log} {
    if {![regexp {Annotated (\d+) pin activities} $log -> n] || $n == 0} {
        error "read_vcd annotated no pin of the routed netlist"
    }
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $log -> p] || ![string is double -strict $p]} {
        error "no Total row in report_power"
    }
    return [list $p $n]
}

# The timing verdict of a block's result dict: the terms that fail, "<corner> <setup|hold>
# <slack>", each slack at the given corners that is below 0 ns (worst slack, routed
# parasitics); empty when every term holds. A term missing from the result fails, never passes.
proc mezadd::block::slack_fails {r {corners {typ slow}}} {
    set out {}
    foreach corner $corners {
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

# Icarus Verilog: the testbench block/tb/tb_<top>.v (vectors against the arithmetic of the RTL)
# on `files` (a netlist and its cell models, or the RTL), clock period `period` ns; with a vcd
# path, the design's switching is dumped there. Returns dict ok errors vectors log; ok needs
# the testbench's own "N vectors, 0 errors" line.
proc mezadd::block::simulate {top files dir tag {period ""} {vcd ""}} {
    variable here
    variable period0
    if {$period eq ""} { set period $period0 }
    file mkdir $dir
    set vvp [file join $dir $tag.vvp]
    set logf [file join $dir $tag.log]
    set tb [file join $here tb tb_$top.v]
    lassign [mezadd::run [list iverilog -g2012 -Ptb_$top.HALF=[expr {$period / 2.0}] -o $vvp $tb {*}$files] $logf] code log
    if {$code != 0} {
        return [dict create ok 0 errors "compile failed" vectors 0 log $logf]
    }
    lassign [mezadd::run [list vvp -n $vvp {*}[expr {$vcd eq "" ? "" : "+vcd=$vcd"}]] $logf] code log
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

proc mezadd::block::libs {s corner} {
    set libs [list [kit_libs $corner]]
    if {![dict get $s kit]} { lappend libs [mezadd::path lib mezadd_$corner.lib] }
    return $libs
}

# Stages 1 and 2 of a run: ORFS, the netlists' counts, STA at typ and slow. Writes result.tcl.
proc mezadd::block::route_run {s views p} {
    variable macros
    set t0 [clock seconds]
    say "$p: ORFS"
    set res [orfs $s $views]
    set r [dict create spec $s top [dict get [config [folder $s]] BLOCK_TOP] time_orfs [expr {[clock seconds] - $t0}]]
    set m [metrics $s]
    foreach {k key} {
        cell_area finish__design__instance__area__stdcell core_area finish__design__core__area
        die_area finish__design__die__area power_typ finish__power__total
        instances finish__design__instance__count util finish__design__instance__utilization
    } {
        dict set r $k [expr {[dict exists $m $key] ? [dict get $m $key] : "n/a"}]
    }
    set counts [cell_counts [file join $res 6_final.v]]
    dict set r cells $counts
    dict set r macros_used [lmap x $macros { if {![dict exists $counts $x]} continue; set x }]
    set synth [file join $res 1_2_yosys.v]
    dict set r fa_synth [fa_counts $synth]
    dict set r fa_routed [fa_counts [file join $res 6_final.v]]
    dict set r depth [tree_depth [slurp $synth] [join $macros |]]
    say "$p: STA typ and slow (routed parasitics)"
    set sign [file join [run_dir $s] signoff]
    file mkdir $sign
    foreach c {typ slow} {
        # the loads on our macros' outputs, once (at typ)
        set extra [expr {![dict get $s kit] && $c eq "typ" ? [LoadScript [join $macros |]] : ""}]
        set st [sta $res [libs $s $c] $sign $c $extra]
        if {$extra ne ""} { dict set r loads [loads_of [dict get $st text]] }
        dict set r sta_$c [dict remove $st text]
    }
    dict set r time_route [expr {[clock seconds] - $t0}]
    save $s $r
    return $r
}

# Stages 3 to 6 of a run whose ORFS results exist: the synthesized and routed netlists
# simulated (the routed one dumping its switching), the power at typ from that activity, LVS
# and DRC. Updates result.tcl. mp: DRC threads.
proc mezadd::block::finish_run {s views p mp} {
    variable macros
    set r [result $s]
    if {[dict exists $r error]} { error [dict get $r error] }
    set t0 [clock seconds]
    set top [dict get $r top]
    set res [results_dir $s]
    set sign [file join [run_dir $s] signoff]
    set ours [expr {![dict get $s kit]}]

    say "$p: synthesized and routed netlists simulated (Icarus), power from the routed netlist's activity"
    set models [kit_verilog]
    if {$ours} { lappend models [mezadd::path lib mezadd.v] }
    set per [dict get $s period]
    set vcd [file join $sign sim routed.vcd]
    dict set r sim_synth [simulate $top [list [file join $res 1_2_yosys.v] {*}$models] [file join $sign sim] synth $per]
    dict set r sim_routed [simulate $top [list [file join $res 6_final.v] {*}$models] [file join $sign sim] routed $per $vcd]
    if {[file exists $vcd]} {
        set st [sta $res [libs $s typ] $sign power [PowerScript $vcd tb_$top/dut]]
        lassign [power_of [dict get $st text]] pw n
        dict set r power_activity $pw
        dict set r power_pins $n
        file delete $vcd
    } else {
        dict set r power_activity "n/a (no VCD)"
    }

    say "$p: routed netlist (write_cdl), KLayout LVS (kit deck, deep)"
    set kitcdl [mezadd::kit_path libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set masters [list $kitcdl]
    if {$ours} { lappend masters [dict get $views cdl] }
    set top_cdl [write_cdl [file join $res 6_final.odb] $masters [file join $sign $top.cdl]]
    set lvsnet [file join $sign ${top}_lvs.cdl]
    set f [open $lvsnet w]
    foreach x [list {*}$masters $top_cdl] { puts $f [slurp $x] }
    close $f
    set gds [file join $res 6_final.gds]
    dict set r lvs [lvs $gds $top $lvsnet [file join $sign lvs]]
    set ext [lindex [glob -nocomplain -directory [file join $sign lvs] *_extracted.cir] 0]
    dict set r cell_shorts [expr {$ext eq "" ? {} : [cell_shorts $ext $top "^([join $macros |])\$"]}]

    say "$p: KLayout DRC (run_drc.py --no_density, full rule set)"
    # a crash is run again (signoff.tcl: mezadd::drc::attempts runs in all) and is never a pass
    set d [drc $gds $top [file join $sign drc] $mp]
    if {[dict get $d retried]} { say "$p: run_drc.py crashed [dict get $d retried] time(s) before this verdict" }
    dict set r drc $d
    dict set r time_finish [expr {[clock seconds] - $t0}]
    dict set r full 1
    save $s $r
    return $r
}

# One line on a finished run.
proc mezadd::block::summary {r} {
    set t "[dsum [dict get $r fa_synth]] full adders (depth [dict get $r depth]),\
        slack typ [dict get $r sta_typ setup] slow [dict get $r sta_slow setup] ns"
    if {[dict exists $r full]} {
        append t ", simulation [expr {[dict get $r sim_synth ok] && [dict get $r sim_routed ok] ? "ok" : "FAIL"}],\
            DRC [dict get $r drc count] items, LVS [expr {[dict get $r lvs ok] ? "PASS" : "FAIL"}]"
    }
    return $t
}

# A run as the scheduler's child does it: route (fresh 1, or no routed result of this spec
# yet), then finish when the spec is full. The failure is recorded as the result (the report
# shows why), never skipped. mp: the run's share of the cores (OpenROAD's and the DRC's threads).
# Returns the result dict.
proc mezadd::block::do_run {s views p mp fresh} {
    variable threads $mp
    set r [dict create spec $s]
    if {[catch {
        if {$fresh || [dict exists [set r [result $s]] error]} { set r [route_run $s $views $p] }
        if {[dict get $s full] && ![dict exists $r full]} { set r [finish_run $s $views $p $mp] }
    } err]} {
        say "$p: FAILED: $err"
        set r [dict create spec $s error $err]
        file mkdir [run_dir $s]
        save $s $r
        return $r
    }
    say "$p: done: [summary $r]"
    return $r
}
