# liberty.test -- the library's Liberty (lib/mezadd_typ.lib, lib/mezadd_slow.lib):
#   * the committed files equal what flow/libchar.tcl regenerates from the sources (layout ->
#     Magic extraction -> ngspice), byte for byte (they carry no date or tool banner);
#   * OpenSTA reads each with the kit's Liberty of its corner without a warning and reports a
#     path through every arc of every macro (combinational A/B/CIN -> SUM/COUT; for the domino
#     CLK -> SUM/COUT and the setup and hold checks of A, B, CIN);
#   * every macro, the odd ones from their own extraction, re-simulated at one table point
#     (slew 0.3294 ns, load 0.0648 pF) is within 10 % of its tables, on every arc;
#   * planted fault: a copy with one arc's cell_rise halved fails that re-simulation check.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow libchar.tcl]

proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc spit {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }
set out [mezadd::build_dir liberty_regen]
set corners [dict keys $mezadd::liberty::corners]

mezadd::libchar::main $out {}
foreach corner $corners {
    test liberty-regen-$corner "committed lib/mezadd_$corner.lib equals the regenerated one" {
        expr {[slurp [mezadd::path lib mezadd_$corner.lib]] eq [slurp [file join $out mezadd_$corner.lib]]}
    } 1
}

# --- OpenSTA: a netlist with one instance of every macro, every pin on a port --------------
set macros {}
foreach c [mezadd::views::cells] { foreach v {even odd} { lappend macros [lindex $c 0]_$v } }
proc clocked {m} { string match domino* $m }
set v "module top (clk"
set body ""
set k 0
foreach m $macros {
    incr k
    foreach p {A B CIN} { append v ", i${k}_$p" }
    append v ", o${k}_SUM, o${k}_COUT"
    append body "  $m u$k (.A(i${k}_A), .B(i${k}_B), .CIN(i${k}_CIN), .SUM(o${k}_SUM), .COUT(o${k}_COUT)[expr {[clocked $m] ? ", .CLK(clk)" : ""}]);\n"
}
append v ");\n  input clk;\n"
for {set i 1} {$i <= $k} {incr i} { append v "  input i${i}_A, i${i}_B, i${i}_CIN;\n  output o${i}_SUM, o${i}_COUT;\n" }
append v $body "endmodule\n"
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
            foreach i {A B CIN} {
                foreach o {SUM COUT} {
                    append tcl "puts \"ARC u$k $i $o\"\nreport_checks -through \[get_pins u$k/$i\] -through \[get_pins u$k/$o\] -format end\n"
                    lappend want "u$k $i $o"
                }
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
