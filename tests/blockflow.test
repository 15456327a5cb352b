# blockflow.test -- the block comparison's own logic, on small synthetic inputs (no ORFS run):
# the twin's choice of lookahead, the verdict "meets at slow", the bisection of the clock
# period, the grid, the tree depth of a netlist, the activity power read from OpenSTA's report,
# the SDC written for a period, and the targets' verdict against the twin at each term's edge.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. block flow.tcl]
source [file join $here .. flow targets.tcl]

proc slack {setup hold} { return [dict create sta_slow [dict create setup $setup hold $hold]] }
proc twin {adder setup} { return [dict merge [slack $setup 0.1] [dict create spec [dict create adder $adder]]] }
proc adder_of {r} { return [dict get $r spec adder] }

# --- the twin: the larger slow setup slack, in both orders of the values; a tie or a failed
# run as stated
test blockflow-better-1 "the twin with the larger slow slack wins: Brent-Kung ahead" {
    adder_of [mezadd::block::better [twin ks 1.0] [twin bk 2.0]]
} bk
test blockflow-better-2 "the twin with the larger slow slack wins: Kogge-Stone ahead" {
    adder_of [mezadd::block::better [twin ks 2.0] [twin bk 1.0]]
} ks
test blockflow-better-3 "equal slack: Kogge-Stone, the platform's default" {
    adder_of [mezadd::block::better [twin ks 1.5] [twin bk 1.5]]
} ks
test blockflow-better-4 "a twin that did not finish never wins over one that did, either way" {
    list [adder_of [mezadd::block::better [dict create spec {adder ks} error x] [twin bk -3.0]]] \
         [adder_of [mezadd::block::better [twin ks -3.0] [dict create spec {adder bk} error x]]]
} {bk ks}
test blockflow-better-5 "negative slacks: the less negative wins, in both orders" {
    list [adder_of [mezadd::block::better [twin ks -0.2] [twin bk -0.1]]] \
         [adder_of [mezadd::block::better [twin ks -0.1] [twin bk -0.2]]]
} {bk ks}

# --- meets at slow: setup and hold slack >= 0; each term alone just past 0 fails
test blockflow-meets-edge "meets: 0 / 0 passes, setup -0.001 fails, hold -0.001 fails, a failed run fails" {
    list [mezadd::block::meets [slack 0.0 0.0]] [mezadd::block::meets [slack -0.001 0.0]] \
         [mezadd::block::meets [slack 0.0 -0.001]] [mezadd::block::meets [dict create error x]] \
         [mezadd::block::meets [dict create sta_slow {setup 0.001 hold 0.0} sta_typ {setup -1 hold -1}]]
} {1 0 0 0 1}

# --- the bisection against an oracle "meets iff p >= limit"
proc bisect {cp limit} {
    set st [list 0 $mezadd::block::period0 0]
    set tried {}
    while {[set p [mezadd::block::next_period $st $cp]] ne ""} {
        set met [expr {$p >= $limit}]
        lappend tried $p
        set st [mezadd::block::bisect_step $st $p $met]
    }
    return [list $tried [format %.2f [lindex $st 1]]]
}
test blockflow-bisect-below "critical path meets: bisection between cp/2 and cp, the least period that met, within the step count" {
    bisect 4.0 3.33
} {{4.00 3.00 3.50 3.25 3.38} 3.38}
test blockflow-bisect-above "critical path misses: bisection between cp and 10 ns" {
    bisect 4.0 5.0
} {{4.00 7.00 5.50 4.75 5.13} 5.13}
test blockflow-bisect-steps "the number of ORFS runs is the stated step count" {
    llength [lindex [bisect 4.0 3.33] 0]
} $mezadd::block::steps
test blockflow-bisect-never "nothing meets: the tightest stays the default clock" {
    lindex [bisect 4.0 100] 1
} [format %.2f $mezadd::block::period0]
test blockflow-grid "periods round up to the 0.01 ns grid; on the grid (within floating-point noise: 0.1 * 33.3) they stay" {
    list [mezadd::block::on_grid 3.331] [mezadd::block::on_grid 3.33] [mezadd::block::on_grid [expr {0.1 * 33.3}]]
} {3.34 3.33 3.33}

