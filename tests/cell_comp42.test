# cell_comp42.test -- the 4:2 compressor slice (two mirror28 adders, cells/comp42) end to end from
# source: both DRCs and both LVS tools on both variants (the schematic is hierarchical, the layout
# flat), the abutment array and a 4-bit compressor row (COUT into the next bit's CIN) through both
# DRCs and both LVS tools, all 32 rows after extraction at tt and ss with full swing, and planted
# faults: s1 (FA1's sum into FA2) cut, and X1 swapped with X4 (the compressor is not symmetric in
# them: COUT = maj(X1, X2, X3) does not see X4).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set res [mezadd::cell::check comp42]
proc r {args} { dict get $::res {*}$args }
common_checks $res 56

foreach kind {pex rc} {
    foreach c {tt ss} {
        test comp42-sim-$kind-$c "extracted ($kind) netlist at $c: all 32 rows right (161 vectors, every single-input toggle), full swing" {
            list [r sim $kind $c rows_ok] [dict size [r sim $kind $c row_levels]] [r sim $kind $c vectors] \
                [lindex [r sim $kind $c swing_verdict] 0]
        } {1 32 161 ok}
    }
}
# Stated bounds, same run: extraction makes the cell slower than its schematic, by less than 60 %;
# COUT passes one adder, SUM two, so COUT is the faster output.
foreach c {tt ss} {
    test comp42-delay-$c "at $c: extracted worst delay 1.0x to 1.6x the schematic's; COUT faster than CARRY faster than SUM" {
        set a [r sim pex $c d_worst_ps]; set b [r sim pre $c d_worst_ps]
        list [expr {$a > $b && $a < 1.6 * $b}] \
            [expr {[r sim pex $c d_cout_ps] < [r sim pex $c d_carry_ps] && [r sim pex $c d_carry_ps] < [r sim pex $c d_sum_ps]}]
    } {1 1}
}
test comp42-report {the report states the three outputs' delays and all 32 rows} {
    set p [mezadd::report::write $res "" [mezadd::path build comp42 report.md]]
    set f [open $p]; set text [read $f]; close $f
    list [regexp {\| SUM ps \| CARRY ps \| COUT ps \|} $text] [regexp {extracted C \| ss 1.08 V 125 C \| 32/32 ok} $text]
} {1 1}

# planted fault: the Via1 that joins s1's strap (FA1's SUM inverter, junction r14) to FA2's
# A track t2 removed: FA2 loses its input, both LVS tools must fail
set vc [mezadd::faults::via_cut $res [dict get $res layout even xref r14] [mezadd::template::y t2] via_s1]
test fault-comp42-s1 {s1 cut between the adders: both LVS tools fail} {
    list [dict get $vc netgen] [dict get $vc klayout]
} {0 0}

# planted fault: X1 and X4 swapped on the extracted netlist's ports: the rows must fail
set pex [r even extracted pex]
set f [open $pex]; set t [read $f]; close $f
# (the body's nets, not the .subckt line: the bench connects ports by name)
set lines [split $t \n]
set hdr [lsearch -regexp -nocase $lines {^\.subckt\s+comp42_even\s}]
set n 0
set lines [lmap l $lines {
    if {[string match -nocase .subckt* $l] || [llength $l] < 2} { set l } else {
        # the nodes only (Magic also names a device X1): the card name is kept
        set rest [lrange $l 1 end]
        incr n [regsub -all {\mX1\M} $rest @SWAP@ rest]; regsub -all {\mX4\M} $rest X1 rest
        concat [lindex $l 0] [string map {@SWAP@ X4} $rest]
    }
}]
if {$hdr < 0 || !$n} { error "no comp42_even subckt with X1 in its body in $pex" }
set t [join $lines \n]
set swp [file join [mezadd::build_dir comp42 faults] comp42_even_swapped.spice]
set f [open $swp w]; puts -nonewline $f $t; close $f
set sr [mezadd::bench::run $swp comp42_even -corner tt -tag swapped]
test fault-comp42-swap {X1 and X4 swapped: the 32-row check fails at tt} {
    list [dict get $sr rows_ok] [expr {[llength [dict get $sr failing_rows]] > 0}]
} {0 1}
cleanupTests
