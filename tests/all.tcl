# all.tcl -- run every tests/*.test file in its own tclsh and add up tcltest's totals.
#
#   tclsh tests/all.tcl ?pattern? ?dir?   (pattern: glob on file names, default *.test;
#                                          dir: folder of the files, default tests/)
# Files run in parallel, as many at once as `nproc` says (the slow cell checks dominate),
# each with its own build folder (build/tests/<file>/, via MEZADD_BUILD).
# Prints each file's output and tcltest summary and a closing "N passed, N failed" line; a
# file that dies without a summary counts as one failure, and every skipped test counts as a
# failure (a check that did not run proves nothing): the file is named. Exit status 1 when
# anything failed.

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs]} { set jobs 1 }
set dir [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : $here}]
set queue [lsort [glob -nocomplain -directory $dir $pattern]]
if {![llength $queue]} { puts "no test file matches $dir/$pattern"; puts "0 passed, 1 failed"; exit 1 }
# the longest files start first, so that on 2 cores they do not end the run alone
set slow {liberty.test block.test abut.test stacks.test cell_domino27.test cell_mirror28.test cell_comp42.test cell_gdi10.test cell_serf10.test stack_inv.test}
set queue [concat [lmap n $slow {set p [file join $dir $n]; if {$p ni $queue} continue; set p}] \
                  [lmap p $queue {if {[file tail $p] in $slow} continue; set p}]]
set running [dict create]
set passed 0; set failed 0
set t00 [clock seconds]
set times {}
set failures {}

proc finish {f out t0} {
    global passed failed
    set secs [expr {[clock seconds] - $t0}]
    lappend ::times [list [file tail $f] $secs]
    puts "== [file tail $f] ($secs s)"
    puts $out
    # every failed test's name and the first lines of its report, repeated before the totals
    set seen {}
    foreach {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $out] {
        if {$name in $seen} continue
        lappend seen $name
        set i [string first $line $out]
        set rest [lrange [split [string range $out [expr {$i + [string length $line]}] end] \n] 1 8]
        set rest [lmap l $rest {if {[string match "==== Contents*" $l] || [string trim $l] eq ""} continue; string trim $l}]
        lappend ::failures "[file tail $f] $name: [join $rest { | }]"
    }
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr failed $fl
        if {$s > 0} {
            puts "[file tail $f]: $s test(s) skipped -- each counted as a failure (nothing may be skipped)"
            lappend ::failures "[file tail $f]: $s test(s) skipped"
            incr failed $s
        }
    } else {
        puts "[file tail $f]: no tcltest summary (crashed?) -- counted as 1 failure"
        lappend ::failures "[file tail $f]: no tcltest summary (crashed?): [string range [string trim $out] end-300 end]"
        incr failed
    }
    flush stdout
}

proc done {ch} {
    global running
    append ::buf($ch) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    catch {close $ch}
    lassign [dict get $running $ch] f t0
    dict unset running $ch
    finish $f $::buf($ch) $t0
    set ::wake 1
}

while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        set queue [lassign $queue f]
        set ::env(MEZADD_BUILD) [file join [file dirname $here] build tests [file rootname [file tail $f]]]
        set ch [open |[list [info nameofexecutable] $f 2>@1] r]
        fconfigure $ch -blocking 0
        set ::buf($ch) ""
        dict set running $ch [list $f [clock seconds]]
        fileevent $ch readable [list done $ch]
        puts "-- started [file tail $f]"; flush stdout
    }
    vwait ::wake
}
set total [expr {[clock seconds] - $t00}]
puts "all tests: $total s on $jobs parallel jobs"
puts "stage times (s): [join [lmap x [lsort -integer -decreasing -index 1 $::times] {join $x =}] {, }]"
# MEZADD_TIMES=<file>: also write the stage times as a Markdown table (reports/stage_times.md)
if {[info exists ::env(MEZADD_TIMES)] && $::env(MEZADD_TIMES) ne ""} {
    set fh [open $::env(MEZADD_TIMES) w]
    puts $fh "# Test stage times\n\nOne run of \`make test\` (tests/all.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
        $jobs parallel jobs (nproc = $jobs); each test file runs in its own tclsh, wall time from its start\
        to its end (files overlap). Total wall time $total s; $passed passed, $failed failed.\n"
    puts $fh "| test file | wall s |\n|---|---|"
    foreach x [lsort -integer -decreasing -index 1 $::times] { puts $fh "| [lindex $x 0] | [lindex $x 1] |" }
    close $fh
}
if {[llength $::failures]} {
    puts "failures ([llength $::failures]):"
    foreach x $::failures { puts "  [string range $x 0 400]" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
