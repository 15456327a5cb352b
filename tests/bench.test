# bench.test -- the full-adder ngspice bench on the pre-layout mirror28 netlist.
#
# Sanity bound for every delay: 20 ps < d < 2000 ps (an adder of 0.13 um devices into 10 fF
# cannot be faster than a few inverter delays nor slower than the 2 ns vector period).
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow netlist.tcl]
source [file join $here .. flow bench.tcl]

set cell mirror28
set tmp [mezadd::build_dir tests bench]
lassign [mezadd::netlist::sized $cell [dict get [mezadd::netlist::read_sizes $cell] default]] sized

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc inbound {d} { expr {$d > 20.0 && $d < 2000.0} }

test bench-1.1 {euler pattern: 25 vectors, all 8 rows, all 24 single-input toggles once} -body {
    set p [mezadd::bench::pattern euler]
    set edges {}
    for {set k 1} {$k < [llength $p]} {incr k} {
        set a [lindex $p [expr {$k-1}]]; set b [lindex $p $k]
        set diff [lmap x $a y $b {expr {$x != $y}}]
        if {[tcl::mathop::+ {*}$diff] != 1} { error "vector $k changes [tcl::mathop::+ {*}$diff] inputs" }
        lappend edges "$a>$b"
    }
    list [llength $p] [llength [lsort -unique $p]] [llength $edges] [llength [lsort -unique $edges]]
} -result {25 8 24 24}

test bench-1.2 {every single-input toggle flips SUM; 12 flip COUT, 4 of them by CIN} -body {
    set p [mezadd::bench::pattern euler]
    set ns 0; set nc 0; set ncin 0
    for {set k 1} {$k < [llength $p]} {incr k} {
        set a [lindex $p [expr {$k-1}]]; set b [lindex $p $k]
        lassign [mezadd::bench::expect $a] s0 c0; lassign [mezadd::bench::expect $b] s1 c1
        if {$s0 != $s1} { incr ns }
        if {$c0 != $c1} { incr nc; if {[lindex $a 2] != [lindex $b 2]} { incr ncin } }
    }
    list $ns $nc $ncin
} -result {24 12 4}

test bench-1.3 {pin order is read from the .subckt line} -body {
    mezadd::bench::subckt_ports $sized $cell
} -result {A B CIN SUM COUT VDD VSS}

test bench-1.4 {a missing signal port is an error} -body {
    mezadd::bench::map_ports x.spice $cell {A B CIN SUM VDD VSS}
} -returnCodes error -result {netlist x.spice: subckt mirror28 has no port COUT (ports: A B CIN SUM VDD VSS)}

# ---- the pre-layout run: tt and ss in parallel, one ngspice each
set res [mezadd::bench::run_corners $sized $cell {tt ss}]
foreach c {tt ss} {
    set r [dict get $res $c]
    puts [format "%s: rows_ok %s d_sum %s (rise %s fall %s) d_cout %s d_cout_any %s d_worst %s ps, P %s uW, PDP %s fJ, swing %s, %s s" \
        $c [dict get $r rows_ok] [dict get $r d_sum_ps] [dict get $r d_sum_rise_ps] [dict get $r d_sum_fall_ps] \
        [dict get $r d_cout_ps] [dict get $r d_cout_any_ps] [dict get $r d_worst_ps] [dict get $r p_avg_uW] \
        [dict get $r pdp_fJ] [dict get $r swing] [dict get $r runtime_s]]
}

