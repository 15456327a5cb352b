# block.test -- the routed blocks (block/flow.tcl): add8 and mul4 with our full adders and their
# kit-only twins through OpenROAD-flow-scripts, then the kit's sign-off on the routed GDS.
#
# Real outcomes, read from the run's own files: zero <item>s in every DRC lyrdb (counted here,
# not taken from the flow's summary), LVS "Comparison mode: PASS" with as many transistors
# extracted as the routed netlist holds, every library cell of lib/cells.tcl (both variants)
# instantiated in the routed netlists, worst setup and hold slack >= 0 at typ (OpenSTA on the
# routed netlist with its SPEF). Before that, the RTL is simulated against a + b / a * b with
# our cells' Verilog models and with the twin's models.
# Planted faults, each must be caught: a full-adder model with a wrong SUM (simulation), the
# routed netlist with two of our cells' A and B pins swapped (LVS FAIL), a lyrdb with items
# (counted as errors).
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. block flow.tcl]
source [file join $here .. block cdl.tcl]

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

set sim [file join [mezadd::block::root] sim]
file mkdir $sim

# iverilog + vvp; returns the testbench's "N errors" count (or the compile/run error)
proc simulate {name tb files} {
    set vvp [file join $::sim $name.vvp]
    lassign [mezadd::run [list iverilog -g2012 -o $vvp $tb {*}$files]] code log
    if {$code != 0} { return "compile failed: $log" }
    lassign [mezadd::run [list vvp -n $vvp]] code log
    if {![regexp {vectors, (\d+) errors} $log -> n]} { return "no result: $log" }
    return $n
}

set rtl [file join $here .. block rtl]
set tbd [file join $here .. block tb]
set libv [mezadd::path lib mezadd.v]
foreach d {add8 mul4} {
    test block-rtl-$d "$d RTL with our cells' models and with the twin's models is exact" {
        list [simulate ${d}_ours $tbd/tb_$d.v [list $rtl/$d.v $libv]] \
             [simulate ${d}_kit $tbd/tb_$d.v [list $rtl/$d.v $rtl/fa_kit.v]]
    } {0 0}
}
test block-rtl-fault "a full adder with a wrong SUM is caught by the RTL simulation" {
    set bad [file join $sim fa_bad.v]
    spit $bad [string map {"assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule\nmodule mirror28_x1_odd"
                          "assign SUM = A ^ B; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule\nmodule mirror28_x1_odd"} [slurp $rtl/fa_kit.v]]
    expr {[slurp $bad] ne [slurp $rtl/fa_kit.v] && [simulate add8_bad $tbd/tb_add8.v [list $rtl/add8.v $bad]] > 0}
} 1

# the whole flow, all four designs (this is the slow part)
set t0 [clock seconds]
lassign [mezadd::run [list [info nameofexecutable] [file join $here .. block flow.tcl]] \
    [file join [mezadd::block::root] flow.log]] flow_code flow_log
puts "block flow: [expr {[clock seconds] - $t0}] s, exit $flow_code"
puts [join [lsearch -all -inline -glob [split $flow_log \n] {\[block\]*}] \n]

proc result {d} {
    set p [file join [mezadd::block::root] $d result.tcl]
    if {![file exists $p]} { return [dict create error "no result file"] }
    return [slurp $p]
}
proc lyrdb_items {d} {
    set r [result $d]
    if {[dict exists $r error]} { return "not run: [dict get $r error]" }
    set dbs [glob -nocomplain -directory [file join [mezadd::block::root] $d signoff drc] *.lyrdb]
    if {![llength $dbs]} { return "no lyrdb" }
    set n 0
    foreach db $dbs { incr n [regexp -all {<item>} [slurp $db]] }
    return $n
}

