# abut.test -- every library macro abuts anything a placer may put beside it (flow/abut.tcl,
# flow/abut.py). Three parts:
#   (1) live, from source, every class (a placement up to its MX/MY image): every macro (both
#       carry variants) beside each of the kit's 84 CORE cells on both sides, in R0 and MX rows,
#       each unmirrored and mirrored; every ordered macro pair side by side; every macro over
#       every macro at every site offset, both shared rails. run_drc.py (full set, no density):
#       zero items in each lyrdb; the short check: zero merges between two instances.
#   (2) every kit cell above and below every macro at every site offset is too long for CI
#       (`make abut`): its report reports/abut.md is bound to its inputs by a SHA-256 digest,
#       and this test
#       (a) rebuilds the macros from source and recomputes the digest: it must equal the recorded
#           one line by line (what changed is named: run make abut); planted on copies: a macro
#           GDS with one shape moved changes it, the same bytes with other dates in the GDS
#           header (BGNLIB/BGNSTR) do not, though the file's bytes differ;
#       (b) reads the recorded verdict: PASS, 0 run_drc.py items, 0 shorts, every set complete
#           (beside, pairs, stacked, kit_stacked), the live check clean, images 1, 84 kit cells;
#   (3) the live checks of flow/abut.tcl on the real macros (0 items, 0 shorts, no Metal2 short
#       stacked) and, with the same procs, on macros dicts in which one macro's GDS is a
#       damaged copy (tests/faults/abut_faults.py, in this test's build folder): NWell bottom at
#       nwell_y um (NW.d or NW.b beside each of side_kits), the P-row pSD cut at its lower left
#       corner (a pSD rule beside each of side_kits, nothing on the copy alone), the even
#       macro's carry stubs run to both edges (Metal2 shorts of it stacked; none without).
#
# Parameters
#   nwell_y   the NWell bottom of the NWell fault, um (1.675)
#   stamp_a, stamp_b   the GDS header dates of the digest's rewritten copies
#   side_kits the kit cells beside the first macro in the live rows (flow/abut.tcl)
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow abut.tcl]

set nwell_y 1.675
set stamp_a 2001-02-03T04:05:06
set stamp_b 2002-03-04T05:06:07

set dir [mezadd::build_dir abut]
set fdir [mezadd::build_dir abut faults]
set report [mezadd::path reports abut.md]
set fh [open $report]; set text [read $fh]; close $fh
set macros [mezadd::views::build [file join $dir views]]
set rec [mezadd::abut::recorded $report]
set now [mezadd::abut::inputs $macros]

# tests/faults/abut_faults.py with args; returns its output.
proc faults {args} {
    lassign [mezadd::run [list $mezadd::python [mezadd::path tests faults abut_faults.py] {*}$args]] code log
    if {$code != 0} { error "abut_faults.py [lindex $args 0] failed (exit $code): $log" }
    return $log
}

# A macros dict with macro m's GDS replaced by a copy in fdir damaged by fault kind (the fault
# script reads the macro's GDS and writes the damaged copy).
#   args  the fault's arguments between CELL and OUT.gds
proc damaged {macros m kind args} {
    set copy [file join $::fdir ${kind}_$m.gds]
    faults $kind [dict get $macros $m gds] $m {*}$args $copy
    dict set macros $m gds $copy
    return $macros
}

# Geometry digests: dict NAME -> SHA-256 (abut.py digest; NAME=CELL@GDS or NAME=FILE).
proc digests {args} {
    set d [dict create]
    foreach l [split [mezadd::abut::py digest {*}$args] \n] {
        if {[regexp {^sha256 (\S+) (\S+)$} $l -> k v]} { dict set d $k $v }
    }
    return $d
}

test abut-digest "the recorded digest equals the recomputed one, input by input" {
    set c [mezadd::abut::changed $rec $now]
    if {[llength $c]} { return "changed since reports/abut.md was written: [join $c {, }] -- run make abut" }
    list ok [expr {[dict size $rec] == [dict size $now]}] [dict size [dict filter $rec key macro:*]]
} [list ok 1 [expr {2 * [llength [mezadd::views::cells]]}]]

