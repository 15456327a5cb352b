# rules.test -- verdicts that do not depend on the machine, read from the product's sources
# (flow/, block/, tech/, the Makefile, .ci/run):
#   - no wall-clock limit: no `timeout` command, no Tcl `after N` wait, no Python sleep, alarm or
#     subprocess timeout (a crashed tool is run again a stated number of times, flow/drc.tcl);
#   - no fault injector: no proc or def named after a fault, damage or plant (faults are planted
#     by the tests, on copies: tests/faults/);
#   - no switch of the environment but the stated ones (a switch could build a fault or reuse a
#     stale result): the product reads only MEZADD_BUILD (the build folder), MEZADD_LOAD_FF and
#     MEZADD_DEFER_KIT (the sizing loop's candidates), MEZADD_TIMES (the test runner's time table),
#     MEZADD_BLOCK_JOBS (blocks run at once), and the block Makefiles' MEZADD_ROOT/VIEWS/LEF/MACROS
#     and MEZADD_MODE/ADDER (a run's synthesis mode and lookahead, each a reported column);
#     two other names are no switch: MEZADD_FA_X2 (a Verilog define of block/synth/fa_map_x2.v) and
#     MEZADD_DRC/MEZADD_WHY (the markers of Magic's DRC log, flow/magic.tcl).
# Each rule has a planted case: a copy of a real source with one offending line added is flagged.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root flow env.tcl]
set tmp [mezadd::build_dir rules_test]

set allowed_env {MEZADD_BUILD MEZADD_LOAD_FF MEZADD_DEFER_KIT MEZADD_TIMES MEZADD_BLOCK_JOBS
                 MEZADD_ROOT MEZADD_VIEWS MEZADD_LEF MEZADD_MACROS MEZADD_MODE MEZADD_ADDER
                 MEZADD_FA_X2 MEZADD_DRC MEZADD_WHY}

proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# The product's sources: every file under flow/, block/ and tech/ (not block/rtl, tb: Verilog
# designs and benches), the Makefile and .ci/run.
proc sources {root} {
    set out [list [file join $root Makefile] [file join $root .ci run]]
    foreach d {flow block tech} {
        foreach f [glob -nocomplain -directory [file join $root $d] -types f *] { lappend out $f }
        foreach sub [glob -nocomplain -directory [file join $root $d] -types d *] {
            if {[file tail $sub] in {rtl tb}} continue
            foreach f [glob -nocomplain -directory $sub -types f *] { lappend out $f }
        }
    }
    return [lsort $out]
}

# Findings of one file: a list of "rule file:line text".
proc scan_file {path} {
    global allowed_env
    set out {}; set n 0
    foreach l [split [slurp $path] \n] {
        incr n
        set code [regsub {(^|\s)#.*$} $l ""]
        set at "[file tail $path]:$n [string trim $l]"
        if {[regexp {(^|[\[\s;|"\{])timeout\s+(-|\d)} $code]} { lappend out "clock $at" }
        if {[regexp {(^|[\[\s;\{])after\s+\d} $code]} { lappend out "clock $at" }
        if {[regexp {time\.sleep|signal\.alarm|timeout\s*=} $code]} { lappend out "clock $at" }
        if {[regexp -nocase {^\s*(proc|def)\s+(\S*(::|_))?(fault|damage|plant)} $code]} { lappend out "fault $at" }
        foreach {- v} [regexp -all -inline {(MEZADD_[A-Z0-9_]+)} $code] {
            if {$v ni $allowed_env} {
                lappend out "switch $at"
            }
        }
    }
    return $out
}

test rules-product "no wall-clock limit, fault injector or unstated switch in flow/, block/, tech/, the Makefile, .ci/run" {
    set out {}
    foreach f [sources $root] { lappend out {*}[scan_file $f] }
    set out
} {}

test rules-sources "the scan reads the product: drc.tcl, sweep.tcl, block/flow.tcl and .ci/run among its files" {
    set names [lmap f [sources $root] {file tail $f}]
    lmap n {drc.tcl sweep.tcl flow.tcl signoff.tcl abut.tcl run Makefile targets.tcl} { expr {$n in $names} }
} {1 1 1 1 1 1 1 1}

# planted: a copy of flow/drc.tcl with one offending line each, flagged by the rule it breaks
set planted {
    clock  {    lassign [mezadd::run [list timeout 1800 $mezadd::python $deck]] code log}
    clock  {    after 1100}
    clock  {    subprocess.run(cmd, timeout=300)}
    fault  {proc mezadd::drc::plant_nwell {gds} { return $gds }}
    fault  {def damage_copy(src, out):}
    switch {    if {[info exists ::env(MEZADD_BLOCK_REUSE)]} { return $old }}
}
set i 0
foreach {rule line} $planted {
    incr i
    test rules-planted-$i "planted: a copy of flow/drc.tcl with \"[string trim $line]\" is flagged ($rule)" {
        set p [file join $tmp planted_$i.tcl]
        set f [open $p w]; puts $f "[slurp [file join $root flow drc.tcl]]\n$line"; close $f
        lsort -unique [lmap x [scan_file $p] {lindex $x 0}]
    } $rule
}
test rules-planted-clean "the same copy without an added line is not flagged (the planted cases are the line)" {
    set p [file join $tmp planted_0.tcl]
    set f [open $p w]; puts $f [slurp [file join $root flow drc.tcl]]; close $f
    scan_file $p
} {}

cleanupTests
