# sweep_bench.tcl -- `make bench`: speed of the sizing loop, not a test. Runs a fresh quick
# sweep of one topology in a scratch build folder and reports candidates per minute and
# where the time goes (the stages of flow/cell.tcl, summed over the candidates).
#
#   tclsh flow/sweep_bench.tcl ?CELL?      (default mirror28)

source [file join [file dirname [info script]] sweep.tcl]

set cell [expr {[llength $argv] ? [lindex $argv 0] : "mirror28"}]
set ::env(MEZADD_BUILD) [mezadd::path build bench_sweep]
file delete -force $::env(MEZADD_BUILD)
set t0 [clock milliseconds]
set s [mezadd::sweep::main -cells $cell -quick 1 -reports $::env(MEZADD_BUILD)]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set n [dict get $s candidates]
set stages [dict create]
foreach r [dict get $s cells $cell rows] {
    set rf [mezadd::path build sweep $cell [lindex $r 0] result.tcl]
    if {![file exists $rf]} { continue }
    source $rf
    if {[dict exists $result times]} { dict for {k v} [dict get $result times] { dict incr stages $k $v } }
}
# the reference candidate (mirror28 default) is part of the run too
set total 0
dict for {k v} $stages { incr total $v }
puts [format "sweep bench: %s, %d candidates in %.1f s wall on %s parallel jobs: %.1f candidates/min" \
    $cell $n $wall [expr {max(1, [exec nproc] / 2)}] [expr {60.0 * $n / $wall}]]
puts "time per stage, summed over the candidates of $cell (s):"
dict for {k v} $stages {
    puts [format "  %-8s %7.1f  %4.0f %%" $k [expr {$v / 1000.0}] [expr {$total ? 100.0 * $v / $total : 0}]]
}
