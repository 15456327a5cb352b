# stacks.tcl -- `make stacks`: the 4-, 8- and 16-bit ripple stacks of every full adder of the
# library (lib/cells.tcl but its composites, views::adders) and of the inverting carry chain (mirrorinv: mirror26 and mirror32
# alternating), each one GDS (flow/stack.py), both DRCs, both LVS tools against a stack
# netlist made from the cell's xschem netlist, extracted hierarchically with coupling C and
# simulated at tt and ss with the full ripple (flow/stack.tcl ripple); reports/stacks.md puts
# the ripple delay per bit beside the kit composition's CIN->COUT.
#
#   tclsh flow/stacks.tcl                    every library cell, in parallel; writes reports/stacks.md
#   tclsh flow/stacks.tcl one NAME TOPO W..  one cell (a child process): build/stacks/NAME/stacks.tcl
#   tclsh flow/stacks.tcl report             reports/stacks.md again from the last run
#
# Parameters
#   bits     the stack heights
#   per bit  the carry's marginal cost: (COUT delay of the 16-bit stack - that of the 8-bit) / 8,
#            so the first bit's input and the last bit's load cancel out

source [file join [file dirname [info script]] stack.tcl]
source [file join [file dirname [info script]] views.tcl]
source [file join [file dirname [info script]] kit.tcl]

namespace eval mezadd::stacks {
    variable bits {4 8 16}
    # the inverting carry chain: even bits, odd bits (cells/CIRCUITS.md), at their defaults
    variable chain {mirror26 mirror32}
}

# One library cell: its slices (both variants, extraction, LVS), then each stack. Returns
# dict n -> {klayout_drc magic_drc netgen klayout_lvs devices tt {ripple} ss {ripple}}.
# The inverting carry chain (name mirrorinv) alternates two cells at their default vectors.
proc mezadd::stacks::one {name topo vec} {
    variable bits
    variable chain
    if {$name eq "mirrorinv"} {
        lassign $chain t1 t2
        set res [mezadd::cell::check $t1 "" {lvs} {even odd}]
        set res2 [mezadd::cell::check $t2 "" {lvs} {even odd}]
    } else {
        set res [mezadd::cell::check $topo $vec {lvs} {even odd}]
        set res2 ""
    }
    set out [dict create]
    foreach n $bits {
        puts "\[stacks $name\] $n-bit stack: GDS, both DRCs, both LVS, extraction, ripple at tt and ss"; flush stdout
        set top [expr {$name eq "mirrorinv" ? "mirrorinv" : $topo}]_stack$n
        set st [mezadd::stack::check $res $n $res2 $top]
        set pex [mezadd::magic::extract_gds [dict get $st gds] $top [file join [file dirname [dict get $st gds]] pex$n] pex]
        set r [dict remove $st gds]
        foreach c {tt ss} { dict set r $c [mezadd::stack::ripple $pex $top $c] }
        dict set out $n $r
    }
    return $out
}

# Every library cell in its own process; returns dict name -> result of [one].
proc mezadd::stacks::Jobs {} {
    variable chain
    return [concat [mezadd::views::adders] [list [list mirrorinv [join $chain +] {}]]]
}

proc mezadd::stacks::all {} {
    set chans {}
    foreach c [Jobs] {
        lassign $c name topo vec
        set dir [mezadd::path build stacks $name]
        file delete -force $dir; file mkdir $dir
        lappend chans [list $name [open |[list env MEZADD_BUILD=$dir [info nameofexecutable] [mezadd::path flow stacks.tcl] \
            one $name $topo {*}$vec 2>@1] r]]
    }
    puts "stacks: [llength $chans] stacks in parallel, the library cells and the inverting chain (logs build/stacks/<name>/stacks.log)"
    flush stdout
    # each child's output to its log; close waits for it (the children run side by side)
    set i 0
    foreach x $chans {
        lassign $x name ch
        set log [read $ch]
        set bad [catch {close $ch} msg]
        set f [open [mezadd::path build stacks $name stacks.log] w]; puts -nonewline $f $log; close $f
        incr i
        puts "stacks: $i of [llength $chans] done ($name[expr {$bad ? ": FAILED, see its log" : ""}])"; flush stdout
    }
    return [Read]
}

# The results the children wrote: dict name -> result of [one].
proc mezadd::stacks::Read {} {
    set out [dict create]
    foreach c [Jobs] {
        set name [lindex $c 0]
        set rf [mezadd::path build stacks $name stacks.tcl]
        if {![file exists $rf]} { error "stacks: $name wrote no result: see build/stacks/$name/stacks.log" }
        source $rf
        dict set out $name $result
    }
    return $out
}