foreach d {add8 add8_kit mul4 mul4_kit} {
    test block-$d-finished "$d: the flow ran to the end" {
        set r [result $d]
        expr {[dict exists $r error] ? [dict get $r error] : "ok"}
    } ok
    test block-$d-drc "$d: zero items in the run_drc.py lyrdb (full rule set, no density), no crash" {
        set r [result $d]
        list [lyrdb_items $d] [expr {[dict exists $r drc crashed] ? [dict get $r drc crashed] : "n/a"}]
    } {0 0}
    test block-$d-lvs "$d: KLayout LVS PASS against write_cdl, transistor counts equal" {
        set r [result $d]
        if {[dict exists $r error]} { return [dict get $r error] }
        set log [slurp [dict get $r lvs log]]
        list [regexp {Comparison mode: PASS} $log] \
            [expr {[dict get $r lvs devices_layout] == [dict get $r lvs devices_schematic]
                   && [dict get $r lvs devices_schematic] > 1000}]
    } {1 1}
    test block-$d-slack "$d: worst setup and hold slack >= 0 at typ" {
        set r [result $d]
        if {[dict exists $r error]} { return [dict get $r error] }
        list [expr {[dict get $r sta_typ setup] >= 0}] [expr {[dict get $r sta_typ hold] >= 0}]
    } {1 1}
}

test block-cells "every library cell (both variants) is instantiated in the routed add8 or mul4" {
    set used {}
    foreach d {add8 mul4} {
        set v [glob -nocomplain [file join [mezadd::block::root] $d results ihp-sg13g2 $d base 6_final.v]]
        if {[llength $v]} { lappend used {*}[dict keys [mezadd::block::cell_counts [lindex $v 0]]] }
    }
    set missing {}
    foreach c [mezadd::block::lib_cells] {
        foreach v {even odd} {
            if {"[lindex $c 0]_$v" ni $used} { lappend missing [lindex $c 0]_$v }
        }
    }
    set missing
} {}

test block-kit-only "the twins hold no cell of ours" {
    set bad {}
    foreach d {add8_kit mul4_kit} {
        set r [result $d]
        if {[dict exists $r cells]} {
            foreach m [dict keys [dict get $r cells]] { if {![string match sg13g2_* $m]} { lappend bad $d:$m } }
        } else { lappend bad "$d: no cells" }
    }
    set bad
} {}

test block-lvs-fault "the routed add8 with two cells' A and B swapped fails LVS" {
    set r [result add8]
    if {[dict exists $r error]} { return [dict get $r error] }
    set sign [file join [mezadd::block::root] add8 signoff]
    set net [slurp [file join $sign add8_lvs.cdl]]
    # the top subckt's instance lines of u_fa4 and u_fa5 (mirror28_x1, pins A B SUM ...)
    set n 0
    set out {}
    foreach l [split $net \n] {
        if {[regexp {^(Xu_fa[45])\s+(\S+)\s+(\S+)\s+(.*)$} $l -> i a b rest]} {
            set l "$i $b $a $rest"; incr n
        }
        lappend out $l
    }
    set bad [file join $sign fault_lvs.cdl]
    spit $bad [join $out \n]
    set gds [glob [file join [mezadd::block::root] add8 results ihp-sg13g2 add8 base 6_final.gds]]
    set f [mezadd::block::lvs $gds add8 $bad [file join $sign fault_lvs]]
    list $n [dict get $f pass]
} {2 0}

test block-drc-count "a lyrdb with items counts as errors (the counter is not blind)" {
    set dir [file join [mezadd::block::root] fake_drc]
    file mkdir $dir
    spit [file join $dir x.lyrdb] "<report-database><items>\n<item>\n<tags/>\n<category>'M2.b'</category>\n</item>\n<item>\n<tags />\n<category>'pSD.b'</category>\n</item>\n</items></report-database>\n"
    set n 0
    foreach db [glob -directory $dir *.lyrdb] { incr n [regexp -all {<item>} [slurp $db]] }
    set n
} 2

cleanupTests
