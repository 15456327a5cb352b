# bench.test -- the full-adder ngspice bench on the pre-layout netlists of mirror28, serf10,
# gdi10 and the clocked domino27 (sized with the defaults of their sizes.tcl).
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
    list [catch {mezadd::bench::run $sized $cell -corner xx} m1] $m1 \
         [catch {mezadd::bench::run $sized $cell -load_fF abc} m2] $m2 \
         [catch {mezadd::bench::run $sized $cell -vdd 1,2} m3] $m3
} -result {1 {unknown corner "xx": known tt ss ff sf fs} 1 {bench option -load_fF must be a positive number, got "abc"} 1 {bench option -vdd must be a positive number of volts, got "1,2"}}

# ================= the other topologies, pre-layout, default sizes; all runs in one parallel set
proc def_sized {c} {
    lindex [mezadd::netlist::sized $c [dict get [mezadd::netlist::read_sizes $c] default]] 0
}
proc copy_to {src name} {
    set f [file join $::tmp $name]; file copy -force $src $f; return $f
}
# copies, so that re-sizing one cell for another vector cannot change a netlist under a run
set net(serf10) [copy_to [def_sized serf10] serf10_default.spice]
set net(gdi10) [copy_to [def_sized gdi10] gdi10_default.spice]
set net(domino27) [copy_to [def_sized domino27] domino27_default.spice]
# planted faults in copies of the default domino27 netlist
set t [slurp $net(domino27)]
set tk $t
if {[regsub -line {^(XMN12 xs )K } $tk {\1k_cut } tk] != 1} { error "K cut not planted" }
set net(fault_kcut) [file join $tmp domino27_kcut.spice]; spit $net(fault_kcut) $tk
set tp $t
if {[regsub -line {^(XMP5 )xc (CLK VDD VDD )} $tp {\1xc_cut \2} tp] != 1} { error "MP5 cut not planted" }
set net(fault_mp5) [file join $tmp domino27_mp5.spice]; spit $net(fault_mp5) $tp

set runs {}; set keys {}
foreach {key cell} {serf10 serf10 gdi10 gdi10 domino27 domino27} {
    foreach c {tt ss} { lappend runs [list $net($key) $cell -corner $c -tag $key]; lappend keys $key/$c }
}
foreach key {fault_kcut fault_mp5} {
    lappend runs [list $net($key) domino27 -corner tt -tag $key]; lappend keys $key/tt
}
set t0 [clock milliseconds]
foreach k $keys r [mezadd::bench::run_set $runs] { set R($k) $r }
puts "[llength $runs] runs in parallel: [expr {([clock milliseconds]-$t0)/1000.0}] s"
foreach k $keys {
    set r $R($k)
    set line [format "%-18s rows_ok %s failing {%s} d_sum %s d_cout %s d_worst %s ps P %s uW e_cycle %s fJ e_in %s fJ swing %s (hi %s lo %s) verdict {%s} %s s" \
        $k [dict get $r rows_ok] [dict get $r failing_rows] [dict get $r d_sum_ps] [dict get $r d_cout_ps] \
        [dict get $r d_worst_ps] [dict get $r p_avg_uW] [dict get $r e_cycle_fJ] [dict get $r e_in_fJ] \
        [dict get $r swing] [dict get $r swing_hi] [dict get $r swing_lo] [dict get $r swing_verdict] [dict get $r runtime_s]]
    if {[dict get $r clocked]} {
        append line [format "\n%-18s   eval_ok %s {%s} precharge_ok %s {%s} d_clk_sum %s d_clk_cout %s d_pre_sum %s d_pre_cout %s d_in_sum %s d_in_cout %s ps e_vdd %s e_clk %s (q_clk %s fC, ideal source net %s) fJ" \
            "" [dict get $r eval_ok] [dict get $r eval_failing_rows] [dict get $r precharge_ok] [dict get $r precharge_failing_rows] \
            [dict get $r d_clk_sum_ps] [dict get $r d_clk_cout_ps] [dict get $r d_pre_sum_ps] [dict get $r d_pre_cout_ps] \
            [dict get $r d_in_sum_ps] [dict get $r d_in_cout_ps] [dict get $r e_vdd_fJ] [dict get $r e_clk_fJ] \
            [dict get $r q_clk_fC] [dict get $r e_clk_src_fJ]]
    }
    puts $line
}

