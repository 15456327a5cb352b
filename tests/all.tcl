# all.tcl -- run every tests/*.test file in its own tclsh and add up tcltest's totals.
#
#   tclsh tests/all.tcl ?pattern?      (pattern: glob on file names, default *.test)
# Files run in parallel, as many at once as `nproc` says (the slow cell checks dominate),
# each with its own build folder (build/tests/<file>/, via MEZADD_BUILD).
# Prints each file's output and tcltest summary and a closing "N passed, N failed" line; a
# file that dies without a summary counts as one failure. Exit status 1 when anything failed.

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs]} { set jobs 1 }
set queue [lsort [glob -directory $here $pattern]]
set running [dict create]
set passed 0; set failed 0
set t00 [clock seconds]

proc finish {f out t0} {
    global passed failed
    puts "== [file tail $f] ([expr {[clock seconds] - $t0}] s)"
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr failed $fl
    } else {
        puts "[file tail $f]: no tcltest summary (crashed?) -- counted as 1 failure"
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
puts "all tests: [expr {[clock seconds] - $t00}] s on $jobs parallel jobs"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
