# targets.tcl -- reports/targets.md: every target figure, its goal, the value measured now
# and the verdict, read from the goals (tech/targets.tcl) and the committed reports.
#
#   tclsh flow/targets.tcl                  write reports/targets.md
#   tclsh flow/targets.tcl --unmet ?FILE?   print the rows of FILE (default reports/targets.md)
#                                           that are not met, as a short table
# Parameters (options of the write form):
#   --root DIR   project tree whose tech/targets.tcl and reports are read (default: this one)
#   --out FILE   where to write (default DIR/reports/targets.md; "-" prints it)
# Every value comes from a report a make target wrote (the command column names it); a value
# whose report or line is missing is "not met", with the reason, never dropped.

namespace eval mezadd::targets {
    variable ops {<= >= ==}
    variable header {| target | goal | measured now | verdict | measured by |}
}

# Goals of ROOT/tech/targets.tcl: a list of dicts {id op goal unit what cmd line}.
# A malformed line is an error naming the file and line.
proc mezadd::targets::goals {root} {
    variable ops
    set path [file join $root tech targets.tcl]
    if {![file readable $path]} { error "targets: goals file $path not found" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set out {}; set seen {}; set n 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string match #* [string trim $l]]} continue
        set bad "targets: $path line $n malformed"
        if {[catch {llength $l} k] || $k != 7 || [lindex $l 0] ne "target"} {
            error "$bad (want: target ID OP GOAL UNIT {what} {command}): $l"
        }
        lassign $l - id op goal unit what cmd
        if {$op ni $ops} { error "$bad: operator '$op' is not one of $ops" }
        if {![string is double -strict $goal]} { error "$bad: goal '$goal' of $id is not a number" }
        if {$id in $seen} { error "$bad: target $id listed twice" }
        lappend seen $id
        lappend out [dict create id $id op $op goal $goal unit $unit what $what cmd $cmd line $n]
    }
    if {![llength $out]} { error "targets: $path lists no target" }
    return $out
}

# The text of FILE (a path relative to ROOT), read as UTF-8; error "missing: FILE not found" and
# HINT when it is absent, so that its target is "not met" with the reason.
proc mezadd::targets::Text {root file {hint ""}} {
    set p [file join $root $file]
    if {![file readable $p]} { error "missing: $file not found$hint" }
    set f [open $p]; fconfigure $f -encoding utf-8; set text [read $f]; close $f
    return $text
}

# Cells of the first Markdown table row of FILE (relative to ROOT) whose leading cells equal
# KEYS; error "missing: ..." when the file or the row is absent.
proc mezadd::targets::row {root file keys} {
    set text [Text $root $file]
    foreach l [split $text \n] {
        if {![string match |* $l]} continue
        set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {[lrange $cells 0 [llength $keys]-1] eq $keys} { return $cells }
    }
    error "missing: no row '[join $keys { | }]' in $file"
}

# Number in column COL of a row, or error "missing".
proc mezadd::targets::num {cells col file} {
    set v [lindex [split [lindex $cells $col]] 0]
    if {![string is double -strict $v]} { error "missing: '[lindex $cells $col]' in $file is not a number" }
    return $v
}

# Ratio of column COL, ours over the kit composition's, from a datasheet's bench table.
#   cell   library cell (lib/datasheets/CELL.md)     corner  tt or ss
#   col    bench column: 2 SUM, 3 CIN->COUT, 4 worst, 6 PDP (after corner and netlist)
#   kcol   the kit composition's column (default: the same)
# Returns {ratio text}.
proc mezadd::targets::vs_kit {root cell corner col {kcol ""}} {
    if {$kcol eq ""} { set kcol $col }
    NoCell $root $cell
    set file lib/datasheets/$cell.md
    set label [dict get {tt {tt 1.20 V 25 C} ss {ss 1.08 V 125 C}} $corner]
    set o [num [row $root $file [list $label "$cell (extracted C)"]] $col $file]
    set k [num [row $root $file [list $label "kit composition (extracted C)"]] $kcol $file]
    return [list [expr {$o / $k}] [format "%.3f (%s / %s, %s)" [expr {$o / $k}] $o $k $file]]
}