test abut-digest-fault "planted on copies: one shape moved changes a macro's digest; other header dates change the bytes, not the digest" {
    set m [lindex [dict keys $macros] 0]
    set src [file join $fdir digest_src_$m.gds]
    file copy -force [dict get $macros $m gds] $src
    set a [file join $fdir digest_stamp_a.gds]
    set b [file join $fdir digest_stamp_b.gds]
    set mv [file join $fdir digest_move.gds]
    faults stamp $src $stamp_a $a
    faults stamp $src $stamp_b $b
    faults move $src $m $mv
    set d [digests a=$m@$a b=$m@$b mv=$m@$mv afile=$a bfile=$b]
    # the dates each copy holds (every BGNLIB and BGNSTR record)
    set da [lsort -unique [lmap l [split [string trim [faults stamps $a]] \n] { lindex $l 2 }]]
    set db [lsort -unique [lmap l [split [string trim [faults stamps $b]] \n] { lindex $l 2 }]]
    list $da $db [expr {[dict get $d afile] ne [dict get $d bfile]}] [expr {[file size $a] == [file size $b]}] \
        [mezadd::abut::changed $now [dict replace $now macro:$m [dict get $d a]]] \
        [mezadd::abut::changed $now [dict replace $now macro:$m [dict get $d b]]] \
        [mezadd::abut::changed $now [dict replace $now macro:$m [dict get $d mv]]]
} [list $stamp_a $stamp_b 1 1 {} {} [list "macro:[lindex [dict keys $macros] 0] changed"]]

test abut-verdict "reports/abut.md: PASS, 0 run_drc.py items, 0 shorts, sets complete, live check clean, images 1" {
    regexp {Verdict: \*\*(\w+)\*\* -- run_drc.py items (\d+), shorts (\d+), exhaustive sets (\w+); live check of the real macros: rows (\d+) items, (\d+) shorts; stacked (\d+) items, (\d+) shorts, (\d+) Metal2 shorts of the even macro\. Images: (\d)\.} \
        $text -> pass items shorts sets ri rs si ss sm images
    list $pass $items $shorts $sets $ri $rs $si $ss $sm $images
} {PASS 0 0 complete 0 0 0 0 0 1}

test abut-cover "reports/abut.md: every class of beside, pairs, stacked, kit_stacked; every placement of the first three" {
    lmap k {beside pairs stacked kit_stacked} {
        if {![regexp -line "^\\| $k \\| (\\d+) \\| (\\d+) \\| (\\d+) \\| (\\d+) \\|$" $text -> n m cn cm]} { return "no row $k" }
        expr {$cn == $cm && $cm > 0 && ($k eq "kit_stacked" || $n == $m)}
    }
} {1 1 1 1}

test abut-kit "reports/abut.md: the neighbours are the kit LEF's 84 CORE cells, fill cells at row ends" {
    regexp -line {^- kit cells 84 .* fill sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8,} $text
} 1

# (1) live: the block B of every class of beside, pairs and stacked, from the macros just built
set mezadd::abut::images 0
set mezadd::abut::kit_stacked 0
set bdir [file join $dir b]
file mkdir $bdir
set t0 [clock seconds]
set gen [mezadd::abut::generate $bdir $macros]
set bres [mezadd::abut::drc [dict get $gen parts] $bdir [dict keys $macros]]
puts [join [dict get $gen lines] \n]
puts "abut live block B: [expr {[clock seconds] - $t0}] s"

test abut-b-cover "live block B: every class of beside, pairs, stacked (84 kit cells, both sides, both rows, both mirrors)" {
    concat [lmap k {beside pairs stacked} { lassign [dict get $gen cover $k] n m cn cm; expr {$cn == $cm && $cm > 0} }] \
        [regexp {^kit cells 84 } [lindex [dict get $gen lines] end]]
} {1 1 1 1}
test abut-b-drc "live block B: every part has zero run_drc.py items in its lyrdb" {
    set out {}
    foreach top [lsort [dict keys $bres]] { set d [dict get $bres $top]; lappend out $top [dict get $d drc errors] [dict get $d drc by_rule] }
    set out
} {abut_0 0 {} abut_1 0 {}}
test abut-b-shorts "live block B: no merged metal or via between two instances" {
    set out {}
    foreach top [lsort [dict keys $bres]] { set d [dict get $bres $top]; lappend out $top [dict get $d shorts shorts] [lrange [dict get $d shorts lines] 0 2] }
    set out
} {abut_0 0 {} abut_1 0 {}}