# --- tree depth: our cells (pattern) on one path; a register cuts the path, a kit gate and an
# assign pass it
proc inst {m n args} {
    set t "  $m $n (\n"
    set pins [lmap {p net} $args { string cat "    ." $p "(" $net ")" }]
    append t [join $pins ",\n"] "\n  );\n"
}
set fa {mirror28_\w+}
test blockflow-depth-ripple "a ripple of three full adders: depth 3" {
    mezadd::block::tree_depth [join [list \
        [inst mirror28_x1_even u0 A a0 B b0 CIN c0 SUM s0 COUT c1] \
        [inst mirror28_x1_odd u1 A a1 B b1 CIN c1 SUM s1 COUT c2] \
        [inst mirror28_x1_even u2 A a2 B b2 CIN c2 SUM s2 COUT c3]] ""] $fa
} 3
test blockflow-depth-tree "two full adders into a third (a tree): depth 2; through a kit inverter and an assign: still 2" {
    set t [join [list \
        [inst mirror28_x1_even u0 A a0 B b0 CIN c0 SUM s0 COUT k0] \
        [inst mirror28_x1_odd u1 A a1 B b1 CIN c1 SUM s1 COUT k1] \
        [inst mirror28_x1_even u2 A s0 B s1 CIN k0 SUM y COUT z]] ""]
    set t2 [join [list [string map {"A(s0)" "A(s0n)"} $t] [inst sg13g2_inv_1 i0 A s0 Y s0x] "  assign s0n = s0x;\n"] ""]
    list [mezadd::block::tree_depth $t $fa] [mezadd::block::tree_depth $t2 $fa]
} {2 2}
test blockflow-depth-register "a flip-flop between two full adders cuts the path: depth 1" {
    mezadd::block::tree_depth [join [list \
        [inst mirror28_x1_even u0 A a0 B b0 CIN c0 SUM s0 COUT k0] \
        [inst sg13g2_dfrbpq_1 r0 CLK clk D s0 RESET_B rst Q q0] \
        [inst mirror28_x1_odd u1 A q0 B b1 CIN c1 SUM s1 COUT k1]] ""] $fa
} 1

test blockflow-depth-comp42 "a compressor's COUT does not depend on its CIN: a row of two, COUT into CIN, is depth 2 through SUM, not a chain" {
    set row [join [list \
        [inst comp42_x1_even u0 X1 a0 X2 b0 X3 c0 X4 d0 CIN z SUM s0 CARRY k0 COUT o0] \
        [inst comp42_x1_odd u1 X1 a1 X2 b1 X3 c1 X4 d1 CIN o0 SUM s1 CARRY k1 COUT o1] \
        [inst comp42_x1_even u2 X1 a2 X2 b2 X3 c2 X4 d2 CIN o1 SUM s2 CARRY k2 COUT o2]] ""]
    list [mezadd::block::tree_depth $row {comp42_\w+}] \
        [mezadd::block::tree_depth [string map {comp42_x1 cmp} $row] {cmp\w+}]
} {2 3}

test blockflow-depth-unequal "the deeper of two branches counts (two cells then one, against one), whichever is listed first" {
    set deep [join [list [inst mirror28_x1_even u0 A a0 B b0 CIN c0 SUM s0 COUT k0] \
        [inst mirror28_x1_odd u1 A s0 B b1 CIN k0 SUM s1 COUT k1]] ""]
    set shallow [inst mirror28_x1_even u3 A a3 B b3 CIN c3 SUM s3 COUT k3]
    set top [inst mirror28_x1_odd u2 A s1 B s3 CIN k3 SUM y COUT z]
    list [mezadd::block::tree_depth "$deep$shallow$top" $fa] [mezadd::block::tree_depth "$top$shallow$deep" $fa]
} {3 3}

# --- power from activity: the Total row, and read_vcd must have annotated pins
set report "Annotated 551 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
Sequential           1.081262e-04 4.574417e-06 8.544109e-09 1.127092e-04  68.1%
Total                1.317858e-04 3.376317e-05 5.354791e-08 1.656025e-04 100.0%
"
test blockflow-power "the Total column of the Total row, and the annotated pin count" {
    mezadd::block::power_of $report
} {1.656025e-04 551}
test blockflow-power-noannot "no pin annotated (the VCD's scope missed the netlist): an error, not a power" -body {
    mezadd::block::power_of [string map {"Annotated 551" "Annotated 0"} $report]
} -returnCodes error -result "read_vcd annotated no pin of the routed netlist"
test blockflow-power-nototal "no Total row: an error" -body {
    mezadd::block::power_of [string map {"Total   " "Sum     "} $report]
} -returnCodes error -result "no Total row in report_power"

test blockflow-sdc "the SDC of a run: block/constraint.sdc with its period literal replaced, nothing else" {
    set out [file join [mezadd::path build] blockflow constraint.sdc]
    file mkdir [file dirname $out]
    mezadd::block::write_sdc 3.38 $out
    set src [mezadd::block::slurp [file join $here .. block constraint.sdc]]
    set got [mezadd::block::slurp $out]
    list [regexp -line {^set clk_period 3.38$} $got] [string equal [regsub -line {^set clk_period .*$} $src X] \
        [regsub -line {^set clk_period .*$} $got X]]
} {1 1}

