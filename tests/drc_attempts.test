# drc_attempts.test -- the crash count of the kit's DRC deck at its edge (flow/drc.tcl attempts,
# and block/signoff.tcl, which counts the same runs): a deck that crashes attempts - 1 times and
# then ends gives its verdict; one that crashes attempts times is an error (block: a crash, never
# ok). No clock is involved. The crashes are planted by this test: it replaces, in its own
# interpreter, the proc that runs the deck once (mezadd::drc::KlayoutOnce) by a stub that fails
# its first N calls, and restores it after each case.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow drc.tcl]
source [file join $here .. block signoff.tcl]
set tmp [mezadd::build_dir drc_attempts]
set n $mezadd::drc::attempts
rename mezadd::drc::KlayoutOnce KlayoutOnce_real

# The deck stubbed: its first `fails` runs crash, the later ones end clean (0 items); like the real
# one, each run empties and makes its folder first. Counts its runs in ::runs.
proc stub {fails} {
    set ::runs 0; set ::fails $fails
    proc ::mezadd::drc::KlayoutOnce {gds top dir mp} {
        incr ::runs
        file delete -force $dir; file mkdir $dir
        if {$::runs <= $::fails} { error "run_drc.py failed on $top (exit 139, no merged *_full.lyrdb): see $dir/run.log" }
        return [dict create errors 0 by_rule {} lyrdb [file join $dir x_full.lyrdb] log [file join $dir run.log]]
    }
}

test attempts-inside "flow/drc.tcl: attempts - 1 crashes, then a clean run: the verdict, after attempts runs" -body {
    stub [expr {$n - 1}]
    set r [mezadd::drc::klayout x.gds x [file join $tmp inside]]
    list [dict get $r errors] [dict get $r attempts] $::runs
} -result [list 0 $n $n]
test attempts-first "flow/drc.tcl: no crash: the verdict after one run" -body {
    stub 0
    set r [mezadd::drc::klayout x.gds x [file join $tmp first]]
    list [dict get $r errors] [dict get $r attempts] $::runs
} -result [list 0 1 1]
test attempts-past "flow/drc.tcl: attempts crashes: an error naming the last run, no run more" -body {
    stub $n
    list [catch {mezadd::drc::klayout x.gds x [file join $tmp past]} e] [string match "*run $n of $n: no more runs*" $e] $::runs
} -result [list 1 1 $n]
test block-attempts-inside "block sign-off: attempts - 1 crashes, then a clean run: ok, not a crash, retried attempts - 1" -body {
    stub [expr {$n - 1}]
    set dir [file join $tmp block_inside]
    file delete -force {*}[glob -nocomplain $dir*]
    set r [mezadd::block::drc x.gds x $dir]
    list [dict get $r ok] [dict get $r crashed] [dict get $r retried] $::runs
} -result [list 1 0 [expr {$n - 1}] $n]
test block-attempts-past "block sign-off: attempts crashes: a crash, never ok, retried attempts - 1, no run more" -body {
    stub $n
    set dir [file join $tmp block_past]
    file delete -force {*}[glob -nocomplain $dir*]
    set r [mezadd::block::drc x.gds x $dir]
    list [dict get $r ok] [dict get $r crashed] [dict get $r retried] $::runs
} -result [list 0 1 [expr {$n - 1}] $n]

rename mezadd::drc::KlayoutOnce {}
rename KlayoutOnce_real mezadd::drc::KlayoutOnce
cleanupTests
