# sweep_bench.tcl -- `make bench`: speed of the sizing loop, not a test. Runs a fresh sweep of
# one topology in a scratch build folder, the loop's own work in its own batches (the coarse
# phase, `levels` levels and the default vector, then `iters` descent steps of up to one
# candidate per group and direction), and reports candidates per minute and where the time goes
# (the stages of flow/cell.tcl, summed over the candidates).
#
#   tclsh flow/sweep_bench.tcl ?CELL? ?LEVELS? ?ITERS?   (default mirror28 4 1)
#
# Writes reports/bench.md: the figures and "evaluation / simulation: R", the loop's whole
# evaluation (every stage, the kit decks' batches shared out evenly) over its simulations alone
# (the extracted tt and ss benches), summed over the candidates of one run (target loop_cost).

source [file join [file dirname [info script]] sweep.tcl]

lassign [concat $argv [lrange {mirror28 4 1} [llength $argv] end]] cell levels iters
set ::env(MEZADD_BUILD) [mezadd::path build bench_sweep]
file delete -force $::env(MEZADD_BUILD)
set t0 [clock milliseconds]
set s [mezadd::sweep::main -cells $cell -levels $levels -iters $iters -reports $::env(MEZADD_BUILD)]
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
set sim [expr {[dict exists $stages sim] ? [dict get $stages sim] : 0}]
if {$sim <= 0} { puts stderr "sweep bench: no simulation time recorded"; exit 2 }
set ratio [expr {double($total) / $sim}]
puts [format "evaluation / simulation: %.2f" $ratio]
set out [list "# Sizing loop speed (\`make bench\`, flow/sweep_bench.tcl)" "" \
    [format "One fresh sweep of %s (%d coarse levels and the default, %d descent step(s): the loop's own batches) on %s parallel jobs: %d candidates in %.1f s wall, %.1f candidates/min (wall times depend on the machine's load; the ratio below is from one run)." \
        $cell $levels $iters [expr {max(1, [exec nproc] / 2)}] $n $wall [expr {60.0 * $n / $wall}]] "" \
    "| stage | s (summed over the candidates) | % |" "|---|---|---|"]
dict for {k v} $stages {
    lappend out [format "| %s | %.1f | %.0f |" $k [expr {$v / 1000.0}] [expr {$total ? 100.0 * $v / $total : 0}]]
}
set nver 0
foreach r [dict get $s cells $cell rows] { if {[dict get [lindex $r 1] status] eq "ok"} { incr nver } }
lappend out "" [format "evaluation / simulation: %.2f (all stages / the extracted tt and ss benches). Every candidate is laid out, checked by Magic DRC, extracted, compared by netgen and simulated at tt and ss; the kit's run_drc.py and KLayout LVS run once over the candidates that win or stand on the Pareto front (and the reference): %d of %d here, each deck's time shared out evenly among them; the others are reported as screened, never as passing." $ratio $nver $n] ""
set f [open [mezadd::path reports bench.md] w]; puts $f [join $out \n]; close $f

