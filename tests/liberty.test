# liberty.test -- the library's Liberty (lib/mezadd_typ.lib, lib/mezadd_slow.lib, lib/mezadd_fast.lib):
#   * they are what flow/libchar.tcl writes from the current sources: every input the tables
#     depend on (characterizer sources, lib/cells.tcl, the kit's Liberty, models and ngspice
#     set-up, each cell's fresh Magic extraction) hashes as lib/mezadd_lib.sha256 records, and
#     so do the three files. The flow is deterministic (byte for byte: make views twice gives the
#     same files), so equal inputs mean equal tables, without re-running the characterization;
#   * OpenSTA reads each with the kit's Liberty of its corner without a warning and reports a
#     path through every arc of every macro (combinational A/B/CIN -> SUM/COUT; for the domino
#     CLK -> SUM/COUT and the setup and hold checks of A, B, CIN);
#   * every macro, the odd ones from their own extraction, re-simulated at one table point
#     (slew 0.3294 ns, load 0.0648 pF) is within 10 % of its typ tables on every arc, and every
#     even macro likewise of its slow and its fast tables;
#   * planted faults: a copy with one arc's cell_rise halved fails that re-simulation check;
#     an extracted netlist with one capacitor changed hashes differently (and one with its
#     lines reordered, as Magic writes it from run to run, does not); a changed Liberty file
#     no longer matches its recorded hash.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow libchar.tcl]

proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc spit {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }
set out [mezadd::build_dir liberty_check]
set corners [dict keys $mezadd::liberty::corners]

# lines of a mezadd_lib.sha256 text: dict label -> sha
proc recorded {text} {
    set d [dict create]
    foreach l [split $text \n] { if {[regexp {^([0-9a-f]{64})  (\S+)$} $l -> h n]} { dict set d $n $h } }
    return $d
}
set rec [recorded [slurp [mezadd::path lib mezadd_lib.sha256]]]
set netlists {}
foreach c [mezadd::views::cells] {
    lassign $c name topo vec
    lassign [mezadd::libchar::extracted $name $topo $vec even] spec
    lappend netlists [list ${name}_even [dict get $spec netlist]]
}
set now [mezadd::libchar::inputs $netlists]
test liberty-inputs "every input of the tables (sources, kit files, fresh extractions) hashes as lib/mezadd_lib.sha256 records ([llength $now] inputs)" {
    set bad {}
    foreach i $now {
        lassign $i h n
        if {![dict exists $rec $n]} { lappend bad "$n: not recorded" } elseif {[dict get $rec $n] ne $h} { lappend bad "$n: changed (make views)" }
    }
    dict for {n h} $rec { if {![string match output:* $n] && $n ni [lmap i $now {lindex $i 1}]} { lappend bad "$n: recorded, no longer an input" } }
    set bad
} {}
foreach corner $corners {
    test liberty-output-$corner "committed lib/mezadd_$corner.lib is the file the recorded run wrote" {
        expr {[dict exists $rec output:mezadd_$corner.lib]
              && [dict get $rec output:mezadd_$corner.lib] eq [mezadd::libchar::sha [mezadd::path lib mezadd_$corner.lib]]}
    } 1
}
test liberty-digest-fault "planted: one capacitor changed in an extracted netlist changes its hash; its lines reordered do not" {
    set src [lindex $netlists 0 1]
    set lines [split [slurp $src] \n]
    set ci [lsearch -regexp $lines {^C\S* \S+ \S+ [0-9.]+[fp]?$}]
    set bump [lreplace $lines $ci $ci [regsub {([0-9.]+)([fp]?)$} [lindex $lines $ci] {\11\2}]]
    spit [file join $out fault_cap.spice] [join $bump \n]
    # the element lines reversed and one capacitor's nodes swapped: the same circuit
    set head [lsearch -all -inline -not -regexp $lines {^[CXR]}]
    set elems [lreverse [lsearch -all -inline -regexp $lines {^[CXR]}]]
    set k [lsearch -regexp $elems {^C}]
    set e [lindex $elems $k]
    lassign [regexp -all -inline {\S+} $e] nm a b v
    set elems [lreplace $elems $k $k "$nm $b $a $v"]
    set sub [lsearch $head ".ends*"]
    spit [file join $out reorder.spice] [join [linsert $head $sub {*}$elems] \n]
    set h0 [mezadd::libchar::netlist_sha $src]
    list [expr {$ci >= 0}] [expr {[mezadd::libchar::netlist_sha [file join $out fault_cap.spice]] ne $h0}] \
         [expr {[mezadd::libchar::netlist_sha [file join $out reorder.spice]] eq $h0}]
} {1 1 1}
test liberty-output-fault "planted: a Liberty file with one value changed no longer matches its recorded hash" {
    set lt [slurp [mezadd::path lib mezadd_typ.lib]]
    spit [file join $out changed_typ.lib] [string map {"0.3294" "0.3295"} $lt]
    expr {[mezadd::libchar::sha [file join $out changed_typ.lib]] ne [dict get $rec output:mezadd_typ.lib]}
} 1

