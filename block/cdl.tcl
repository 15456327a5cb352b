# cdl.tcl -- CDL of the Mezadd library macros for the block LVS.
#
#   tclsh block/cdl.tcl OUT.cdl
#   mezadd::block::cdl OUT.cdl  -> dict macro -> device count
#
# Each macro of lib/cells.tcl (name, topology, size vector) in both carry variants gets the
# sized M-card netlist of its topology's xschem schematic (mezadd::netlist::sized), with the
# subckt renamed to the macro and its pins put in the order of the macro's PINs in
# lib/mezadd.lef. Even and odd variants share one netlist: they differ only in which Metal2
# stub of the carry track is CIN and which is COUT.

source [file join [file dirname [file normalize [info script]]] .. flow netlist.tcl]

namespace eval mezadd::block {}

# Pin names of every MACRO of a LEF file, in file order: dict macro -> {pin ...}.
proc mezadd::block::lef_pins {lef} {
    set f [open $lef]; set lines [split [read $f] \n]; close $f
    set out [dict create]; set macro ""
    foreach l $lines {
        if {[regexp {^MACRO\s+(\S+)} $l -> m]} { set macro $m; dict set out $m {}; continue }
        if {[regexp {^END\s+(\S+)} $l -> m] && $m eq $macro} { set macro ""; continue }
        if {$macro ne "" && [regexp {^\s+PIN\s+(\S+)} $l -> p]} { dict lappend out $macro $p }
    }
    return $out
}

# The library cells of lib/cells.tcl: list of {name topology vector} (read in a safe interp).
proc mezadd::block::lib_cells {} {
    set i [interp create -safe]
    set f [open [mezadd::path lib cells.tcl]]; set text [read $f]; close $f
    $i eval $text
    set c [$i eval {set cells}]
    interp delete $i
    set out {}
    foreach {name topo vec} $c { lappend out [list $name $topo $vec] }
    return $out
}

# One subckt body (device lines, continuation lines joined; flat: an instance of another subckt
# of the file, as comp42's two mirror28 adders, is expanded) and its port list.
proc mezadd::block::subckt {file name} {
    set f [open $file]; set text [read $f]; close $f
    set subs [mezadd::netlist::Subckts $text]
    set key [lsearch -inline -exact -nocase [dict keys $subs] $name]
    if {$key eq ""} { error "no .subckt $name in $file" }
    set body [lmap l [mezadd::netlist::flat_cards $text $key] {if {![regexp {^[MmXxRrCcDd]} $l]} continue; set l}]
    return [list [lindex [dict get $subs $key] 0] $body]
}

proc mezadd::block::cdl {out {lef ""}} {
    if {$lef eq ""} { set lef [mezadd::path lib mezadd.lef] }
    set pins [lef_pins $lef]
    set text "* Mezadd library macros for LVS (block/cdl.tcl): sized xschem M-card netlists\n"
    set counts [dict create]
    foreach c [lib_cells] {
        lassign $c name topo vec
        lassign [mezadd::netlist::sized $topo $vec] sim lvs
        lassign [subckt $lvs $topo] ports body
        foreach v {even odd} {
            set macro ${name}_$v
            if {![dict exists $pins $macro]} { error "macro $macro of lib/cells.tcl is not in $lef" }
            set order [dict get $pins $macro]
            if {[lsort $order] ne [lsort $ports]} {
                error "pins of $macro in $lef ($order) differ from the schematic's ($ports)"
            }
            append text "\n* $macro: cells/$topo/$topo.sch, sizes $vec\n"
            append text ".SUBCKT $macro [join $order { }]\n[join $body \n]\n.ENDS $macro\n"
            dict set counts $macro [llength $body]
        }
    }
    set f [open $out w]; puts -nonewline $f $text; close $f
    return $counts
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh block/cdl.tcl OUT.cdl"; exit 2 }
    if {[catch {mezadd::block::cdl [lindex $argv 0]} m]} { puts stderr "cdl: $m"; exit 1 }
    puts "cdl: [dict size $m] macros -> [lindex $argv 0] ($m)"
}