# One proc per target ID: returns {value text} or raises "missing: why".
proc mezadd::targets::measure_mirror28_sites {root} {
    set c [row $root reports/mirror28.md {slice}]
    if {![regexp {^(\d+) sites} [lindex $c 1] -> s]} { error "missing: slice width in reports/mirror28.md" }
    return [list $s "$s sites (reports/mirror28.md)"]
}
proc mezadd::targets::measure_x2_cout_tt {root} { vs_kit $root mirror28_x2 tt 3 }
proc mezadd::targets::measure_x2_cout_ss {root} { vs_kit $root mirror28_x2 ss 3 }
proc mezadd::targets::measure_x2_sum_tt  {root} { vs_kit $root mirror28_x2 tt 2 }
proc mezadd::targets::measure_x2_sum_ss  {root} { vs_kit $root mirror28_x2 ss 2 }
proc mezadd::targets::measure_x1_pdp_tt  {root} { vs_kit $root mirror28_x1 tt 6 }
# the domino's bench delays are from CLK rising; worst of SUM and COUT against the kit's CIN->COUT
proc mezadd::targets::measure_domino_clk_tt {root} { vs_kit $root domino27_x1 tt 4 3 }
# The compressor beside the kit's compressor composition (its datasheet's bench table: worst
# delay and PDP are columns 6 and 8 after corner and netlist, beside SUM, CARRY, COUT and CIN).
proc mezadd::targets::measure_comp42_worst_tt {root} { vs_kit $root comp42_x1 tt 6 }
proc mezadd::targets::measure_comp42_pdp_tt   {root} { vs_kit $root comp42_x1 tt 8 }
# Exhaustive abutment (reports/abut.md, make abut): run_drc.py items plus shorts of the exhaustive
# parts and of the live rows and stacked part, when the exhaustive sets are complete. The report
# checks the library only; tests/abut.test plants the faults on copies.
proc mezadd::targets::measure_abut_all_kit {root} {
    set text [Text $root reports/abut.md]
    if {![regexp {Verdict: \*\*(\w+)\*\* -- run_drc.py items (\d+), shorts (\d+), exhaustive sets (complete|incomplete); live check of the real macros: rows (\d+) items, (\d+) shorts; stacked (\d+) items, (\d+) shorts} \
            $text -> verdict items shorts sets li ls si ss]} {
        error "missing: no verdict line in reports/abut.md"
    }
    if {$sets ne "complete"} { error "missing: reports/abut.md: exhaustive sets $sets" }
    set live [expr {$li + $ls + $si + $ss}]
    set n [expr {$items + $shorts + $live}]
    return [list $n "$n ($items run_drc.py items, $shorts shorts; live rows and stack $live; reports/abut.md)"]
}

# make bench (reports/bench.md): a candidate's whole evaluation over its simulations alone.
proc mezadd::targets::measure_loop_cost {root} {
    set text [Text $root reports/bench.md " (make bench)"]
    if {![regexp {evaluation / simulation: ([0-9.]+)} $text -> r]} { error "missing: no ratio line in reports/bench.md" }
    return [list $r [format "%.2f (reports/bench.md)" $r]]
}

# The characterizer against the kit's fast Liberty (reports/liberty_kit.md, make liberty): the
# number of tables outside the tolerance at fast, the worst entry named.
proc mezadd::targets::measure_liberty_kit_fast {root} {
    set text [Text $root reports/liberty_kit.md " (make liberty)"]
    if {![regexp -line {^- fast \([^)]*\): (\d+) of (\d+) tables outside} $text -> n m]} { error "missing: no fast line in reports/liberty_kit.md" }
    set worst ""; set far 0
    foreach l [split $text \n] {
        set c [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[lindex $c 0] ne "fast" || [lindex $c 7] ne "outside"} continue
        foreach r [lrange $c 3 4] { if {abs(log($r)) > $far} { set far [expr {abs(log($r))}]; set worst "[lindex $c 1] [lindex $c 2] $r x at [lindex $c 6]" } }
    }
    return [list $n "$n of $m tables[expr {$worst ne "" ? "; worst $worst" : ""}] (reports/liberty_kit.md)"]
}