# --- OpenSTA: a netlist with one instance of every macro, every pin on a port --------------
set macros {}
foreach c [mezadd::views::cells] { foreach v {even odd} { lappend macros [lindex $c 0]_$v } }
proc clocked {m} { string match domino* $m }
# a macro's function (flow/bench.tcl functions: a compressor's pins, else a full adder's), and the
# input -> output pairs of its arcs (the output depends on the input; a compressor's COUT does not
# see X4 or CIN)
proc fn {m} { expr {[string match comp42* $m] ? "comp42" : "fa"} }
proc pairs {m} {
    set spec [mezadd::libchar::spec $m "" 0 0 [fn $m]]
    set out {}
    foreach a [mezadd::liberty::arcs $spec] {
        foreach {o -} [dict get $a toggles] { lappend out [list [dict get $a input] $o] }
    }
    lsort -unique $out
}
set v "module top (clk"
set body ""; set decl ""
set k 0
foreach m $macros {
    incr k
    set ins [dict get $mezadd::bench::functions [fn $m] inputs]; set outs [dict get $mezadd::bench::functions [fn $m] outputs]
    foreach p $ins { append v ", i${k}_$p" }
    foreach p $outs { append v ", o${k}_$p" }
    set conns [concat [lmap p $ins {string cat .$p (i${k}_$p )}] [lmap p $outs {string cat .$p (o${k}_$p )}]]
    append body "  $m u$k ([join $conns {, }][expr {[clocked $m] ? ", .CLK(clk)" : ""}]);\n"
    append decl "  input [join [lmap p $ins {string cat i${k}_$p}] {, }];\n  output [join [lmap p $outs {string cat o${k}_$p}] {, }];\n"
}
append v ");\n  input clk;\n" $decl $body "endmodule\n"
spit [file join $out top.v] $v

foreach corner $corners {
    set tcl "read_liberty [mezadd::liberty::kit_lib $corner]\nread_liberty [mezadd::path lib mezadd_$corner.lib]\n"
    append tcl "read_verilog [file join $out top.v]\nlink_design top\ncreate_clock -name clk -period 5 \[get_ports clk\]\n"
    append tcl "set_input_delay 0.5 -clock clk \[all_inputs -no_clocks\]\nset_output_delay 0.5 -clock clk \[all_outputs\]\n"
    append tcl "set_load 0.01 \[all_outputs\]\nset_input_transition 0.1 \[all_inputs\]\n"
    set want {}
    set k 0
    foreach m $macros {
        incr k
        if {[clocked $m]} {
            foreach o {SUM COUT} {
                append tcl "puts \"ARC u$k CLK $o\"\nreport_checks -from \[get_pins u$k/CLK\] -to \[get_ports o${k}_$o\] -format end\n"
                lappend want "u$k CLK $o"
            }
            foreach i {A B CIN} {
                foreach {pd kind} {max setup min hold} {
                    append tcl "puts \"ARC u$k $i $kind\"\nreport_checks -path_delay $pd -to \[get_pins u$k/$i\] -format end\n"
                    lappend want "u$k $i $kind"
                }
            }
        } else {
            foreach pr [pairs $m] {
                lassign $pr i o
                append tcl "puts \"ARC u$k $i $o\"\nreport_checks -through \[get_pins u$k/$i\] -through \[get_pins u$k/$o\] -format end\n"
                lappend want "u$k $i $o"
            }
        }
    }
    append tcl "exit\n"
    spit [file join $out sta_$corner.tcl] $tcl
    lassign [mezadd::run [list sta -no_init -exit [file join $out sta_$corner.tcl]] [file join $out sta_$corner.log]] code log
    test liberty-sta-read-$corner "$corner: OpenSTA reads the kit's Liberty and ours, links every macro, no warning or error" {
        list $code [regexp -all -line {^(Warning|Error)} $log]
    } {0 0}
    test liberty-sta-arcs-$corner "$corner: a path through every arc of every macro ([llength $want] arcs)" {
        set missing {}
        set parts [regexp -all -inline -indices -line {^ARC .*$} $log]
        set i 0
        foreach w $want {
            set at [string first "ARC $w\n" $log]
            set nx [string first "\nARC " $log [expr {$at + 1}]]
            if {$nx < 0} { set nx [string length $log] }
            set chunk [string range $log $at $nx]
            if {$at < 0 || ![regexp {\(MET\)|\(VIOLATED\)} $chunk] || [string match "*No paths found*" $chunk]} { lappend missing $w }
        }
        set missing
    } {}
}