# --- the targets' verdict against the twin, each term just inside and just past its limit
set v0 [dict create tree 1 wns 0.0 area 85.0 area_twin 100.0 power 1.0 power_twin 1.0]
test blockflow-twin-edge "verdict: every term at its limit passes; each term alone just past it fails" {
    set out [list [mezadd::targets::TwinTerms $v0]]
    foreach {k x} {wns -0.001 area 100.001 power 1.0001} {
        set v $v0
        if {$k eq "area"} { dict set v tree 0 }
        lappend out [mezadd::targets::TwinTerms [dict set v $k $x]]
    }
    set v $v0
    lappend out [mezadd::targets::TwinTerms [dict set v area 85.001]]
    set v $v0
    lappend out [mezadd::targets::TwinTerms [dict set v tree 0]]
} {{} {{wns -0.001}} {{area 1.000}} {{power 1.000}} {{area85 0.850}} {}}
test blockflow-twin-nontree "a design without a tree is held to the twin's area, not 0.85 of it" {
    set v $v0
    dict set v tree 0
    list [mezadd::targets::TwinTerms [dict set v area 99.9]] [mezadd::targets::TwinTerms [dict set v tree 1]]
} {{} {{area85 0.999}}}
test blockflow-twin-unreadable "a figure that cannot be read fails the verdict" {
    set v $v0
    mezadd::targets::TwinTerms [dict set v power n/a]
} {{power unreadable}}

# --- the targets read reports/block.md: the comparison row of a design, and the least slow
# slack of ours at 10 ns over the design tables (the least of unequal values, in both orders)
proc fake_report {text} {
    set root [file join [mezadd::path build] blockflow root]
    file mkdir [file join $root reports]
    set f [open [file join $root reports block.md] w]; puts -nonewline $f $text; close $f
    return $root
}
set against "| design | multiplier or multi-operand sum | twin's tightest clock (ns) | ours slow setup / hold slack (ns) | cell area ours / twin (um^2) | area ratio | activity power ours / twin (mW) | power ratio |
|---|---|---|---|---|---|---|---|
| mul4 | yes | 2.66 | -0.012 / 0.100 | 80.00 / 100.00 | 0.800 | 0.1500 / 0.1400 | 1.071 |
| add8 | no | 1.90 | 0.004 / 0.050 | 99.00 / 100.00 | 0.990 | 0.1000 / 0.1000 | 1.000 |
"
test blockflow-twin-row "a design's row of the comparison table read back: its figures and the failing terms" {
    set root [fake_report $against]
    list [mezadd::targets::TwinFigures $root mul4] [lindex [mezadd::targets::TwinRow $root mul4] 0] \
         [lindex [mezadd::targets::TwinRow $root add8] 0]
} {{tree 1 period 2.66 wns -0.012 area 80.00 area_twin 100.00 power 0.1500 power_twin 0.1400} 0 1}
test blockflow-twin-row-missing "a design without a row is missing, never met" -body {
    mezadd::targets::TwinRow [fake_report $against] mac8
} -returnCodes error -match glob -result "missing: no row of mac8*"

proc design_table {d setup hold} {
    return "## $d

| | twin, 2.00 ns | ours tree, 2.00 ns | twin, 10.00 ns | ours tree, 10.00 ns | ours area, 10.00 ns |
|---|---|---|---|---|---|
| worst setup slack / TNS slow (ns) | -5.000 / 0 | -4.000 / 0 | 1.000 / 0 | [lindex $setup 0] / 0 | [lindex $setup 1] / 0 |
| worst hold slack typ / slow (ns) | 0.1 / -9.000 | 0.1 / -9.000 | 0.1 / 0.3 | 0.1 / [lindex $hold 0] | 0.1 / [lindex $hold 1] |
"
}
test blockflow-slack-least "the least slow slack of ours at 10 ns, whichever run and term holds it, in either order; the tight clock's and the twin's never count" {
    set a [design_table add8 {3.0 1.5} {0.2 0.4}]
    set b [design_table mul4 {2.0 2.5} {0.05 0.6}]
    list [lindex [mezadd::targets::measure_block_slack_slow [fake_report "$a\n$b"]] 0] \
         [lindex [mezadd::targets::measure_block_slack_slow [fake_report "$b\n$a"]] 0] \
         [lindex [mezadd::targets::measure_block_slack_slow [fake_report [design_table add8 {0.2 -0.001} {0.5 0.5}]]] 0]
} {0.05 0.05 -0.001}

cleanupTests