foreach c {tt ss} {
    test bench-2.1-$c "pre-layout $c: all rows right" -body {
        set r [dict get $res $c]
        list [dict get $r rows_ok] [dict get $r failing_rows] [dict get $r missing_edges] [llength [dict get $r samples]]
    } -result {1 {} {} 25}

    test bench-2.2-$c "pre-layout $c: delays within 20 ps .. 2 ns, rise and fall measured" -body {
        set r [dict get $res $c]
        lmap k {d_sum_ps d_sum_rise_ps d_sum_fall_ps d_cout_ps d_cout_rise_ps d_cout_fall_ps d_worst_ps} {
            inbound [dict get $r $k]
        }
    } -result {1 1 1 1 1 1 1}

    test bench-2.3-$c "pre-layout $c: worst delay is the max, PDP = P x d" -body {
        set r [dict get $res $c]
        list [expr {[dict get $r d_worst_ps] >= [dict get $r d_sum_ps] && [dict get $r d_worst_ps] >= [dict get $r d_cout_ps]}] \
             [expr {abs([dict get $r pdp_fJ] - [dict get $r p_avg_uW]*[dict get $r d_worst_ps]/1000.0) < 1e-3}]
    } -result {1 1}

    test bench-2.4-$c "pre-layout $c: swing > 0.9 VDD, power positive and below 1 mW" -body {
        set r [dict get $res $c]
        list [expr {[dict get $r swing] > 0.9}] [expr {[dict get $r p_avg_uW] > 0.1 && [dict get $r p_avg_uW] < 1000}]
    } -result {1 1}
}

test bench-2.5 {conditions are stated in the result} -body {
    set r [dict get $res ss]
    list [dict get $r corner] [dict get $r lib] [dict get $r vdd] [dict get $r temp] [dict get $r load_fF] \
        [dict get $r slew_ps] [dict get $r pattern] [dict get $r period_ns] [dict get $r thresholds]
} -result {ss mos_ss 1.08 125 10 40 euler 2 {hi 0.8 lo 0.2 sample 0.95}}

test bench-2.6 {ss is slower than tt (same run): SUM, COUT and worst} -body {
    set t [dict get $res tt]; set s [dict get $res ss]
    lmap k {d_sum_ps d_cout_ps d_worst_ps} { expr {[dict get $s $k] / [dict get $t $k] > 1.1} }
} -result {1 1 1}

# ---- a netlist shaped like an extraction: other port order, an extra substrate port
test bench-3.1 {ports in another order plus VSUBS are instantiated by name} -body {
    set f [file join $tmp reordered.spice]
    set t [slurp $sized]
    regsub -line {^\.subckt mirror28 .*$} $t ".subckt mirror28 VSS VDD COUT SUM CIN VSUBS B A" t
    spit $f $t
    set r [mezadd::bench::run $f $cell -pattern gray -tag reordered]
    list [dict get $r rows_ok] [dict get $r ports] [dict get $r extra_ports] \
        [expr {abs([dict get $r d_sum_ps] - [dict get $res tt d_sum_ps]) < 0.3*[dict get $res tt d_sum_ps]}]
} -result {1 {VSS VDD COUT SUM CIN VSUBS B A} VSUBS 1}

# ---- planted fault: MN14's drain moved off SUM, so SUM cannot fall
test bench-4.1 {planted fault: MN14 drain disconnected from SUM gives rows_ok false} -body {
    set f [file join $tmp fault_mn14.spice]
    set t [slurp $sized]
    set n [regsub -line {^(XMN14 )SUM } $t {\1sum_cut } t]
    if {$n != 1} { error "fault not planted" }
    spit $f $t
    set r [mezadd::bench::run $f $cell -pattern gray -tag fault_mn14]
    set bad [dict get $r failing_rows]
    list [dict get $r rows_ok] [expr {[llength $bad] > 0}] \
        [lsort -unique [lmap row $bad {lindex [mezadd::bench::expect $row] 0}]]
} -result {0 1 0}

test bench-4.2 {a failed ngspice run is an error naming the netlist and the log} -body {
    set f [file join $tmp badmodel.spice]
    spit $f [string map {sg13_lv_nmos sg13_lv_nmos_typo} [slurp $sized]]
    mezadd::bench::run $f $cell -pattern gray -tag badmodel
} -returnCodes error -match glob -result "ngspice failed on */badmodel.spice (corner tt): *; log */ngspice_tt.log"

test bench-4.3 {unknown corner and bad option values are refused} -body {
    list [catch {mezadd::bench::run $sized $cell -corner ff} m1] $m1 \
         [catch {mezadd::bench::run $sized $cell -load_fF abc} m2] $m2
} -result {1 {unknown corner "ff": known tt ss} 1 {bench option -load_fF must be a positive number, got "abc"}}

cleanupTests
