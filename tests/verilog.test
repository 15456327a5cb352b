# verilog.test -- the Verilog models of the slices (cells/<cell>/<cell>.v) under Icarus
# Verilog (iverilog on PATH, -g2012 -gspecify). Exhaustive testbenches in tests/cases/verilog/
# print one result line per check and a final RESULT line; the tests assert on those lines.
# Planted faults: damaged copies of the models, written to <build>/verilog/damaged/, that each
# kind of check (function, precharge, evaluation stability, path delays, declared paths)
# must catch. Build products under <build>/verilog/ (<build>: MEZADD_BUILD, else build/).
package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases verilog]
source [file join $root flow env.tcl]
# this file's own build folder (MEZADD_BUILD, set per file by tests/all.tcl)
set bdir  [mezadd::path build verilog]
file mkdir [file join $bdir damaged]

set static_cells {mirror28 serf10 gdi10}
set all_cells    {mirror28 domino27 serf10 gdi10}

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc model {cell} { file join $::root cells $cell $cell.v }

# compile <model file> with the testbench of <cell> into <build>/verilog/<tag>.vvp and run it;
# returns vvp's output. Any compile error is an error of the test.
proc sim {cell modelfile tag} {
    set vvp [file join $::bdir $tag.vvp]
    file delete $vvp
    if {$cell eq "domino27"} {
        set cmd [list iverilog -g2012 -gspecify -o $vvp [file join $::cases tb_domino.v] $modelfile]
    } elseif {$cell eq "comp42"} {
        set cmd [list iverilog -g2012 -gspecify -o $vvp [file join $::cases tb_comp42.v] $modelfile]
    } else {
        set cmd [list iverilog -g2012 -gspecify -DCELL=$cell -o $vvp [file join $::cases tb_static.v] $modelfile]
    }
    # Icarus warns "Timing checks are not supported" on stderr for $setuphold: keep it, don't fail on it
    set log [exec {*}$cmd 2>@1]
    spit [file join $::bdir $tag.compile.log] $log
    set out [exec vvp -n $vvp 2>@1]
    spit [file join $::bdir $tag.log] $out
    return $out
}

# summary of a testbench run: {result rows checks fail nrow nbad}
#   result/rows/checks/fail from the RESULT line; nrow = truth-table rows printed OK or BAD
#   (ROW lines of the static bench, EVAL lines of the domino bench); nbad = lines ending BAD
proc summary {out} {
    if {![regexp -line {^RESULT (PASS|FAIL) rows=(\d+) checks=(\d+) fail=(\d+)$} $out -> r rows checks fail]} {
        return [list NORESULT - - - - -]
    }
    set nrow [llength [regexp -all -inline -line {^(?:ROW|EVAL) row=\d+ .* (?:OK|BAD)$} $out]]
    set nbad [llength [regexp -all -inline -line {^\S+ .* BAD$} $out]]
    list $r $rows $checks $fail $nrow $nbad
}
proc count {out re} { regexp -all -line -- $re $out }

