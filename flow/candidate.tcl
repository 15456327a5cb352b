# candidate.tcl -- one sizing candidate through the real pipeline, in its own process.
#
#   tclsh flow/candidate.tcl CELL W1 W2 ...
# Builds the even slice only, runs Magic DRC, run_drc.py, extraction, netgen and KLayout LVS,
# and the extracted-netlist bench at tt and ss; writes result.tcl in $MEZADD_BUILD (set by
# flow/sweep.tcl to the candidate's own folder). A candidate whose layout cannot be built
# (a width the template cannot hold) is recorded as such; any other failure is an exit 2
# with the message, and the sweep records it and goes on.

#
# With MEZADD_DEFER_KIT=1 (flow/sweep.tcl), the kit's two decks are left to the sweep: run_drc.py,
# which it runs once over many candidates (mezadd::drc::batch), and the KLayout LVS deck; the
# result says drc_deferred 1 and klvs_deferred 1 until then (a screened candidate: Magic DRC,
# netgen LVS, extraction and the benches done).

source [file join [file dirname [info script]] cell.tcl]

set vector [lassign $argv cell]
set out [file join $::env(MEZADD_BUILD) result.tcl]
# MEZADD_LOAD_FF: the bench's load on SUM and COUT (fF), a drive's load (flow/sweep.tcl -load)
if {[info exists ::env(MEZADD_LOAD_FF)] && $::env(MEZADD_LOAD_FF) ne ""} {
    set mezadd::cell::bench_opts [list -load_fF $::env(MEZADD_LOAD_FF)]
}
set defer [expr {[info exists ::env(MEZADD_DEFER_KIT)] && $::env(MEZADD_DEFER_KIT) eq "1"}]
if {$defer} { set mezadd::cell::klayout_lvs 0 }
if {[catch {mezadd::cell::check $cell $vector [expr {$defer ? {lvs sim} : {drc lvs sim}}] {even}} res]} {
    mezadd::write_atomic $out "[list set result [dict create cell $cell vector $vector failed $res]]\n"
    puts stderr "candidate $cell {$vector}: $res"
    exit 0
}
dict unset res layout
if {$defer} { dict set res drc_deferred 1 }
mezadd::write_atomic $out "[list set result $res]\n"
exit 0
