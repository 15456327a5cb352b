# all.tcl -- run every tests/*.test file in its own tclsh and add up tcltest's totals.
#
#   tclsh tests/all.tcl ?pattern?      (pattern: glob on file names, default *.test)
# Prints each file's tcltest summary and a closing "N passed, N failed" line; a file that
# dies without a summary counts as one failure. Exit status 1 when anything failed.

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set passed 0; set failed 0; set skipped 0
foreach f [lsort [glob -directory $here $pattern]] {
    set t0 [clock seconds]
    puts "== [file tail $f]"; flush stdout
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr failed $fl; incr skipped $s
    } else {
        puts "[file tail $f]: no tcltest summary (crashed?) -- counted as 1 failure"
        incr failed
    }
    puts "== [file tail $f]: [expr {[clock seconds] - $t0}] s"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