# the specify block of a model file: {paths setuphold delays params}
#   paths: sorted "edge in out" (edge "-" for a level path); setuphold: sorted "edge ref edge data";
#   delays: the delay expressions of every path; params: dict specparam -> value
proc specify_of {file} {
    set t [slurp $file]
    regsub -all {//[^\n]*} $t {} t
    regsub -all {/\*.*?\*/} $t {} t
    set params [dict create]
    foreach {- n v} [regexp -all -inline {specparam\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*;} $t] { dict set params $n $v }
    if {![regexp {\mspecify\M(.*?)\mendspecify\M} $t -> body]} { return [list {} {} {} $params] }
    set paths {}; set sh {}; set delays {}
    foreach stmt [split $body ";"] {
        set stmt [string trim $stmt]
        if {[regexp {^\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*\(?\s*(\w+)[^)]*\)?\s*\)\s*=\s*\((.*)\)$} $stmt -> e in out d]} {
            lappend paths [list [expr {$e eq "" ? "-" : $e}] $in $out]
            lappend delays {*}[lmap x [split $d ,] {string trim $x}]
        } elseif {[regexp {^\$setuphold\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)} $stmt -> e1 r e2 dd]} {
            lappend sh [list $e1 $r $e2 $dd]
        }
    }
    list [lsort $paths] [lsort $sh] $delays $params
}
proc expected_paths {cell} {
    set p {}
    if {$cell eq "domino27"} {
        foreach o {SUM COUT} { lappend p [list posedge CLK $o] [list negedge CLK $o] }
    }
    if {$cell eq "comp42"} {
        # COUT is FA1's carry: it does not depend on X4 or CIN
        foreach i {X1 X2 X3 X4 CIN} { foreach o {SUM CARRY} { lappend p [list - $i $o] } }
        foreach i {X1 X2 X3} { lappend p [list - $i COUT] }
        return [lsort $p]
    }
    foreach i {A B CIN} { foreach o {SUM COUT} { lappend p [list - $i $o] } }
    lsort $p
}
proc expected_setuphold {} {
    set s {}
    foreach i {A B CIN} { foreach e {posedge negedge} { lappend s [list posedge CLK $e $i] } }
    lsort $s
}
# every path delay must be a specparam marked as a placeholder; returns the offenders
proc non_placeholder_delays {file} {
    lassign [specify_of $file] - - delays params
    set bad {}
    foreach d $delays {
        if {![string match *_PLACEHOLDER $d] || ![dict exists $params $d]} { lappend bad $d }
    }
    lsort -unique $bad
}

# a damaged copy of a model: regsub must change something, else the fault is not planted
proc damage {cell kind re sub} {
    set t [slurp [model $cell]]
    if {[regsub -all -- $re $t $sub t] == 0} { error "damage $kind/$cell: pattern '$re' not found" }
    set f [file join $::bdir damaged ${kind}_$cell.v]
    spit $f $t
    return $f
}

# measured delays vs the specparams: {n_measured mismatches}
proc delay_mismatches {cell out} {
    lassign [specify_of [model $cell]] - - - params
    set n 0; set bad {}
    if {$cell eq "domino27"} {
        set want [dict create posedge,SUM tEVAL_SUM_PLACEHOLDER posedge,COUT tEVAL_COUT_PLACEHOLDER \
                              negedge,SUM tPRE_PLACEHOLDER negedge,COUT tPRE_PLACEHOLDER]
        set re {^DELAY row=(\d+) edge=(\w+) out=(\w+) ps=(-?\d+) (?:OK|BAD)$}
    } else {
        set want [dict create SUM tSUM_PLACEHOLDER CARRY tCARRY_PLACEHOLDER COUT tCOUT_PLACEHOLDER]
        set re {^DELAY row=(\d+) in=(\w+) out=(\w+) ps=(-?\d+) (?:OK|BAD)$}
    }
    foreach {- row a o ps} [regexp -all -inline -line $re $out] {
        incr n
        set key [expr {$cell eq "domino27" ? "$a,$o" : $o}]
        set exp [expr {round([dict get $params [dict get $want $key]] * 1000.0)}]
        if {$ps != $exp} { lappend bad "row $row $a->$o: $ps ps, specify $exp ps" }
    }
    list $n $bad
}

# ---- the good models
set out [dict create]
foreach cell $all_cells { dict set out $cell [sim $cell [model $cell] $cell] }

foreach cell $all_cells {
    test verilog-1.$cell "$cell: module named after the cell, ports in CIRCUITS.md order, no power pins" -body {
        regexp {\mmodule\s+(\w+)\s*\(([^)]*)\)} [slurp [model $cell]] -> name ports
        list $name [regexp -all -inline {\w+} $ports]
    } -result [list $cell [expr {$cell eq "domino27" ? {A B CIN CLK SUM COUT} : {A B CIN SUM COUT}}]]

    test verilog-2.$cell "$cell: all 8 rows checked, no failure, testbench PASS" -body {
        summary [dict get $out $cell]
    } -result [expr {$cell eq "domino27" ? {PASS 8 44 0 8 0} : {PASS 8 68 0 8 0}}]

    test verilog-3.$cell "$cell: specify declares every expected path, all delays marked placeholders" -body {
        lassign [specify_of [model $cell]] paths sh
        list [expr {$paths eq [expected_paths $cell]}] [llength $paths] \
             [expr {$cell eq "domino27" ? $sh eq [expected_setuphold] : $sh eq {}}] [non_placeholder_delays [model $cell]]
    } -result [list 1 [expr {$cell eq "domino27" ? 10 : 6}] 1 {}]

    test verilog-4.$cell "$cell: measured path delays (non-zero) equal the specify values" -body {
        delay_mismatches $cell [dict get $out $cell]
    } -result [list [expr {$cell eq "domino27" ? 16 : 36}] {}]
}

