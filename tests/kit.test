# kit.test -- the kit composition every Mezadd cell is compared against (flow/kit.tcl):
# 2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1, on the project's one bench at tt and ss.
#
# Each check has a damaged input it must catch: a wrong composition (logic), a wrapper with a
# kit cell name that does not exist (the bench must raise), and a wrapper that takes COUT from the
# a22oi output directly, without the inverter (rows_ok must be 0).
# Delay bound: 50 ps < d < 2000 ps (the vector period). The kit Liberty figures of the toolchain
# notes, section "The kit's nearest composition" (typ, FO4 load: ~326 ps any->SUM, ~147 ps CIN->COUT) are only printed beside ours
# (10 fF load), never used as pass marks.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow kit.tcl]

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc sane {d} { expr {$d > 50.0 && $d < 2000.0} }

# the full-adder truth table, independent of the bench
proc fa_table {} {
    set t [dict create]
    foreach r {0 1 2 3 4 5 6 7} {
        set a [expr {($r>>2)&1}]; set b [expr {($r>>1)&1}]; set c [expr {$r&1}]
        dict set t "$a $b $c" [list [expr {$a^$b^$c}] [expr {($a&&$b)||($a&&$c)||($b&&$c) ? 1 : 0}]]
    }
    return $t
}

# LEF SIZE read here independently of kit.tcl's parser (MACRO line, then its SIZE line)
proc lef_area {cells} {
    set txt [slurp [mezadd::kit_path libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    set a 0.0
    foreach c $cells {
        if {![regexp "MACRO $c\\n.*?SIZE (\\S+) BY (\\S+) ;" $txt -> w h]} { error "no SIZE for $c" }
        set a [expr {$a + $w*$h}]
    }
    return $a
}

test kit-1.1 {composition: 2 x xor2_1 + a22oi_1 + inv_1; alternative 2 x xor2_1 + mux2_1} -body {
    list [lsort [mezadd::kit::cells [mezadd::kit::composition]]] \
         [lsort [mezadd::kit::cells [mezadd::kit::composition mux2]]]
} -result {{sg13g2_a22oi_1 sg13g2_inv_1 sg13g2_xor2_1 sg13g2_xor2_1} {sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_xor2_1}}

test kit-1.2 {a22oi_1 in the kit's Liberty and Verilog: Y = !((A1&A2)|(B1&B2)), ports Y A1 A2 B1 B2} -body {
    set v [slurp [mezadd::kit_path libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]]
    list [mezadd::kit::liberty_function sg13g2_a22oi_1 Y] \
         [regexp {module sg13g2_a22oi_1 \(Y, A1, A2, B1, B2\);} $v] \
         [mezadd::kit::kit_ports sg13g2_a22oi_1]
} -result [list {!((A1*A2)+(B1*B2))} 1 {Y A1 A2 B1 B2 VDD VSS}]

test kit-1.3 {both compositions are full adders by the kit's Liberty functions (all 8 rows)} -body {
    list [expr {[mezadd::kit::truth] eq [fa_table]}] \
         [expr {[mezadd::kit::truth [mezadd::kit::composition mux2]] eq [fa_table]}]
} -result {1 1}

test kit-1.4 {damaged compositions are caught: no inverter; B1/B2 swapped with A2} -body {
    set comp [mezadd::kit::composition]
    # COUT straight from the a22oi, inverter dropped
    set noinv [lrange $comp 0 2]
    lset noinv 2 2 [dict replace [lindex $noinv 2 2] Y COUT]
    # a22oi fed with (A, CIN) and (B, p): not the majority
    set wrong $comp
    lset wrong 2 2 [dict replace [lindex $wrong 2 2] A2 CIN B1 B]
    list [expr {[mezadd::kit::truth $noinv] eq [fa_table]}] [expr {[mezadd::kit::truth $wrong] eq [fa_table]}]
} -result {0 0}

test kit-2.1 {area = sum of the kit LEF SIZEs (45.36 um^2 expected range 30..60); mux2 one larger} -body {
    set a [mezadd::kit::area]
    set lef [lef_area {sg13g2_xor2_1 sg13g2_xor2_1 sg13g2_a22oi_1 sg13g2_inv_1}]
    set am [mezadd::kit::area mux2]
    set lefm [lef_area {sg13g2_xor2_1 sg13g2_xor2_1 sg13g2_mux2_1}]
    puts "    kit composition area: $a um^2 (LEF sum $lef); alternative xor2+xor2+mux2: $am um^2 (LEF sum $lefm)"
    list [expr {abs($a - $lef) < 1e-6}] [expr {$a > 30 && $a < 60}] \
         [expr {abs($am - $lefm) < 1e-6}] [expr {$am > $a}]
} -result {1 1 1 1}

test kit-2.2 {cell_size catches a cell the LEF does not have} -body {
    catch {mezadd::kit::cell_size sg13g2_fa_1} msg
    set msg
} -match glob -result {kit LEF has no MACRO sg13g2_fa_1*}

set nl [mezadd::kit::netlist]

test kit-3.1 {wrapper: .subckt kitfa A B CIN SUM COUT VDD VSS, includes the kit SPICE by path, 4 kit cells} -body {
    set t [slurp $nl]
    set kit [mezadd::kit_path libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set insts [regexp -all -line {^X\S+\s.*\ssg13g2_\S+\s*$} $t]
    list [regexp -line {^\.subckt kitfa A B CIN SUM COUT VDD VSS$} $t] \
         [expr {[string first ".include $kit\n" $t] >= 0}] $insts \
         [lsort [regexp -all -inline -line {sg13g2_\w+$} $t]]
} -result {1 1 4 {sg13g2_a22oi_1 sg13g2_inv_1 sg13g2_xor2_1 sg13g2_xor2_1}}

test kit-3.2 {wrapper nodes follow the kit's .subckt port order (a22oi: Y A1 A2 B1 B2 VDD VSS)} -body {
    set t [slurp $nl]
    list [regexp -line {^X3 coutb A B CIN p VDD VSS sg13g2_a22oi_1$} $t] \
         [regexp -line {^X4 COUT coutb VDD VSS sg13g2_inv_1$} $t] \
         [regexp -line {^X2 SUM p CIN VDD VSS sg13g2_xor2_1$} $t]
} -result {1 1 1}

# the damaged wrappers: COUT from the a22oi output (inverter left dangling), and an unknown kit cell
set dir [mezadd::build_dir kit]
set t [slurp $nl]
set noinv [file join $dir kitfa_noinv.spice]
set tn [regsub -line {^X3 coutb (.*)$} $t {X3 COUT \1}]
set tn [regsub -line {^X4 COUT coutb (.*)$} $tn {X4 dangling COUT_n \1}]
spit $noinv $tn
set badcell [file join $dir kitfa_badcell.spice]
spit $badcell [regsub -line {sg13g2_inv_1$} $t sg13g2_inv_9]

set t0 [clock milliseconds]
set m [mezadd::kit::measure]
set res [dict get $m results]
set damaged [mezadd::bench::run_set [list [list $noinv kitfa]]]
set bad_rc [catch {mezadd::bench::run $badcell kitfa} bad_msg]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

puts "    kit composition on the bench (10 fF, 40 ps ramps, euler, 2 ns), [format %.1f $secs] s for 4 runs:"
foreach c {tt ss} {
    set r [dict get $res $c]
    puts [format "    %s: rows_ok %s swing %s (%s) d_sum %s ps d_cout(CIN) %s ps d_cout_any %s ps d_worst %s ps\
                 p_avg %s uW PDP %s fJ E/cycle %s fJ E_in %s fJ" $c [dict get $r rows_ok] [dict get $r swing] \
        [lindex [dict get $r swing_verdict] 0] [dict get $r d_sum_ps] [dict get $r d_cout_ps] \
        [dict get $r d_cout_any_ps] [dict get $r d_worst_ps] [dict get $r p_avg_uW] [dict get $r pdp_fJ] \
        [dict get $r e_cycle_fJ] [dict get $r e_in_fJ]]
}
puts "    for reference only (toolchain notes, kit Liberty typ, FO4 of inv_1): any->SUM ~326 ps, CIN->COUT ~147 ps"

test kit-3.3 {damaged wrappers were really written (the edits changed the netlist)} -body {
    list [expr {[slurp $noinv] ne $t}] [regexp -line {^X3 COUT } [slurp $noinv]] \
         [expr {[slurp $badcell] ne $t}]
} -result {1 1 1}

test kit-4.1 {the kit netlist loads: a wrapper naming a missing kit cell makes the bench raise} -body {
    list $bad_rc [string match {*unknown subckt*} $bad_msg]
} -result {1 1}

foreach c {tt ss} {
    test kit-4.2-$c "bench at $c: all rows right, swing ok" -body {
        set r [dict get $res $c]
        list [dict get $r rows_ok] [dict get $r failing_rows] [dict get $r missing_edges] \
             [lindex [dict get $r swing_verdict] 0] [expr {[dict get $r swing] > 0.9}]
    } -result {1 {} {} ok 1}
    test kit-4.3-$c "bench at $c: delays physically sane (50 ps .. 2 ns), power and energy positive" -body {
        set r [dict get $res $c]
        list {*}[lmap k {d_sum_ps d_cout_ps d_cout_any_ps d_worst_ps} {sane [dict get $r $k]}] \
             [expr {[dict get $r p_avg_uW] > 0}] \
             [expr {abs([dict get $r e_cycle_fJ] - [dict get $r p_avg_uW]*2.0) < 0.01}] \
             [expr {abs([dict get $r pdp_fJ] - [dict get $r p_avg_uW]*[dict get $r d_worst_ps]/1000.0) < 1e-3}]
    } -result {1 1 1 1 1 1 1}
}

test kit-4.4 {ss is slower than tt (worst, SUM and CIN->COUT delays)} -body {
    set tt [dict get $res tt]; set ss [dict get $res ss]
    set ratio [expr {[dict get $ss d_worst_ps] / [dict get $tt d_worst_ps]}]
    puts "    ss/tt worst-delay ratio [format %.3f $ratio]"
    list [expr {$ratio > 1.0}] [expr {[dict get $ss d_sum_ps] > [dict get $tt d_sum_ps]}] \
         [expr {[dict get $ss d_cout_ps] > [dict get $tt d_cout_ps]}]
} -result {1 1 1}

test kit-4.5 {measure returns the LEF area with the results} -body {
    list [expr {[dict get $m area_um2] == [mezadd::kit::area]}] [dict get $m subckt] [lsort [dict keys $res]]
} -result {1 kitfa {ss tt}}

test kit-5.1 {planted fault: COUT taken from the a22oi output (no inverter) -> rows_ok 0} -body {
    set r [lindex $damaged 0]
    list [dict get $r rows_ok] [expr {[llength [dict get $r failing_rows]] == 8}]
} -result {0 1}



# The like-for-like path: the kit cells' own layouts, extracted by Magic as ours are.
set mx [mezadd::kit::measure {tt ss} "" extracted]
foreach c {tt ss} {
    set rx [dict get $mx results $c]; set rs [dict get $res $c]
    puts [format "    extracted kit composition %s: d_sum %s ps d_cout %s ps E/cycle %s fJ (pre-layout %s / %s ps)" \
        $c [dict get $rx d_sum_ps] [dict get $rx d_cout_ps] [dict get $rx e_cycle_fJ] [dict get $rs d_sum_ps] [dict get $rs d_cout_ps]]
    test kit-5.1-$c "extracted kit composition at $c: all rows right, swing ok, slower than pre-layout but within 1.5x" -body {
        list [dict get $rx rows_ok] [lindex [dict get $rx swing_verdict] 0] \
             [expr {[dict get $rx d_sum_ps] > [dict get $rs d_sum_ps] && [dict get $rx d_sum_ps] < 1.5 * [dict get $rs d_sum_ps]}]
    } -result {1 ok 1}
}
test kit-5.2 {extracted wrapper includes one Magic extraction per distinct kit cell, none of the kit SPICE} -body {
    set t [slurp [dict get $mx netlist]]
    list [regexp -all -line {^\.include .*/extracted/p\d+/sg13g2_\w+_pex\.spice$} $t] \
         [expr {[string first sg13g2_stdcell.spice $t] < 0}]
} -result {3 1}
test kit-5.3 {extracting a cell the kit's GDS does not have is an error naming it} -body {
    catch {mezadd::kit::extracted_cell sg13g2_fa_9} msg
    set msg
} -match glob -result {*sg13g2_fa_9*}
test kit-6.1 {the compressor's composition (two full-adder compositions, 8 kit cells) computes all 32 rows at tt (the kit's netlists)} -body {
    set k [mezadd::kit::measure {tt} comp42 spice]
    set r [dict get $k results tt]
    list [dict get $k subckt] [llength [mezadd::kit::composition comp42]] [dict get $r rows_ok] [dict size [dict get $r row_levels]] \
        [expr {[dict get $k area_um2] == 2 * [mezadd::kit::area]}]
} -result {kitc42 8 1 32 1}

cleanupTests
