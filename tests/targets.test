# targets.test -- reports/targets.md is current and well formed, a missing measurement is "not
# met" (never dropped), a skipped test fails the run, a failed test is listed by name before the
# totals, and `make release` refuses while a row is
# not met (and accepts a copy whose rows are all met).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root flow release.tcl]
source [file join $root flow env.tcl]
set tmp [mezadd::build_dir targets_test]
set committed [file join $root reports targets.md]

proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc spit {p t} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $t; close $f }
# A copy of the files the list is made from (goals, reports, datasheets) under DIR.
proc copy_tree {dir} {
    file delete -force $dir
    file mkdir $dir
    foreach d {tech reports lib cells} { file copy [file join $::root $d] $dir }
    return $dir
}
proc row_of {md id} {
    foreach l [split $md \n] { if {[string match "| $id:*" $l]} { return $l } }
    return ""
}

test targets-current {reports/targets.md equals one regenerated from tech/targets.tcl and the committed reports} {
    expr {[mezadd::targets::markdown $root] eq [slurp $committed]}
} 1

test targets-wellformed {every goal appears once in the committed list, every verdict is met or not met} {
    set ids [lmap r [mezadd::targets::parse $committed] {lindex [split [lindex $r 0] :] 0}]
    list [expr {[lsort $ids] eq [lsort [lmap g [mezadd::targets::goals $root] {dict get $g id}]]}] \
         [llength $ids] [expr {[llength $ids] >= 11}]
} [list 1 [llength [mezadd::targets::goals $root]] 1]

test targets-missing-kept {a report removed: its row stays, "missing", not met} {
    set d [copy_tree [file join $tmp missing]]
    file delete [file join $d reports mirror28.md]
    set r [row_of [mezadd::targets::markdown $d] mirror28_sites]
    list [string match "*missing: reports/mirror28.md not found*" $r] [string match "*| not met |*" $r]
} {1 1}

test targets-stale-caught {a report changed (17 -> 16 sites): the regenerated list differs from the committed one and the row turns met} {
    set d [copy_tree [file join $tmp stale]]
    set p [file join $d reports mirror28.md]
    spit $p [regsub {\| slice \| \d+ sites} [slurp $p] {| slice | 16 sites}]
    set md [mezadd::targets::markdown $d]
    list [expr {$md eq [slurp $committed]}] [string match "*| met |*" [row_of $md mirror28_sites]]
} {0 1}

# the Overview of reports/block.md: "| design | run | fa | depth | sim | DRC | LVS | slack |"
proc overview_drc {text design run n} {
    return [regsub "(\n\\| $design \\| $run \\| \[^|\]*\\| \[^|\]*\\| \[^|\]*\\| )\\d+ \\|" $text "\\1$n |"]
}
test targets-block-fault {block_no_hooks: every run of ours at DRC 0 is met; one run of ours with DRC items (the rest clean) is not met, named; a twin's items do not count} {
    set d [copy_tree [file join $tmp blockfault]]
    set p [file join $d reports block.md]
    set t [slurp $p]
    foreach l [regexp -all -inline -line {^\| \S+ \| ours [^|]*\|} $t] {
        lassign [lmap x [split $l |] {string trim $x}] - dd run
        set t [overview_drc $t $dd [string map {. \\.} $run] 0]
    }
    spit $p $t
    set r0 [row_of [mezadd::targets::markdown $d] block_no_hooks]
    spit $p [overview_drc $t add8 {twin, 10\.00 ns} 5]
    set r1 [row_of [mezadd::targets::markdown $d] block_no_hooks]
    spit $p [overview_drc $t add8 {ours area, 10\.00 ns} 3]
    set r2 [row_of [mezadd::targets::markdown $d] block_no_hooks]
    list [string match "*| met |*" $r0] [string match "*| met |*" $r1] \
        [string match "*add8 ours area, 10.00 ns: DRC 3*" $r2] [string match "*| not met |*" $r2]
} {1 1 1 1}