test verilog-5.1 {static cells: 24 single-input edges each, values checked after the edge} -body {
    lmap c $static_cells { count [dict get $out $c] {^EDGE row=\d+ in=\w+ .* OK$} }
} -result {24 24 24}

test verilog-5.2 {domino27: each row precharged before and after evaluation (16 PRE checks)} -body {
    count [dict get $out domino27] {^PRE row=\d+ phase=(before|after) SUM=0 COUT=0 OK$}
} -result 16

test verilog-5.3 {domino27: input edge while CLK=1 and setup violation give X and a warning; precharge clears} -body {
    set o [dict get $out domino27]
    list [regexp -all -inline -line {^VIOL .*$} $o] \
         [count $o {^WARNING domino27 tb\.dut: input change while CLK = 1 }] \
         [count $o {^WARNING domino27 tb\.dut: setup violation }] [count $o {^WARNING}]
} -result [list {{VIOL kind=eval SUM=x COUT=x exp=x OK} {VIOL kind=clear SUM=0 COUT=0 exp=0 OK} {VIOL kind=setup SUM=x COUT=x exp=x OK} {VIOL kind=clear SUM=0 COUT=0 exp=0 OK}} 1 1 2]

# ---- planted faults: each must make its check fail
# function: COUT from the wrong function
set dmg_func [dict create \
    mirror28 [list {or  \(COUT,} {and (COUT,}] \
    serf10   [list {int_x \? A : CIN} {int_x ? CIN : A}] \
    gdi10    [list {int_h \? CIN : A} {int_h ? A : CIN}] \
    domino27 [list {int_c = \(A & B\) \| \(A & CIN\) \| \(B & CIN\);} {int_c = A ^ B ^ CIN;}]]
foreach cell $all_cells {
    test verilog-6.$cell "fault: $cell with COUT from the wrong function makes the testbench FAIL on rows" -body {
        set f [damage $cell func {*}[dict get $dmg_func $cell]]
        set o [sim $cell $f damaged_func_$cell]
        set bad [count $o {^(ROW|EVAL) row=\d+ .* BAD$}]
        list [lindex [summary $o] 0] [expr {$bad > 0}]
    } -result {FAIL 1}
}

test verilog-7.1 {fault: domino27 that does not precharge makes the testbench FAIL on PRE checks} -body {
    set f [damage domino27 noprecharge {int_s = 1'b0;\s*int_c = 1'b0;} {}]
    set o [sim domino27 $f damaged_noprecharge]
    set bad [count $o {^PRE row=\d+ phase=after .* BAD$}]
    list [lindex [summary $o] 0] [expr {$bad > 0}]
} -result {FAIL 1}

test verilog-7.2 {fault: domino27 that ignores input edges during evaluation makes the VIOL eval check FAIL} -body {
    set f [damage domino27 nostable {(input change while CLK = 1 \(evaluation\)[^\n]*\n[^\n]*\n)\s*int_s = 1'bx;\s*int_c = 1'bx;} {\1}]
    set o [sim domino27 $f damaged_nostable]
    list [lindex [summary $o] 0] [count $o {^VIOL kind=eval .* BAD$}]
} -result {FAIL 1}

test verilog-7.3 {fault: domino27 without the setup check makes the VIOL setup check FAIL} -body {
    set f [damage domino27 nosetup {have_in && \(\$realtime - t_in\) < tSETUP_PLACEHOLDER} {1'b0}]
    set o [sim domino27 $f damaged_nosetup]
    list [lindex [summary $o] 0] [count $o {^VIOL kind=setup .* BAD$}]
} -result {FAIL 1}

foreach cell {mirror28 domino27} {
    test verilog-8.$cell "fault: $cell with its path delays removed (zero delay) makes the DELAY checks FAIL" -body {
        set f [damage $cell nodelay {\(tS\w+_PLACEHOLDER,\s*\w+\)|\(tC\w+_PLACEHOLDER,\s*\w+\)|\(tE\w+_PLACEHOLDER,\s*\w+\)|\(tP\w+_PLACEHOLDER,\s*\w+\)|\(tI\w+_PLACEHOLDER,\s*\w+\)} {(0, 0)}]
        set o [sim $cell $f damaged_nodelay_$cell]
        lassign [delay_mismatches $cell $o] n mism
        list [lindex [summary $o] 0] [expr {[count $o {^DELAY .* BAD$}] == $n}] [expr {[llength $mism] == $n}]
    } -result {FAIL 1 1}

    test verilog-9.$cell "fault: $cell with a path missing and a literal delay is caught by the specify text check" -body {
        set f [damage $cell nopath {\n\s*\(B\s+=> COUT\)[^\n]*} {}]
        set t [slurp $f]; regsub {\(A   => SUM\)  = \(\w+,} $t {(A   => SUM)  = (0.1,} t; spit $f $t
        lassign [specify_of $f] paths
        list [expr {$paths eq [expected_paths $cell]}] [llength $paths] [non_placeholder_delays $f]
    } -result [list 0 [expr {$cell eq "domino27" ? 9 : 5}] 0.1]
}

# ---- the 4:2 compressor (two adders; 32 rows, 160 single-input edges)
set out42 [sim comp42 [model comp42] comp42]
test verilog-10.1 {comp42: module named after the cell, ports in CIRCUITS.md order, no power pins} -body {
    regexp {\mmodule\s+(\w+)\s*\(([^)]*)\)} [slurp [model comp42]] -> name ports
    list $name [regexp -all -inline {\w+} $ports]
} -result {comp42 {X1 X2 X3 X4 CIN SUM CARRY COUT}}
test verilog-10.2 {comp42: all 32 rows and 160 edges checked, no failure, testbench PASS} -body {
    list [summary $out42] [count $out42 {^EDGE row=\d+ in=\w+ .* OK$}]
} -result {{PASS 32 480 0 32 0} 160}
test verilog-10.3 {comp42: specify declares the 13 paths (no X4 or CIN -> COUT), all delays placeholders} -body {
    lassign [specify_of [model comp42]] paths
    list [expr {$paths eq [expected_paths comp42]}] [llength $paths] [non_placeholder_delays [model comp42]]
} -result {1 13 {}}
test verilog-10.4 {comp42: measured path delays (non-zero) equal the specify values} -body {
    delay_mismatches comp42 $out42
} -result {288 {}}
test verilog-10.5 {fault: comp42 whose COUT takes X4 instead of X3 makes the testbench FAIL on rows} -body {
    set f [damage comp42 func {and \(int_23, X2, X3\);} {and (int_23, X2, X4);}]
    set o [sim comp42 $f damaged_func_comp42]
    list [lindex [summary $o] 0] [expr {[count $o {^ROW row=\d+ .* BAD$}] > 0}]
} -result {FAIL 1}
test verilog-10.6 {fault: comp42 with its X4 -> CARRY path missing is caught by the specify text check} -body {
    set f [damage comp42 nopath {\n\s*\(X4\s+=> CARRY\)[^\n]*} {}]
    lassign [specify_of $f] paths
    list [expr {$paths eq [expected_paths comp42]}] [llength $paths]
} -result {0 12}

test verilog-9.3 {fault: domino27 missing a $setuphold check is caught} -body {
    set f [damage domino27 nosetuphold {\n\s*\$setuphold \(posedge CLK, negedge CIN[^\n]*} {}]
    lassign [specify_of $f] - sh
    list [expr {$sh eq [expected_setuphold]}] [llength $sh]
} -result {0 5}

cleanupTests