# Pareto fronts (reports/pareto_<topology>.csv): every topology of cells/ has >= 5 front
# points whose areas span >= 1.5 x.
proc mezadd::targets::measure_pareto_fronts {root} {
    set bad {}; set good {}
    foreach d [lsort [glob -nocomplain -type d -directory [file join $root cells] *]] {
        set c [file tail $d]
        # a bit of the inverting carry chain, or a cell made of adders, is not searched alone
        # (sizes.tcl: role stackbit or composite)
        set f [open [file join $d sizes.tcl]]; set st [read $f]; close $f
        if {[regexp -line {^set role (stackbit|composite)} $st]} continue
        set p [file join $root reports pareto_$c.csv]
        if {![file readable $p]} { lappend bad "$c: no reports/pareto_$c.csv"; continue }
        set f [open $p]; set lines [split [string trim [read $f]] \n]; close $f
        set rows [lrange $lines 1 end]
        set ip [lsearch -exact [split [lindex $lines 0] ,] pareto]
        set areas {}
        foreach r $rows {
            set x [split $r ,]
            if {[lindex $x $ip] eq "1" && [string is double -strict [lindex $x 2]]} { lappend areas [lindex $x 2] }
        }
        set n [llength $areas]
        set span [expr {$n ? [tcl::mathfunc::max {*}$areas] / [tcl::mathfunc::min {*}$areas] : 0}]
        set t [format "%s %d points x%.2f" $c $n $span]
        if {$n < 5 || $span < 1.5} { lappend bad $t } else { lappend good $t }
    }
    set ok [expr {![llength $bad]}]
    return [list $ok "[expr {$ok ? {all} : {short: }}][join [concat $bad $good] {; }] (reports/pareto_*.csv)"]
}

# The rows of reports/stacks.md (make stacks): list of cell lists.
proc mezadd::targets::StackRows {root} {
    set text [Text $root reports/stacks.md]
    set out {}
    foreach l [split $text \n] { lappend out [lmap x [lrange [split $l |] 1 end-1] {string trim $x}] }
    return $out
}

# The library's domino stacks (reports/stacks.md): every one right at tt and ss when the carry
# ripples, or the failing vectors of the first that is not.
proc mezadd::targets::measure_domino_ripple {root} {
    set bad {}; set n 0
    foreach c [StackRows $root] {
        if {![string match domino27_* [lindex $c 0]]} continue
        incr n
        foreach corner {tt ss} v [lrange $c 4 5] {
            if {$v ne "ok"} { lappend bad "[lindex $c 0] [lindex $c 1]-bit at $corner: [string range $v 0 80]" }
        }
    }
    if {!$n} { NoCell $root domino27_x1; error "missing: no domino stack in reports/stacks.md" }
    set ok [expr {![llength $bad]}]
    return [list $ok [expr {$ok ? "$n domino stacks ripple right at tt and ss (reports/stacks.md)" : "[lindex $bad 0] ... ([llength $bad] of [expr {2 * $n}] wrong; reports/stacks.md)"}]]
}

# The inverting carry chain (reports/stacks.md, make stacks): its per-bit carry ripple at tt,
# (COUT delay of the 16-bit stack - the 8-bit one's) / 8, over the kit composition's CIN->COUT.
proc mezadd::targets::measure_stack8_inv {root} {
    foreach c [StackRows $root] {
        if {[lindex $c 0] ne "mirrorinv" || [lindex $c 1] ne "16"} continue
        set r [lindex $c 10]
        if {![string is double -strict $r]} { error "missing: the inverting stack does not ripple ([lindex $c 4])" }
        return [list $r "$r ([lindex $c 8] ps a bit at tt, 8- and 16-bit stacks; reports/stacks.md)"]
    }
    error "missing: no mirrorinv row in reports/stacks.md"
}

# Rows of a Pareto table (FILE relative to ROOT, flow/sweep.tcl csv): a list of dicts header ->
# field; error "missing: ..." when the table is absent.
proc mezadd::targets::ParetoRows {root file} {
    set lines [split [string trim [Text $root $file " (make drives)"]] \n]
    set head [lmap h [split [lindex $lines 0] ,] {lindex [split $h " "] 0}]
    lmap l [lrange $lines 1 end] {
        set d [dict create]
        foreach h $head v [split $l ,] { dict set d $h $v }
        set d
    }
}

# The winner's row of a Pareto table, "" when it has none.
proc mezadd::targets::WinnerRow {rows} {
    foreach r $rows { if {[dict get $r winner] eq "1"} { return $r } }
    return ""
}