test targets-abut-fault {reports/abut.md with DRC items, with an incomplete set, or with one item in the live rows or one short in the live stack, turns abut_all_kit to not met} {
    set d [copy_tree [file join $tmp abutfault]]
    set p [file join $d reports abut.md]
    set orig [slurp $p]
    spit $p [regsub {run_drc.py items \d+, shorts \d+} $orig {run_drc.py items 3, shorts 0}]
    set r1 [row_of [mezadd::targets::markdown $d] abut_all_kit]
    spit $p [regsub {exhaustive sets complete} $orig {exhaustive sets incomplete}]
    set r2 [row_of [mezadd::targets::markdown $d] abut_all_kit]
    spit $p [regsub {live check of the real macros: rows \d+ items} $orig {live check of the real macros: rows 1 items}]
    set r3 [row_of [mezadd::targets::markdown $d] abut_all_kit]
    spit $p [regsub {stacked (\d+) items, \d+ shorts} $orig {stacked \1 items, 1 shorts}]
    set r4 [row_of [mezadd::targets::markdown $d] abut_all_kit]
    list [string match "*| 3 (3 run_drc.py items*| not met |*" $r1] [string match "*missing:*incomplete*| not met |*" $r2] \
        [string match "*| 1 (0 run_drc.py items, 0 shorts; live rows and stack 1;*| not met |*" $r3] \
        [string match "*| 1 (0 run_drc.py items, 0 shorts; live rows and stack 1;*| not met |*" $r4] \
        [string match "*| 0 (0 run_drc.py items*| met |*" [row_of [mezadd::targets::markdown [spit $p $orig; set d]] abut_all_kit]]
} {1 1 1 1 1}

# block_slack_slow: the least of the designs' slow setup and hold slacks. Two designs with unequal
# slacks, the smaller one first and then last: the same least either way (min, not max, not the
# first or last read); a slack just below 0 in one design alone turns the row to not met, 0 keeps it met.
# a reports/block.md of two designs: ours at 10 ns (setup, hold at slow) beside a twin and a
# tight-clock run of ours whose (negative) slacks never count
proc slack_md {d1 s1 h1 d2 s2 h2} {
    set out "# blocks\n\n"
    foreach {d s h} [list $d1 $s1 $h1 $d2 $s2 $h2] {
        append out "## $d\n\n| | twin, 2.00 ns | ours tree, 2.00 ns | twin, 10.00 ns | ours tree, 10.00 ns |\n|---|---|---|---|---|\n"
        append out "| worst setup slack / TNS slow (ns) | -1.000 / -3.0 | -2.000 / -5.0 | 7.000 / 0.000 | $s / 0.000 |\n"
        append out "| worst hold slack typ / slow (ns) | 0.300 / -0.500 | 0.300 / -0.600 | 0.300 / 0.400 | 0.300 / $h |\n\n"
    }
    return $out
}
test targets-slack-least {block_slack_slow takes the least slow slack over designs and kinds, in either order; -0.001 ns fails, 0 passes} {
    set d [copy_tree [file join $tmp slack]]
    set p [file join $d reports block.md]
    set out {}
    foreach args {{a 0.900 0.500 b 0.200 0.600} {b 0.200 0.600 a 0.900 0.500} {a 0.900 0.150 b 0.200 0.600}
                  {a 0.900 0.500 b -0.001 0.600} {a 0.900 0.000 b 0.200 0.600}} {
        spit $p [slack_md {*}$args]
        lappend out [lrange [mezadd::targets::measure_block_slack_slow $d] 0 0] \
            [string match "*| [expr {[lindex [mezadd::targets::measure_block_slack_slow $d] 0] >= 0 ? "met" : "not met"}] |*" \
                [row_of [mezadd::targets::markdown $d] block_slack_slow]]
    }
    set out
} {0.200 1 0.200 1 0.150 1 -0.001 1 0.000 1}
test targets-slack-verdict {block_slack_slow: a design's slow slack at -0.001 ns is not met, at 0.000 ns met} {
    set d [copy_tree [file join $tmp slack2]]
    set p [file join $d reports block.md]
    spit $p [slack_md a 0.900 0.500 b -0.001 0.600]
    set r1 [row_of [mezadd::targets::markdown $d] block_slack_slow]
    spit $p [slack_md a 0.900 0.500 b 0.000 0.600]
    set r2 [row_of [mezadd::targets::markdown $d] block_slack_slow]
    list [string match "*| not met |*" $r1] [string match "*| met |*" $r2]
} {1 1}
test targets-xnor-count {domino_xnor5 counts the XNOR's devices in cells/CIRCUITS.md: 6 not met; MP11's line removed gives 5, met; MP2 removed too gives 4, not met} {
    set d [copy_tree [file join $tmp xnor]]
    set p [file join $d cells CIRCUITS.md]
    set f [open $p]; fconfigure $f -encoding utf-8; set t [read $f]; close $f
    set n0 [lindex [mezadd::targets::measure_domino_xnor5 $d] 0]
    regsub {\n- MP11 cb:[^\n]*} $t "" t
    set f [open $p w]; fconfigure $f -encoding utf-8; puts -nonewline $f $t; close $f
    set n1 [lindex [mezadd::targets::measure_domino_xnor5 $d] 0]
    set r1 [row_of [mezadd::targets::markdown $d] domino_xnor5]
    regsub {; MP2 B: cb–K} $t "" t
    set f [open $p w]; fconfigure $f -encoding utf-8; puts -nonewline $f $t; close $f
    list $n0 [string match "*| not met |*" [row_of [mezadd::targets::markdown $::root] domino_xnor5]] \
        $n1 [string match "*| met |*" $r1] \
        [lindex [mezadd::targets::measure_domino_xnor5 $d] 0] [string match "*| not met |*" [row_of [mezadd::targets::markdown $d] domino_xnor5]]
} {6 1 5 1 4 1}

