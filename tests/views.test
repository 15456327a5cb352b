# views.test -- the library views: the committed LEF and Verilog equal what the sources
# regenerate, every LEF macro agrees with its layout (SIZE, SITE, every pin on its shape),
# OpenROAD and Icarus read them, and damaged copies (a pin moved off its shape, a wrong
# SIZE) are caught by the check.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow views.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow liberty.tcl]

proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc spit {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }
set out [mezadd::build_dir views_regen]
set macros [mezadd::views::build $out]

test views-1 {every library cell in both carry variants} {
    llength [dict keys $macros]
} [expr {2 * [llength [mezadd::views::cells]]}]
test views-2 {committed lib/mezadd.lef equals the regenerated one} {
    expr {[slurp [mezadd::path lib mezadd.lef]] eq [slurp [file join $out mezadd.lef]]}
} 1
test views-3 {committed lib/mezadd.v equals the regenerated one} {
    expr {[slurp [mezadd::path lib mezadd.v]] eq [slurp [file join $out mezadd.v]]}
} 1
test views-4 {each macro of the library LEF agrees with its layout} {
    set bad {}
    dict for {m d} $macros { lappend bad {*}[mezadd::lef::check [file join $out mezadd.lef] $m [dict get $d layout]] }
    set bad
} {}

# damaged copies
set m0 [lindex [dict keys $macros] 0]
set lay0 [dict get $macros $m0 layout]
set text [slurp [file join $out mezadd.lef]]
test views-5 {a pin moved off its shape is caught} -body {
    # shift the first RECT of pin A of the first macro by 1 um in x
    set i [string first "PIN A" $text]
    set j [string first "RECT " $text $i]
    set e [string first ";" $text $j]
    lassign [string range $text $j+4 $e-1] a b c d
    set moved [string replace $text $j $e "RECT [expr {$a + 1.0}] $b [expr {$c + 1.0}] $d ;"]
    spit [file join $out moved.lef] $moved
    mezadd::lef::check [file join $out moved.lef] $m0 $lay0
} -match glob -result {*pin A: Metal* RECT * is not on the layout*}
test views-6 {a SIZE that is not the layout's is caught} -body {
    regsub {SIZE ([0-9.]+) BY} $text {SIZE 99.000 BY} bad
    spit [file join $out size.lef] $bad
    mezadd::lef::check [file join $out size.lef] $m0 $lay0
} -match glob -result {*SIZE 99.000*}
test views-7 {OpenROAD reads the kit's LEFs and ours: every macro, no error} {
    set tcl [file join $out or.tcl]
    set lefdir [mezadd::kit_path libs.ref sg13g2_stdcell lef]
    spit $tcl "read_lef $lefdir/sg13g2_tech.lef\nread_lef $lefdir/sg13g2_stdcell.lef\nread_lef [mezadd::path lib mezadd.lef]\nputs \"MASTERS \[llength \[\[\[ord::get_db\] findLib mezadd\] getMasters\]\]\"\nexit\n"
    lassign [mezadd::run [list openroad -no_init -exit $tcl]] code log
    list [regexp -all {\[ERROR} $log] [regexp -inline {MASTERS \d+} $log]
} [list 0 [list "MASTERS [dict size $macros]"]]
test views-8 {Icarus compiles the library Verilog (all modules)} {
    set vvp [file join $out lib.vvp]
    lassign [mezadd::run [list iverilog -g2012 -gspecify -o $vvp [mezadd::path lib mezadd.v]]] code log
    list $code [file exists $vvp]
} {0 1}

# The rails' keep-out in the routing abstract: no pin or blockage of any macro on Metal2 and
# above (or their vias) within M2.b of the rails' span, where a power grid drops its via stacks.
proc lef_keepout {text} {
    set lo [mezadd::template::get keep_lo]; set hi [mezadd::template::get keep_hi]
    set bad {}; set macro ""; set layer ""
    foreach l [split $text \n] {
        if {[regexp {^MACRO (\S+)} $l -> macro]} continue
        if {[regexp {^\s*LAYER (\S+)} $l -> layer]} continue
        if {[regexp {^\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $l -> x0 y0 x1 y1]
            && [regexp {^(Metal[2-5]|Via[1-4]|TopMetal|TopVia)} $layer] && ($y0 < $lo - 1e-6 || $y1 > $hi + 1e-6)} {
            lappend bad "$macro $layer $y0..$y1"
        }
    }
    return $bad
}
test views-keepout {no LEF shape on Metal2 and above in the rails' keep-out, every macro} {
    lef_keepout [slurp [mezadd::path lib mezadd.lef]]
} {}
test views-keepout-fault {planted fault: a carry pin stretched to the cell edge is caught by the keep-out check} {
    set i [string first "PIN CIN" $text]
    set j [string first "RECT " $text $i]
    set e [string first ";" $text $j]
    lassign [string range $text $j+4 $e-1] a b c d
    llength [lef_keepout [string replace $text $j $e "RECT $a 0.000 $c $d ;"]]
} 1
test views-9 {library Verilog timing = the typ Liberty: mirror28_x1_even A->SUM rise in Icarus (-gspecify) equals the Liberty entry at slew 0.0966 ns, load 0.0234 pF (worst over whens)} {
    set lib [mezadd::path lib mezadd_typ.lib]
    set w 0.0
    foreach c {!B&!CIN !B&CIN B&!CIN B&CIN} {
        set w [expr {max($w, [lindex [mezadd::liberty::read_table $lib mirror28_x1_even SUM A $c cell_rise] 2 1 1])}]
    }
    set tb [file join $out tb_spec.v]
    spit $tb "`timescale 1ns/1ps\nmodule tb; reg A=0, B=0, CIN=0; wire S, C; real t0;\nmirror28_x1_even u (.A(A), .B(B), .CIN(CIN), .SUM(S), .COUT(C));\ninitial begin #5 A = 1; t0 = \$realtime; @(posedge S); \$display(\"DELAY %0.6f\", \$realtime - t0); \$finish; end\nendmodule\n"
    set vvp [file join $out tb_spec.vvp]
    lassign [mezadd::run [list iverilog -g2012 -gspecify -o $vvp [mezadd::path lib mezadd.v] $tb]] c1 l1
    lassign [mezadd::run [list vvp -n $vvp]] c2 l2
    regexp {DELAY ([0-9.]+)} $l2 -> d
    expr {abs($d - $w) < 0.0015}
} 1
cleanupTests