# The clean row nearest the bound (least bound_ratio), "" when none is clean: what a drive
# without a winner came closest with.
proc mezadd::targets::Nearest {rows} {
    set best ""
    foreach r $rows {
        if {![dict exists $r bound_ratio] || [dict get $r status] ni {ok screened}
            || ![string is double -strict [dict get $r bound_ratio]]} continue
        if {$best eq "" || [dict get $r bound_ratio] < [dict get $best bound_ratio]} { set best $r }
    }
    return $best
}

# Why a drive is no cell: its table's nearest candidate and how far past its bound.
proc mezadd::targets::NoWinner {root cell} {
    set file reports/pareto_$cell.csv
    if {[catch {ParetoRows $root $file} rows]} { return "$cell: $rows" }
    set n [Nearest $rows]
    if {$n eq ""} { return "$cell: no clean candidate ($file)" }
    set figs [lmap k [dict keys $n] {expr {[string match *_ss_ps $k] && $k ne "d_ss_ps" ? "[string range $k 0 end-6] [dict get $n $k] ps" : [continue]}}]
    return "$cell: none within the bound; nearest {[dict get $n vector]} at [dict get $n bound_ratio] x its limit (ss [join $figs {, }]; $file)"
}

# Error "missing: ..." with the reason when CELL is no cell of lib/cells.tcl (NoWinner).
proc mezadd::targets::NoCell {root cell} {
    if {![regexp -line "^\\s+$cell\\s" [Text $root lib/cells.tcl]]} {
        error "missing: $cell is no library cell: [NoWinner $root $cell]"
    }
}

# Drives: the named cells are in lib/cells.tcl and each has its datasheet; a drive that is no
# cell is named with the nearest candidate its loop found.
proc mezadd::targets::measure_drives {root} {
    set t [Text $root lib/cells.tcl]
    set want {mirror28_x1 mirror28_x2 mirror28_x4 domino27_x1 domino27_x2 comp42_x1 comp42_x2}
    set missing {}
    foreach c $want {
        if {![regexp -line "^\\s+$c\\s" $t]} { lappend missing [NoWinner $root $c]; continue }
        if {![file exists [file join $root lib datasheets $c.md]]} { lappend missing "$c: no datasheet" }
    }
    set ok [expr {![llength $missing]}]
    return [list $ok [expr {$ok ? "all [llength $want] (lib/cells.tcl, lib/datasheets)" : "missing: [join $missing {; }]"}]]
}

# x1's sizing load (lib/datasheets/mirror28_x1.md, its Drive section) over the median load on a
# COUT output of our cells in the routed blocks (reports/block.md, Loads, the row of all designs).
proc mezadd::targets::measure_x1_load_cout {root} {
    set ds lib/datasheets/mirror28_x1.md
    if {![regexp {Drive x1: sized by the loop for ([0-9.]+) fF} [Text $root $ds] -> l1]} { error "missing: no Drive section in $ds" }
    set head ""; set all ""
    foreach l [split [Text $root reports/block.md " (make block)"] \n] {
        if {[string match "| design | *least / median*" $l]} { set head [lmap c [lrange [split $l |] 1 end-1] {string trim $c}] }
        if {[string match "| all designs |*" $l]} { set all [lmap c [lrange [split $l |] 1 end-1] {string trim $c}] }
    }
    set i [lsearch -glob $head "COUT fF*"]
    if {$i < 0 || $all eq ""} { error "missing: no COUT loads in reports/block.md (make block)" }
    if {![regexp {^([0-9.]+) / ([0-9.]+) / ([0-9.]+) \((\d+)\)} [lindex $all $i] -> lo med hi n]} { error "missing: COUT loads unreadable in reports/block.md" }
    set r [expr {double($l1) / $med}]
    return [list $r "[format %.3f $r] (x1 sized for $l1 fF / median COUT load $med fF, $n outputs, $lo-$hi fF; reports/block.md)"]
}