test targets-goal-malformed {a malformed goal line is an error naming the file and line} {
    set d [copy_tree [file join $tmp badgoal]]
    set p [file join $d tech targets.tcl]
    spit $p "[slurp $p]target x1_pdp_tt <= zero x {what} {cmd}\n"
    list [catch {mezadd::targets::goals $d} e] [regexp {targets.tcl line \d+ malformed: goal 'zero'} $e]
} {1 1}

test targets-list-malformed {a list with a broken row is refused by the parser and by --unmet (exit 1)} {
    set p [file join $tmp broken.md]
    spit $p [string map {"| not met |" "| maybe |"} [slurp $committed]]
    list [catch {mezadd::targets::parse $p} e] [string match "*malformed row*" $e] \
         [catch {exec [info nameofexecutable] [file join $root flow targets.tcl] --unmet $p 2>@1}]
} {1 1 1}

test targets-unmet-print {--unmet prints exactly the rows that are not met (what .ci/run prints before its totals)} {
    set out [exec [info nameofexecutable] [file join $root flow targets.tcl] --unmet $committed]
    set n [llength [lsearch -all -index 3 -exact [mezadd::targets::parse $committed] "not met"]]
    expr {$n == 0 ? $out eq "targets: all met" : [llength [lrange [split $out \n] 1 end]] == $n}
} 1

# A git copy of lib/ and VERSION with the list TEXT as its reports/targets.md; returns its folder.
proc release_copy {name text} {
    set d [file join $::tmp $name]
    file delete -force $d; file mkdir $d
    foreach x {lib VERSION} { file copy [file join $::root $x] $d }
    spit [file join $d reports targets.md] $text
    set g [list git -C $d -c user.name=ci -c user.email=ci@localhost]
    exec {*}$g init -q; exec {*}$g add -A; exec {*}$g commit -q -m copy
    return $d
}
set release [list [info nameofexecutable] [file join $root flow release.tcl]]

test release-refused {release refuses the committed list (one row forced unmet if all are met), naming every unmet row, and tags nothing} -body {
    set text [slurp $committed]
    if {![string match "*| not met |*" $text]} { regsub {\| met \|} $text {| not met |} text }
    set d [release_copy refuse $text]
    set bad [lmap r [lsearch -all -inline -index 3 -exact [mezadd::targets::parse [file join $d reports targets.md]] "not met"] \
        {lindex [split [lindex $r 0] :] 0}]
    set rc [catch {exec {*}$release --root $d 2>@1} msg]
    set named [llength [lmap id $bad {if {![string match "*$id*" $msg]} continue; set id}]]
    list $rc [string match "release refused:*" $msg] [expr {$named == [llength $bad]}] [exec git -C $d tag -l] \
        [file exists [file join $d build release]]
} -result {1 1 1 {} 0}

test release-accepted {a copy whose list has every row met is released: tarball with lib/ and the tag, by the stated tagger (no user git identity needed)} -body {
    set d [release_copy accept [string map {"| not met |" "| met |"} [slurp $committed]]]
    set out [exec {*}$release --root $d 2>@1]
    set v [mezadd::release::version $root ""]
    set tgz [file join $d build release mezadd-$v.tar.gz]
    set listing [exec tar -tzf $tgz]
    list [string match "release:*" $out] [exec git -C $d tag -l] \
         [expr {"mezadd-$v/lib/mezadd.lef" in $listing}] [expr {"mezadd-$v/reports/targets.md" in $listing}] \
         [exec git -C $d for-each-ref "--format=%(taggername) %(taggeremail)" refs/tags/v$v]
} -result [list 1 v[mezadd::release::version $root ""] 1 1 \
    "$mezadd::release::tagger_name <$mezadd::release::tagger_email>"]