# --- re-simulation of every macro at one point against the committed typ tables ------------
set point {{3 3}}
set resim [dict create]
foreach c [mezadd::views::cells] {
    lassign $c name topo vec
    foreach variant {even odd} {
        lassign [mezadd::libchar::extracted $name $topo $vec $variant] spec
        set r [mezadd::liberty::resim [mezadd::path lib mezadd_typ.lib] $spec typ $point]
        dict set resim ${name}_$variant $r
        dict set specs ${name}_$variant $spec
        test liberty-resim-${name}_$variant "${name}_$variant (own extraction) re-simulated at slew 0.3294 ns, load 0.0648 pF: every arc within 10 % of lib/mezadd_typ.lib" {
            set bad {}
            foreach e $r { lassign $e what ours tab ratio; if {abs($ratio - 1) > 0.10} { lappend bad [format "%s ours %.4f table %.4f" $what $ours $tab] } }
            list [expr {[llength $r] > 0}] $bad
        } {1 {}}
    }
    foreach corner {slow fast} {
        set r [mezadd::liberty::resim [mezadd::path lib mezadd_$corner.lib] [dict get $specs ${name}_even] $corner $point]
        test liberty-resim-$corner-${name}_even "${name}_even re-simulated at $corner, slew 0.3294 ns, load 0.0648 pF: every arc within 10 % of lib/mezadd_$corner.lib" {
            set bad {}
            foreach e $r { lassign $e what ours tab ratio; if {abs($ratio - 1) > 0.10} { lappend bad [format "%s ours %.4f table %.4f" $what $ours $tab] } }
            list [expr {[llength $r] > 0}] $bad
        } {1 {}}
    }
}

# every number in a text halved
proc halve {s} {
    set out ""; set at 0
    foreach m [regexp -all -indices -inline {[0-9]+\.[0-9]+(?:e-?[0-9]+)?} $s] {
        lassign $m a b
        append out [string range $s $at [expr {$a - 1}]] [format %.6g [expr {[string range $s $a $b] / 2.0}]]
        set at [expr {$b + 1}]
    }
    return [append out [string range $s $at end]]
}

test liberty-damage "planted fault: a copy with one arc's cell_rise halved is caught by the re-simulation check" {
    set lt [slurp [mezadd::path lib mezadd_typ.lib]]
    set cs [string first "cell (mirror28_x1_even)" $lt]
    set ks [string first "cell_rise (" $lt $cs]
    set vs [string first "values (" $lt $ks]
    set ve [string first ");" $lt $vs]
    set dmg [string replace $lt $vs $ve [halve [string range $lt $vs $ve]]]
    spit [file join $out damaged_typ.lib] $dmg
    set r [mezadd::liberty::resim [file join $out damaged_typ.lib] [dict get $specs mirror28_x1_even] typ $point]
    set caught {}
    foreach e $r { lassign $e what ours tab ratio; if {abs($ratio - 1) > 0.10} { lappend caught $what } }
    list [expr {$dmg ne $lt}] [llength $caught] [lindex [lindex $caught 0] 0]
} {1 1 A->SUM}
cleanupTests