# ---- serf10 and gdi10: logic at 0.8/0.2 VDD and the swing verdict, as measured.
# Both lose a threshold on passed levels (bulks on the rails): logically wrong at 0.8/0.2 VDD on
# these rows and REJECTED on swing. The rows are asserted, so a change of either shows.
set expect_fail(serf10) {{0 0 1} {0 1 0} {1 0 0} {1 1 0} {1 1 1}}
set expect_fail(gdi10) {{0 0 0} {0 0 1} {0 1 1} {1 0 1} {1 1 0}}
foreach cell {serf10 gdi10} {
    foreach c {tt ss} {
        test bench-5.1-$cell-$c "pre-layout $cell $c: rows_ok false on the weak rows" -body {
            set r $R($cell/$c)
            list [dict get $r rows_ok] [lsort -command mezadd::bench::RowCmp [dict get $r failing_rows]] [llength [dict get $r samples]]
        } -result [list 0 $expect_fail($cell) 25]

        test bench-5.2-$cell-$c "pre-layout $cell $c: swing verdict REJECTED, failing rows listed" -body {
            set r $R($cell/$c)
            lassign [mezadd::bench::swing_verdict $r] v sw rows
            list $v [expr {$sw < 0.9}] $rows [expr {$sw == [dict get $r swing]}] [dict get $r swing_verdict]
        } -result [list REJECTED 1 $expect_fail($cell) 1 [list REJECTED [dict get $R($cell/$c) swing] $expect_fail($cell)]]

        test bench-5.3-$cell-$c "pre-layout $cell $c: every listed row has a weak level in row_levels" -body {
            set r $R($cell/$c); set vdd [dict get $r vdd]; set out {}
            foreach row [lindex [dict get $r swing_verdict] 2] {
                set weak 0
                foreach o {sum cout} {
                    lassign [dict get $r row_levels $row $o] e v
                    if {($e && $v < 0.9*$vdd) || (!$e && $v > 0.1*$vdd)} { incr weak }
                }
                lappend out [expr {$weak > 0}]
            }
            lsort -unique $out
        } -result 1
    }
}

# ---- domino27, default sizes (the CIRCUITS.md defaults: MP11 restores K, one footer MN10 for both stages)
test bench-6.1 {domino27 is run clocked; clock timing stated in the result} -body {
    set r $R(domino27/tt)
    lmap k {clocked clk_period_ns clk_duty clk_fall_ps clk_rise_ps t_in_ps t_pre_sample_ps t_eval_sample_ps ports} {dict get $r $k}
} -result {1 2 0.500 0 1000 200 900 1900 {A B CIN CLK SUM COUT VDD VSS}}

test bench-6.2 {static cells carry no clock keys} -body {
    list [dict get $res tt clocked] [dict exists $res tt precharge_ok] [dict exists $R(serf10/tt) e_clk_fJ]
} -result {0 0 0}

foreach c {tt ss} {
    test bench-6.3-$c "domino27 default $c: all eight rows evaluate right, precharge right, every edge measured" -body {
        set r $R(domino27/$c)
        list [dict get $r rows_ok] [dict get $r eval_ok] [dict get $r eval_failing_rows] \
             [dict get $r precharge_ok] [dict get $r precharge_failing_rows] [dict get $r failing_rows] \
             [dict get $r missing_edges] [llength [dict get $r samples]] [llength [dict get $r pre_samples]]
    } -result {1 1 {} 1 {} {} {} 25 25}

    test bench-6.4-$c "domino27 default $c: CLK->SUM/COUT and precharge delays physical, keys consistent" -body {
        set r $R(domino27/$c)
        set T [expr {([dict get $r clk_rise_ps] - [dict get $r t_in_ps])}]
        list {*}[lmap k {d_clk_sum_ps d_clk_cout_ps d_pre_sum_ps d_pre_cout_ps} {inbound [dict get $r $k]}] \
            [expr {[dict get $r d_sum_ps] == [dict get $r d_clk_sum_ps] && [dict get $r d_cout_ps] == [dict get $r d_clk_cout_ps]}] \
            [expr {[dict get $r d_in_sum_ps] >= $T && [dict get $r d_in_sum_ps] <= $T + [dict get $r d_clk_sum_ps] + 0.2}] \
            [expr {[dict get $r d_in_cout_ps] >= $T && [dict get $r d_in_cout_ps] <= $T + [dict get $r d_clk_cout_ps] + 0.2}]
    } -result {1 1 1 1 1 1 1}

    test bench-6.6-$c "domino27 default $c: swing verdict ok (full levels at the samples)" -body {
        lrange [dict get $R(domino27/$c) swing_verdict] 0 0
    } -result ok
}

test bench-6.5 {domino27 energy: CLK charge counted, in the total, p_avg = e_cycle / T} -body {
    set r $R(domino27/tt)
    set ec [dict get $r e_clk_fJ]
    list [expr {$ec > 0.5 && $ec < 20}] \
         [expr {abs([dict get $r e_clk_fJ] - [dict get $r vdd]*[dict get $r q_clk_fC]) < 0.01}] \
         [expr {abs([dict get $r e_cycle_fJ] - [dict get $r e_vdd_fJ] - $ec) < 0.01}] \
         [expr {abs([dict get $r p_avg_uW] - [dict get $r e_cycle_fJ]/2.0) < 0.01}] \
         [expr {abs([dict get $r p_clk_uW] - $ec/2.0) < 0.01}] \
         [expr {[dict get $r e_vdd_fJ] > 1 && [dict get $r e_vdd_fJ] < 500}]
} -result {1 1 1 1 1 1}

test bench-6.7 {domino27 default: ss slower than tt (same run), CLK->SUM and CLK->COUT} -body {
    set t $R(domino27/tt); set s $R(domino27/ss)
    lmap k {d_clk_sum_ps d_clk_cout_ps} { expr {[dict get $s $k] / [dict get $t $k] > 1.1} }
} -result {1 1}