# The drive rows at their edge: x2's figure equal to x1's is met, 0.1 ps more is not; x1's load
# equal to the median COUT load is met, a median 0.1 fF above it is not.
proc set_winner_field {p field value} {
    set lines [split [string trim [slurp $p]] \n]
    set head [split [lindex $lines 0] ,]
    set iw [lsearch -exact $head winner]; set ik [lsearch -exact $head $field]
    set out [list [lindex $lines 0]]
    foreach l [lrange $lines 1 end] {
        set c [split $l ,]
        if {[lindex $c $iw] eq "1"} { lset c $ik $value }
        lappend out [join $c ,]
    }
    spit $p [join $out \n]\n
}
proc winner_field {p field} {
    set lines [split [string trim [slurp $p]] \n]
    set head [split [lindex $lines 0] ,]
    foreach l [lrange $lines 1 end] {
        set c [split $l ,]
        if {[lindex $c [lsearch -exact $head winner]] eq "1"} { return [lindex $c [lsearch -exact $head $field]] }
    }
}
test targets-drive-edge {x2_drive_sum_ss: x2's SUM at 20 fF equal to x1's at 10 fF is met, 0.1 ps more is not} {
    set out {}
    foreach extra {0.0 0.1} {
        set d [copy_tree [file join $tmp drive_edge]]
        set one [winner_field [file join $d reports pareto_mirror28_x1.csv] sum_ss_ps]
        set_winner_field [file join $d reports pareto_mirror28_x2.csv] sum_ss_ps [format %.1f [expr {$one + $extra}]]
        lappend out [string match "*| met |*" [row_of [mezadd::targets::markdown $d] x2_drive_sum_ss]]
    }
    set out
} {1 0}
test targets-x1-load-edge {x1_load_cout: a median COUT load of 10.0 fF is met by x1's 10 fF, 10.1 fF is not} {
    set out {}
    foreach med {10.0 10.1} {
        set d [copy_tree [file join $tmp load_edge]]
        set p [file join $d reports block.md]
        set t [slurp $p]
        set i [string first "| all designs |" $t]
        set head [lindex [regexp -all -inline -line {^\| design \|.*least / median.*$} $t] 0]
        set col [lsearch -glob [lmap c [lrange [split $head |] 1 end-1] {string trim $c}] "COUT fF*"]
        set e [string first \n $t $i]
        set row [split [string range $t $i [expr {$e - 1}]] |]
        set cell [lindex $row [expr {$col + 1}]]
        regsub { / [0-9.]+ / } $cell " / $med / " cell
        lset row [expr {$col + 1}] $cell
        spit $p "[string range $t 0 [expr {$i - 1}]][join $row |][string range $t $e end]"
        lappend out [string match "*| met |*" [row_of [mezadd::targets::markdown $d] x1_load_cout]]
    }
    set out
} {1 0}

# Planted fault for tests/all.tcl, written here into build/: a file with one test that runs and
# one that tcltest skips (by name, through configure -skip).
set skipdir [file join $tmp skip]
file mkdir $skipdir
spit [file join $skipdir skip_one.test] "package require tcltest\nnamespace import ::tcltest::*\nconfigure -skip never_*\n\
test runs {a test that runs} { expr {1 + 1} } 2\ntest never_runs {a test that is skipped} { expr 1 } 1\ncleanupTests\n"
test skipped-is-failure {tests/all.tcl counts a skipped test as a failure and names the file (planted: a file that skips one test)} {
    set rc [catch {exec [info nameofexecutable] [file join $here all.tcl] *.test $skipdir 2>@1} out]
    list $rc [string match "*skip_one.test: 1 test(s) skipped*" $out] [regexp -line {^1 passed, 1 failed$} $out]
} {1 1 1}
# Planted for the failure list: a file with one failing test. tests/all.tcl names it (file,
# test, what it returned) under "failures (1):" just before the totals, so CI's tail says which.
set faildir [file join $tmp fail]
file mkdir $faildir
spit [file join $faildir fail_one.test] "package require tcltest\nnamespace import ::tcltest::*\n\
test good {a test that passes} { expr {1 + 1} } 2\ntest bad_one {a test that fails} { expr {2 + 2} } 5\ncleanupTests\n"
test failure-listed {tests/all.tcl lists a failed test by file and name, with what it returned, right before the totals} {
    set rc [catch {exec [info nameofexecutable] [file join $here all.tcl] *.test $faildir 2>@1} out]
    # (exec adds "child process exited abnormally" after the run's own last line)
    set lines [split $out \n]
    set tail [lrange $lines [lsearch -exact $lines "failures (1):"] end]
    list $rc [lindex $tail 0] [string match "  fail_one.test bad_one: *Result was: | 4*" [lindex $tail 1]] [lindex $tail 2]
} {1 {failures (1):} 1 {1 passed, 1 failed}}

cleanupTests