# A drive's figure at its load against x1's at x1's load (the winners of reports/pareto_<cell>
# _x1.csv and _xN.csv): fig sum | cout, corner tt | ss.
proc mezadd::targets::DriveRatio {root topo n fig corner} {
    set one [WinnerRow [ParetoRows $root reports/pareto_${topo}_x1.csv]]
    if {$one eq ""} { error "missing: ${topo}_x1 has no winner (reports/pareto_${topo}_x1.csv)" }
    set big [WinnerRow [ParetoRows $root reports/pareto_${topo}_x$n.csv]]
    if {$big eq ""} { error "missing: [NoWinner $root ${topo}_x$n]" }
    set k ${fig}_${corner}_ps
    foreach r [list $big $one] f {xN x1} {
        if {![dict exists $r $k]} { error "missing: the $f table has no column $k (make drives)" }
    }
    set a [dict get $big $k]; set b [dict get $one $k]
    set r [expr {double($a) / $b}]
    return [list $r "[format %.3f $r] (${topo}_x$n $a ps at $n x 10 fF / ${topo}_x1 $b ps at 10 fF; reports/pareto_${topo}_x$n.csv, _x1.csv)"]
}
proc mezadd::targets::measure_x2_drive_cout_tt {root} { DriveRatio $root mirror28 2 cout tt }
proc mezadd::targets::measure_x2_drive_cout_ss {root} { DriveRatio $root mirror28 2 cout ss }
proc mezadd::targets::measure_x2_drive_sum_tt  {root} { DriveRatio $root mirror28 2 sum tt }
proc mezadd::targets::measure_x2_drive_sum_ss  {root} { DriveRatio $root mirror28 2 sum ss }
proc mezadd::targets::measure_x4_drive_cout_tt {root} { DriveRatio $root mirror28 4 cout tt }
proc mezadd::targets::measure_x4_drive_cout_ss {root} { DriveRatio $root mirror28 4 cout ss }
proc mezadd::targets::measure_x4_drive_sum_tt  {root} { DriveRatio $root mirror28 4 sum tt }
proc mezadd::targets::measure_x4_drive_sum_ss  {root} { DriveRatio $root mirror28 4 sum ss }

# Routed blocks with no hooks (reports/block.md): every design with our cells, at least three,
# each at CORE_UTILIZATION 65 % or more, every run of ours DRC 0 items and LVS PASS (the
# Overview table: design | run | ... | DRC items | LVS | ...).
proc mezadd::targets::measure_block_no_hooks {root} {
    set text [Text $root reports/block.md]
    if {![string match "*no hooks*" $text]} { error "missing: reports/block.md does not report a hook-free flow" }
    set ours {}; set bad {}
    foreach c [TableRows $text "design run"] {
        lassign $c d run - - - drc lvs
        if {![string match ours* $run]} continue
        if {$d ni $ours} { lappend ours $d }
        if {$drc ne "0" || $lvs ne "PASS"} { lappend bad "$d $run: DRC $drc LVS $lvs" }
    }
    foreach u [regexp -all -inline {CORE_UTILIZATION (\d+) %} $text] {
        if {[string is integer -strict $u] && $u < 65} { lappend bad "utilization $u %" }
    }
    if {[llength $ours] < 3} { error "missing: [llength $ours] designs with our cells in reports/block.md (need 3)" }
    set ok [expr {[llength $bad] == 0}]
    return [list $ok [expr {$ok ? "[llength $ours] designs ([join $ours {, }]) at >= 65 %: DRC 0, LVS PASS in every run (reports/block.md)" \
        : "failing: [join $bad {; }] (reports/block.md)"}]]
}

# The body rows of the Markdown table of text whose header starts with the cells `keys`: a list
# of lists of trimmed cells.
proc mezadd::targets::TableRows {text keys} {
    set out {}; set in 0
    foreach l [split $text \n] {
        if {![string match |* $l]} { set in 0; continue }
        set c [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[lrange $c 0 [expr {[llength $keys] - 1}]] eq $keys} { set in 1; continue }
        if {$in && ![string match ---* [lindex $c 0]]} { lappend out $c }
    }
    return $out
}