# reports/stacks.md (or path) from dict name -> result, beside the kit composition's CIN->COUT.
proc mezadd::stacks::report {results {path ""}} {
    variable bits
    set kit [dict get [mezadd::kit::measure {tt ss} "" extracted] results]
    set out [list "# Ripple stacks of the library cells" "" \
        "Written by \`make stacks\` (flow/stacks.tcl). Each stack is one GDS of the cell's slices, bits alternately the even slice and the odd one mirrored in Y onto the shared rail, each carry a Metal2 hop across it (flow/stack.py); both DRCs (run_drc.py items, Magic), both LVS tools against a stack netlist made from the cell's xschem netlist (KLayout: devices layout / schematic), extracted hierarchically with coupling C and simulated at tt and ss: 0111...1 + 0...01 (the carry ripples into the top bit) and 1...1 + 0...01 (the full ripple, COUT = 1), 10 fF on every output; delays from B0's edge (a domino: from CLK's rise). Per bit: (COUT delay of the 16-bit stack - the 8-bit one's) / 8." "" \
        [format "Kit composition's CIN->COUT (same bench, extracted, 10 fF): tt %.1f ps, ss %.1f ps." [dict get $kit tt d_cout_ps] [dict get $kit ss d_cout_ps]] "" \
        "| cell | bits | run_drc.py / Magic | netgen / KLayout LVS (devices) | tt | ss | COUT tt ps | COUT ss ps | per bit tt ps | per bit ss ps | per bit / kit tt | per bit / kit ss |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    dict for {name r} $results {
        foreach n $bits {
            set s [dict get $r $n]
            set v {}
            foreach c {tt ss} {
                set rp [dict get $s $c]
                lappend v [expr {[dict get $rp ok] ? "ok" : "WRONG: [join [dict get $rp failing] {, }]"}]
            }
            set pb {"" "" "" ""}
            if {$n == [lindex $bits end]} {
                set pb {}
                foreach c {tt ss} {
                    set a [dict get $r [lindex $bits end-1] $c]; set b [dict get $s $c]
                    if {[dict get $a ok] && [dict get $b ok] && [dict get $a d_cout_ps] ne "" && [dict get $b d_cout_ps] ne ""} {
                        lappend pb [format %.1f [expr {([dict get $b d_cout_ps] - [dict get $a d_cout_ps]) / double($n - [lindex $bits end-1])}]]
                    } else { lappend pb "no ripple" }
                }
                foreach c {tt ss} x [lrange $pb 0 1] {
                    # (format outside expr: a ternary would give 1.2 for 1.20)
                    if {[string is double -strict $x]} { lappend pb [format %.2f [expr {$x / [dict get $kit $c d_cout_ps]}]] } else { lappend pb "" }
                }
            }
            lappend out [format "| %s | %d | %s / %s | %s / %s (%s) | %s | %s | %s | %s | %s | %s | %s | %s |" $name $n \
                [dict get $s klayout_drc] [dict get $s magic_drc] [expr {[dict get $s netgen] ? "match" : "MISMATCH"}] \
                [expr {[dict get $s klayout_lvs] ? "match" : "MISMATCH"}] [join [dict get $s devices] /] {*}$v \
                [dict get $s tt d_cout_ps] [dict get $s ss d_cout_ps] {*}$pb]
        }
    }
    if {[llength [lmap {name r} $results {expr {[dict get $r [lindex $bits 0] tt clocked] ? $name : [continue]}}]]} {
        lappend out "" "A domino stack is clocked: its carry ripples during evaluation, and bit i's K = XNOR(B, CIN) changes while bit i evaluates; the failing vectors say where it goes wrong (Known limits in the README)."
    }
    lappend out ""
    set p [expr {$path eq "" ? [mezadd::path reports stacks.md] : $path}]
    set f [open $p w]; puts $f [join $out \n]; close $f
    return $p
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "one"} {
        set vec [lassign [lrange $argv 1 end] name topo]
        if {[catch {mezadd::stacks::one $name $topo $vec} r]} { puts stderr "stacks $name: $r"; exit 2 }
        set f [open [mezadd::path build stacks.tcl] w]; puts $f [list set result $r]; close $f
        exit 0
    }
    # "report": write reports/stacks.md again from the last run's results
    if {[catch {mezadd::stacks::report [expr {[lindex $argv 0] eq "report" ? [mezadd::stacks::Read] : [mezadd::stacks::all]}]} p]} {
        puts stderr "stacks: $p"; exit 2
    }
    puts "stacks: $p"
}
