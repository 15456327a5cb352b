# stack.tcl -- the N-bit ripple stack of a topology: one GDS (flow/stack.py), both DRCs, and
# both LVS tools against a stack netlist made from the cell's xschem netlists (never from
# the layout): N instances of the cell, carries chained, ports A<i> B<i> S<i> CIN COUT.

source [file join [file dirname [info script]] cell.tcl]

namespace eval mezadd::stack {}

# Netlist text of the stack: the cell's sized netlist (X-cards or M-cards) plus a top subckt.
#   netlist  the cell's sized netlist;  cell  its subckt;  top  stack name;  n  bits
proc mezadd::stack::netlist {netlist cell top n} {
    set f [open $netlist]; set text [read $f]; close $f
    set ports [mezadd::bench::subckt_ports $netlist $cell]
    set tops {}
    for {set i 0} {$i < $n} {incr i} { lappend tops A$i B$i S$i }
    lappend tops CIN COUT
    if {"CLK" in [lmap p $ports {string toupper $p}]} { lappend tops CLK }
    lappend tops VDD VSS
    set out "* $n-bit ripple stack of $cell (flow/stack.tcl, from the cell's xschem netlist)\n$text\n"
    append out ".subckt $top [join $tops { }]\n"
    for {set i 0} {$i < $n} {incr i} {
        set map [dict create A A$i B B$i SUM S$i VDD VDD VSS VSS CLK CLK \
            CIN [expr {$i == 0 ? "CIN" : "c$i"}] COUT [expr {$i == $n - 1 ? "COUT" : "c[expr {$i + 1}]"}]]
        append out "X$i [join [lmap p $ports {dict get $map [string toupper $p]}] { }] $cell\n"
    }
    append out ".ends\n"
    return $out
}

# Build and verify the stack of a checked cell (result dict of mezadd::cell::check).
# Returns dict gds klayout_drc magic_drc netgen klayout_lvs devices.
proc mezadd::stack::check {res {n 4}} {
    set cell [dict get $res cell]
    set top ${cell}_stack$n
    set dir [mezadd::build_dir $cell stack]
    set gds [file join $dir $top.gds]
    lassign [mezadd::run [list $mezadd::python [mezadd::path flow stack.py] $gds $top \
        [dict get $res even gds] ${cell}_even [dict get $res odd gds] ${cell}_odd $n]] code log
    if {$code != 0} { error "stack.py failed: $log" }
    set out [dict create gds $gds]
    dict set out klayout_drc [dict get [mezadd::drc::klayout $gds $top [file join $dir drc]] errors]
    dict set out magic_drc [mezadd::magic::drc_gds $gds $top [file join $dir magic]]
    foreach kind {sim lvs} {
        set f [open [file join $dir ${top}_$kind.spice] w]
        puts $f [netlist [dict get $res netlist_$kind] $cell $top $n]
        close $f
    }
    set sp [mezadd::magic::extract_gds $gds $top [file join $dir extract]]
    set ng [mezadd::lvs::netgen $sp $top [file join $dir ${top}_sim.spice] $top [file join $dir lvs]]
    dict set out netgen [dict get $ng match]
    set k [mezadd::lvs::klayout $gds $top [file join $dir ${top}_lvs.spice] [file join $dir klvs]]
    # the schematic file holds the cell once and n instances of it
    set nd [expr {$n * [dict get $k devices_schematic]}]
    dict set out klayout_lvs [expr {[dict get $k pass] && [dict get $k devices_layout] == $nd}]
    dict set out devices [list [dict get $k devices_layout] $nd]
    return $out
}