# Ours against the stronger twin at the twin's tightest clock (reports/block.md, "Against the
# twin"): the terms of the verdict that fail, each "<term> <value>"; empty when all hold.
#   wns      ours (tree mode) worst setup slack at slow >= 0 ns
#   area     cell area <= the twin's
#   power    power from the testbench's activity <= the twin's
#   area85   a design with a multiplier or a multi-operand sum: cell area <= area_tree x the twin's
# v: dict tree wns area area_twin power power_twin. A term that cannot be read fails.
namespace eval mezadd::targets { variable area_tree 0.85 }
proc mezadd::targets::TwinTerms {v} {
    variable area_tree
    set out {}
    foreach k {wns area area_twin power power_twin} {
        if {![dict exists $v $k] || ![string is double -strict [dict get $v $k]]} { lappend out "$k unreadable" }
    }
    if {[llength $out]} { return $out }
    dict with v {}
    if {$wns < 0} { lappend out "wns $wns" }
    if {$area > $area_twin} { lappend out "area [format %.3f [expr {$area / $area_twin}]]" }
    if {$power > $power_twin} { lappend out "power [format %.3f [expr {$power / $power_twin}]]" }
    if {$tree && $area > $area_tree * $area_twin} { lappend out "area85 [format %.3f [expr {$area / $area_twin}]]" }
    return $out
}

# One design's row of the "Against the twin" table as the verdict's dict.
proc mezadd::targets::TwinFigures {root d} {
    foreach c [TableRows [Text $root reports/block.md " (make block)"] "design {multiplier or multi-operand sum}"] {
        if {[lindex $c 0] ne $d} continue
        lassign $c - tree period slack area - power
        if {![string is double -strict $period]} { error "missing: $d not compared: $tree (reports/block.md)" }
        lassign [split $area /] a at
        lassign [split $power /] p pt
        return [dict create tree [expr {$tree eq "yes"}] period $period wns [string trim [lindex [split $slack /] 0]] \
            area [string trim $a] area_twin [string trim $at] power [string trim $p] power_twin [string trim $pt]]
    }
    error "missing: no row of $d in reports/block.md's comparison with the twin (make block)"
}
proc mezadd::targets::TwinRow {root d} {
    set v [TwinFigures $root $d]
    set bad [TwinTerms $v]
    set t "at [dict get $v period] ns: slow WNS [dict get $v wns] ns, cell area x[format %.3f [expr {[dict get $v area] / [dict get $v area_twin]}]],\
        activity power x[format %.3f [expr {[dict get $v power] / [dict get $v power_twin]}]] of the twin's"
    if {[llength $bad]} { append t "; failing: [join $bad {, }]" }
    return [list [expr {![llength $bad]}] "$t (reports/block.md)"]
}
proc mezadd::targets::measure_block_twin_add8   {root} { TwinRow $root add8 }
proc mezadd::targets::measure_block_twin_mul4   {root} { TwinRow $root mul4 }
proc mezadd::targets::measure_block_twin_add16  {root} { TwinRow $root add16 }
proc mezadd::targets::measure_block_twin_add4x8 {root} { TwinRow $root add4x8 }
proc mezadd::targets::measure_block_twin_mac8   {root} { TwinRow $root mac8 }
proc mezadd::targets::measure_block_twin_add6x8 {root} { TwinRow $root add6x8 }
proc mezadd::targets::measure_ci_minutes {root} {
    set text [Text $root reports/stage_times.md]
    if {![regexp {(\d+) parallel jobs \(nproc = 2\)} $text -> j] \
        || ![regexp {Total wall time (\d+) s; (\d+) passed, (\d+) failed} $text -> s np nf]} {
        error "missing: no 2-core run in reports/stage_times.md"
    }
    if {$nf > 0} { error "missing: the recorded 2-core run had $nf failures" }
    set m [expr {$s / 60.0}]
    return [list $m [format "%.1f min (%d s, %d passed, reports/stage_times.md)" $m $s $np]]
}