# ---- planted faults in domino27 (default sizes, tt, full pattern); the baseline is bench-6.3-tt (all rows right)
test bench-8.1 {fault: MN12's gate K cut (k_cut isolated) -> caught by the evaluate check only: SUM lost where K = A = 1} -body {
    set r $R(fault_kcut/tt)
    puts "fault K cut: rows_ok [dict get $r rows_ok] eval_ok [dict get $r eval_ok] precharge_ok [dict get $r precharge_ok]\
        eval failing {[dict get $r eval_failing_rows]}"
    set bad [lsort -command mezadd::bench::RowCmp [dict get $r eval_failing_rows]]
    list [dict get $r rows_ok] [dict get $r eval_ok] [dict get $r precharge_ok] $bad \
        [lsort -unique [lmap row $bad {lindex [mezadd::bench::expect $row] 0}]]
} -result {0 0 1 {{1 0 0} {1 1 1}} 1}

test bench-8.2 {fault: precharge PMOS MP5's drain cut (xc not precharged) -> caught by the precharge check} -body {
    set r $R(fault_mp5/tt)
    puts "fault MP5 cut: rows_ok [dict get $r rows_ok] eval_ok [dict get $r eval_ok] precharge_ok [dict get $r precharge_ok]\
        precharge failing {[dict get $r precharge_failing_rows]} eval failing {[dict get $r eval_failing_rows]}"
    # xc is never precharged, so COUT stays high: every precharge sample fails on COUT (SUM still resets),
    # and the evaluate check also fails exactly on the rows where COUT must be 0
    set pre [dict get $r precharge_levels]
    list [dict get $r rows_ok] [dict get $r precharge_ok] \
        [lsort -command mezadd::bench::RowCmp [dict get $r precharge_failing_rows]] \
        [lsort -unique [lmap row [dict keys $pre] {expr {[dict get $pre $row cout] > 0.8*[dict get $r vdd]}}]] \
        [lsort -unique [lmap row [dict keys $pre] {expr {[dict get $pre $row sum] < 0.2*[dict get $r vdd]}}]] \
        [dict get $r eval_ok] [lsort -command mezadd::bench::RowCmp [dict get $r eval_failing_rows]]
} -result {0 0 {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}} 1 1 0 {{0 0 0} {0 0 1} {0 1 0} {1 0 0}}}

# ---- the swing verdict: one number, judged on damaged levels
proc fake {levels {pre {}}} {
    set r [dict create vdd 1.2 swing 0.5 row_levels {}]
    foreach row {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}} {
        lassign [mezadd::bench::expect $row] es ec
        dict set r row_levels $row [dict create sum [list $es [expr {$es ? 1.2 : 0.0}]] cout [list $ec [expr {$ec ? 1.2 : 0.0}]]]
    }
    foreach {row out v} $levels { dict set r row_levels $row $out [list [lindex [dict get $r row_levels $row $out] 0] $v] }
    if {[llength $pre]} {
        foreach row [dict keys [dict get $r row_levels]] { dict set r precharge_levels $row {sum 0.0 cout 0.0} }
        foreach {row out v} $pre { dict set r precharge_levels $row $out $v }
    }
    return $r
}
test bench-9.1 {swing verdict: full levels ok; a high just below swing_min x VDD or a low just above (1 - swing_min) x VDD is REJECTED} -body {
    set m $mezadd::bench::swing_min
    list [mezadd::bench::swing_verdict [fake {}]] \
         [mezadd::bench::swing_verdict [fake [list {1 1 1} sum [expr {$m*1.2 + 0.001}]]]] \
         [mezadd::bench::swing_verdict [fake [list {1 1 1} sum [expr {$m*1.2 - 0.001}]]]] \
         [mezadd::bench::swing_verdict [fake [list {0 1 0} cout [expr {(1-$m)*1.2 + 0.001}] {0 0 1} sum 0.6]]]
} -result {{ok 0.5 {}} {ok 0.5 {}} {REJECTED 0.5 {{1 1 1}}} {REJECTED 0.5 {{0 0 1} {0 1 0}}}}

test bench-9.2 {swing verdict: a weak precharge low is REJECTED; missing rows are an error} -body {
    list [mezadd::bench::swing_verdict [fake {} {{1 0 1} cout 0.3}]] \
         [catch {mezadd::bench::swing_verdict [dict create vdd 1.2 swing 1 row_levels {{0 0 0} {sum {0 0} cout {0 0}}}]} m] $m
} -result {{REJECTED 0.5 {{1 0 1}}} 1 {swing verdict needs all 8 rows, the result has 1: {0 0 0}}}

test bench-9.3 {mirror28 passes the swing verdict at both corners} -body {
    list [lindex [dict get $res tt swing_verdict] 0] [lindex [dict get $res ss swing_verdict] 0] \
         [lindex [dict get $res tt swing_verdict] 2] [dict get $res tt swing_min]
} -result {ok ok {} 0.9}

cleanupTests