# (3) the live checks on the real macros and on damaged copies, one drc run of all parts
set t0 [clock seconds]
set ldir [file join $dir live]
set fm [lindex [dict keys $macros] 0]
set ev [mezadd::abut::even $macros]
set nw [damaged $macros $fm nwell $nwell_y]
set ps [damaged $macros $fm psd]
set ca [damaged $macros $ev carry [dict get $macros $ev lef]]
set parts [mezadd::abut::live_parts $ldir $macros]
dict set parts fault_nwell [mezadd::abut::live_gds $fdir fault_nwell $nw]
dict set parts fault_psd [mezadd::abut::live_gds $fdir fault_psd $ps]
# the pSD copy alone: it must show only beside a kit cell
dict set parts fault_psd_alone [mezadd::abut::rows_gds $fdir fault_psd_alone [dict create $fm [dict get $ps $fm]] [list $fm]]
set r [mezadd::abut::drc $parts $ldir [dict keys $macros]]
set live [mezadd::abut::live_result $r $macros]
# the rules that fired beside which cells: dict rule -> cells
foreach k {nwell psd} {
    set near($k) [mezadd::abut::where [dict get $r fault_$k drc lyrdb] [dict get $parts fault_$k] fault_$k]
    puts "abut planted $k in $fm: [dict get $r fault_$k drc by_rule]; near: $near($k)"
}
# the carry copy stacked (the short check alone)
set cg [mezadd::abut::stacked_gds $fdir fault_carry $ca]
set cs [mezadd::abut::shorts $cg fault_carry [dict keys $macros]]
puts "abut planted carry in $ev: [join [dict get $cs lines] {; }]"
puts "abut live checks and planted faults: [expr {[clock seconds] - $t0}] s"

# Of list cells, 1 for each beside which a rule matching one of the patterns fired, else 0.
#   near  dict rule -> cells (mezadd::abut::where);  patterns  glob patterns of rule names
proc beside {near patterns cells} {
    set at {}
    dict for {rule cs} $near {
        foreach p $patterns { if {[string match $p $rule]} { lappend at {*}$cs } }
    }
    lmap k $cells { expr {$k in $at} }
}

test abut-live-clean "live: the real macros beside, above and below a handful of kit cells: 0 items, 0 shorts" {
    list [dict get $live rows items] [dict get $live rows by_rule] [dict get $live rows shorts]
} {0 {} 0}
test abut-live-stacked "live: the even macro stacked with itself and the other macros: 0 items, 0 shorts, no Metal2 short" {
    list [dict get $live stacked items] [dict get $live stacked by_rule] [dict get $live stacked shorts] [dict get $live stacked metal2]
} {0 {} 0 0}
test abut-fault-copies "the faults are planted on copies: each copy's geometry differs from its macro's, the macros' GDS unchanged" {
    set d [digests nw=$fm@[dict get $nw $fm gds] ps=$fm@[dict get $ps $fm gds] ca=$ev@[dict get $ca $ev gds] \
        m=$fm@[dict get $macros $fm gds] e=$ev@[dict get $macros $ev gds]]
    list [expr {[dict get $d nw] ne [dict get $d m]}] [expr {[dict get $d ps] ne [dict get $d m]}] \
        [expr {[dict get $d ca] ne [dict get $d e]}] \
        [expr {[dict get $d m] eq [dict get $now macro:$fm]}] [expr {[dict get $d e] eq [dict get $now macro:$ev]}]
} {1 1 1 1 1}
test abut-fault-nwell "planted on a copy: NWell bottom at 1.675 um fails NW.d or NW.b beside xor2_1, a21oi_1, and2_1" {
    beside $near(nwell) {NW.d NW.b} $mezadd::abut::side_kits
} {1 1 1}
test abut-fault-psd "planted on a copy: P-row pSD cut at a corner fails a pSD rule beside xor2_1, a21oi_1, and2_1, and nothing alone" {
    concat [beside $near(psd) {pSD.*} $mezadd::abut::side_kits] [dict get $r fault_psd_alone drc errors]
} {1 1 1 0}
test abut-fault-carry "planted on a copy: carry stubs run to the edges short on Metal2 when stacked; the real macro not" {
    list [expr {[mezadd::abut::metal2 $cs $ev] > 0}] [dict get $live stacked metal2]
} {1 0}
cleanupTests