# serf10 and gdi10 stacks (reports/stacks.md): a row per width (4, 8, 16), each checked or
# REJECTED with its reason.
proc mezadd::targets::measure_stacks_serf_gdi {root} {
    set have {}
    foreach c [StackRows $root] {
        if {[regexp {^(serf10|gdi10)} [lindex $c 0] -> t] && [lindex $c 1] in {4 8 16}} { lappend have $t/[lindex $c 1] }
    }
    set want {serf10/4 serf10/8 serf10/16 gdi10/4 gdi10/8 gdi10/16}
    set miss [lmap w $want { expr {$w in $have ? [continue] : $w} }]
    if {[llength $miss]} {
        error "missing: not built: no row for [join $miss {, }] in reports/stacks.md (make stacks stacks the library cells; serf10 and gdi10, REJECTED on swing as slices, are stacked only 4 bits wide in their cell tests)"
    }
    return [list 1 "every serf10 and gdi10 stack reported (reports/stacks.md)"]
}
proc mezadd::targets::measure_liberty_regen {root} {
    error "missing: not checked as written: CI compares the SHA-256 of the characterizer's inputs and of the committed Liberty and re-simulates one table point per arc (tests/liberty.test); it does not characterize the library afresh"
}
proc mezadd::targets::measure_ci_minutes_ci {root} {
    error "missing: not measured as written: .ci/run prints its own time but the list reads reports/stage_times.md, a run of an earlier commit"
}
# domino27's odd variant in a routed block with our cells (reports/block.md: the routed netlist's
# cells of a design that passes DRC and LVS).
proc mezadd::targets::measure_domino_odd_block {root} {
    set text [Text $root reports/block.md]
    if {![regexp -line {^\| our cells in the routed netlist \|[^|]*domino27_x1_odd} $text]} {
        NoCell $root domino27_x1
        error "missing: not built: no block routes domino27_x1_odd (reports/block.md)"
    }
    return [list 1 "domino27_x1_odd in a routed block (reports/block.md)"]
}
proc mezadd::targets::measure_icarus_all {root} {
    error "missing: not built: tests/verilog.test runs the models of cells/<cell>/<cell>.v for mirror28, domino27, serf10, gdi10 and comp42; mirror26, mirror32 and the shipped lib/mezadd.v are not run on every row"
}
# The devices of domino27's XNOR as cells/CIRCUITS.md lists them: the device lines from its
# "XNOR" line up to the inverters' line ("- MN2 CIN: B–K" counts MN2).
proc mezadd::targets::measure_domino_xnor5 {root} {
    set text [Text $root cells/CIRCUITS.md]
    if {![regexp {## domino27 [^\n]*\n(.*?)\nInverters:} $text -> block]} { error "missing: no domino27 XNOR in cells/CIRCUITS.md" }
    set devs [lsort -unique [lmap {- d} [regexp -all -inline {(M[NP]\d+) \S+:} $block] {set d}]]
    if {![llength $devs]} { error "missing: no device of domino27's XNOR in cells/CIRCUITS.md" }
    return [list [llength $devs] "[llength $devs] ([join $devs { }]; cells/CIRCUITS.md: MP11 completes MN2 into a transmission gate so K is full swing)"]
}
# The least worst setup and hold slack at slow over the runs of ours at the default clock
# (reports/block.md, the Overview's runs "ours <mode>, <period0> ns" and each design's table:
# "worst setup slack / TNS slow", the slow half of "worst hold slack typ / slow").
proc mezadd::targets::measure_block_slack_slow {root} {
    set text [Text $root reports/block.md]
    set least ""; set where ""; set d ""; set n 0
    foreach l [split $text \n] {
        if {[regexp {^## (\S+)$} $l -> d]} { set cols {}; continue }
        set c [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[lindex $c 0] eq "" && [llength $c] > 1 && [string match twin* [lindex $c 1]]} { set cols [lrange $c 1 end]; continue }
        if {$d eq "" || ![info exists cols] || ![llength $cols]} continue
        set k [dict get {"worst setup slack / TNS slow (ns)" setup "worst hold slack typ / slow (ns)" hold} \
            [expr {[lindex $c 0] in {"worst setup slack / TNS slow (ns)" "worst hold slack typ / slow (ns)"} ? [lindex $c 0] : [continue]}]]
        foreach h $cols v [lrange $c 1 end] {
            if {![regexp {^ours \S+, 10\.00 ns$} $h]} continue
            set v [string trim [lindex [split $v /] [expr {$k eq "setup" ? 0 : 1}]]]
            if {![string is double -strict $v]} { error "missing: $d $h $k slack at slow is '$v' (reports/block.md)" }
            incr n
            if {$least eq "" || $v < $least} { set least $v; set where "$d $h $k" }
        }
    }
    if {!$n || $least eq ""} { error "missing: no slow slack of ours at 10 ns in reports/block.md" }
    return [list $least [format "%.3f ns (%s; %d slacks, reports/block.md)" $least $where $n]]
}
proc mezadd::targets::measure_loop_same_winner {root} {
    error "missing: not checked as written: tests/sweep.test runs the loop twice for mirror28 on its quick range only"
}

# Does VALUE meet OP GOAL?
proc mezadd::targets::meets {value op goal} {
    switch -- $op {
        <= { expr {$value <= $goal} }
        >= { expr {$value >= $goal} }
        == { expr {$value == $goal} }
    }
}

# The rows: a list of dicts {id what goal measured verdict cmd}.
proc mezadd::targets::evaluate {root} {
    set rows {}
    foreach g [goals $root] {
        dict with g {}
        set goaltext "$op $goal $unit"
        if {[info commands measure_$id] eq ""} {
            set m "missing: not measured yet"; set ok 0
        } elseif {[catch {measure_$id $root} r]} {
            if {![string match missing:* $r]} { error "targets: measuring $id failed: $r" }
            set m $r; set ok 0
        } else {
            lassign $r v m
            set ok [meets $v $op $goal]
        }
        lappend rows [dict create id $id what $what goal $goaltext measured $m \
            verdict [expr {$ok ? "met" : "not met"}] cmd $cmd]
    }
    return $rows
}

# reports/targets.md as text.
proc mezadd::targets::markdown {root} {
    variable header
    set rows [evaluate $root]
    set unmet [llength [lsearch -all -exact [lmap r $rows {dict get $r verdict}] "not met"]]
    set out [list "# Targets" "" \
        "Written by \`make targets\` (flow/targets.tcl) from the goals in tech/targets.tcl and the committed\
        reports; do not edit by hand. Ratios are ours over the kit composition's, measured in one run on the\
        same bench, both extracted. A row whose measurement is missing is not met. No release\
        (\`make release\`) while a row is not met: [llength $rows] targets, $unmet not met." "" \
        $header "|---|---|---|---|---|"]
    foreach r $rows {
        lappend out "| [dict get $r id]: [dict get $r what] | [dict get $r goal] | [dict get $r measured]\
            | [dict get $r verdict] | `[dict get $r cmd]` |"
    }
    return [join $out \n]\n
}

# Rows of a written targets.md: a list of {target goal measured verdict command}; an error names
# the file when the table is malformed.
proc mezadd::targets::parse {path} {
    variable header
    if {![file readable $path]} { error "targets: $path not found (run make targets)" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set i [lsearch -exact $lines $header]
    if {$i < 0} { error "targets: $path malformed: no table header '$header'" }
    set rows {}
    foreach l [lrange $lines $i+2 end] {
        if {$l eq ""} break
        set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {[llength $cells] != 5 || [lindex $cells 3] ni {met {not met}}} {
            error "targets: $path malformed row: $l"
        }
        lappend rows $cells
    }
    if {![llength $rows]} { error "targets: $path malformed: the table has no row" }
    return $rows
}

# The not-met rows of PATH as a short table (target id, goal, measured).
proc mezadd::targets::unmet_table {path} {
    set bad [lsearch -all -inline -index 3 -exact [parse $path] "not met"]
    if {![llength $bad]} { return "targets: all met" }
    set out [list "targets not met ([llength $bad] of [llength [parse $path]], reports/targets.md):"]
    foreach r $bad {
        lappend out [format "  %-16s %-10s %s" [lindex [split [lindex $r 0] :] 0] [lindex $r 1] [lindex $r 2]]
    }
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[lindex $argv 0] eq "--unmet"} {
        set p [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root reports targets.md]}]
        if {[catch {puts [mezadd::targets::unmet_table $p]} e]} { puts stderr $e; exit 1 }
        exit 0
    }
    set out ""
    foreach {k v} $argv {
        switch -- $k {
            --root { set root [file normalize $v] }
            --out { set out $v }
            default { puts stderr "usage: targets.tcl ?--root DIR? ?--out FILE? | --unmet ?FILE?"; exit 2 }
        }
    }
    if {$out eq ""} { set out [file join $root reports targets.md] }
    if {[catch {mezadd::targets::markdown $root} md]} { puts stderr $md; exit 1 }
    if {$out eq "-"} { puts -nonewline $md; exit 0 }
    set f [open $out.tmp w]; puts -nonewline $f $md; close $f
    file rename -force $out.tmp $out
    puts [mezadd::targets::unmet_table $out]
}
