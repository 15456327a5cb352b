# abut.test -- every library macro abuts anything a placer may put beside it (flow/abut.tcl,
# flow/abut.py). Two parts:
#   (1) live, from source, every class (a placement up to its MX/MY image): every macro (both
#       carry variants) beside each of the kit's 84 CORE cells on both sides, in R0 and MX rows,
#       each unmirrored and mirrored; every ordered macro pair side by side; every macro over
#       every macro at every site offset, both shared rails. run_drc.py (full set, no density):
#       zero items in each lyrdb; the short check: zero merges between two instances.
#   (2) every kit cell above and below every macro at every site offset is 63984 classes, about
#       half an hour of the deck on 6 cores (`make abut`), too long for CI: its report
#       reports/abut.md is bound to its inputs by a SHA-256 digest, and this test
#       (a) rebuilds the macros from source and recomputes the digest: it must equal the recorded
#           one line by line (what changed is named: run make abut); planted: a macro GDS with one
#           shape moved changes it, the same GDS written again (new timestamp) does not;
#       (b) reads the recorded verdict: PASS, 0 run_drc.py items, 0 shorts, every set complete
#           (beside, pairs, stacked, kit_stacked), images 1, the 84 kit cells;
#       (c) runs live: the real macros beside, above and below a handful of kit cells (run_drc.py
#           0 items, 0 shorts) and the planted faults: NWell bottom at 1.675 um (NW.d/NW.b beside
#           xor2_1, a21oi_1, and2_1), P-row pSD cut at a corner (pSD.b beside the same three,
#           nothing alone), carry stubs run to both edges (Metal2 shorts when stacked, none without).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow abut.tcl]

set dir [mezadd::build_dir abut]
set report [mezadd::path reports abut.md]
set fh [open $report]; set text [read $fh]; close $fh
set macros [mezadd::views::build [file join $dir views]]
set rec [mezadd::abut::recorded $report]
set now [mezadd::abut::inputs $macros]

test abut-digest "the recorded digest equals the recomputed one, input by input" {
    set c [mezadd::abut::changed $rec $now]
    if {[llength $c]} { return "changed since reports/abut.md was written: [join $c {, }] -- run make abut" }
    list ok [expr {[dict size $rec] == [dict size $now]}] [dict size [dict filter $rec key macro:*]]
} [list ok 1 [expr {2 * [llength [mezadd::views::cells]]}]]

test abut-digest-fault "planted: one shape moved changes a macro's digest; the same GDS rewritten does not" {
    set m [lindex [dict keys $macros] 0]
    set src [dict get $macros $m gds]
    set rw [file join $dir digest_rewrite.gds]
    set mv [file join $dir digest_move.gds]
    after 1100   ;# a new second for the GDS timestamp
    mezadd::abut::py rewrite $src $rw
    mezadd::abut::py move $src $m $mv
    set d [dict create]
    foreach l [split [mezadd::abut::py digest rw=$m@$rw mv=$m@$mv rwfile=$rw srcfile=$src] \n] {
        if {[regexp {^sha256 (\S+) (\S+)$} $l -> k v]} { dict set d $k $v }
    }
    list [expr {[dict get $d rwfile] ne [dict get $d srcfile]}] \
        [mezadd::abut::changed $now [dict replace $now macro:$m [dict get $d rw]]] \
        [mezadd::abut::changed $now [dict replace $now macro:$m [dict get $d mv]]]
} [list 1 {} [list "macro:[lindex [dict keys $macros] 0] changed"]]

test abut-verdict "reports/abut.md: PASS, 0 run_drc.py items, 0 shorts, sets complete, faults caught, images 1" {
    regexp {Verdict: \*\*(\w+)\*\* -- run_drc.py items (\d+), shorts (\d+), exhaustive sets (\w+), planted faults caught: NWell (\d), carry (\d), pSD (\d); live check of the real macros: (\d+) items, (\d+) shorts. Images: (\d)\.} \
        $text -> pass items shorts sets fn fc fp li ls images
    list $pass $items $shorts $sets $fn $fc $fp $li $ls $images
} {PASS 0 0 complete 1 1 1 0 0 1}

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

# (2c)
set t0 [clock seconds]
set live [mezadd::abut::live [file join $dir live] $macros]
puts "abut live checks: [expr {[clock seconds] - $t0}] s"

test abut-live-clean "live: the real macros beside, above and below a handful of kit cells: 0 items, 0 shorts" {
    list [dict get $live clean items] [dict get $live clean by_rule] [dict get $live clean shorts]
} {0 {} 0}
test abut-fault-nwell "planted fault: NWell bottom at 1.675 um fails NW.d or NW.b beside xor2_1, a21oi_1, and2_1" {
    set near {}
    dict for {rule cells} [dict get $live nwell near] {
        if {$rule in {NW.d NW.b}} { lappend near {*}$cells }
    }
    lmap k $mezadd::abut::fault_kits { expr {$k in $near} }
} {1 1 1}
test abut-fault-psd "planted fault: P-row pSD cut at a corner fails a pSD rule beside xor2_1, a21oi_1, and2_1, and nothing alone" {
    set near {}
    dict for {rule cells} [dict get $live psd near] {
        if {[string match pSD.* $rule]} { lappend near {*}$cells }
    }
    concat [lmap k $mezadd::abut::fault_kits { expr {$k in $near} }] [dict get $live psd alone]
} {1 1 1 0}
test abut-fault-carry "planted fault: carry stubs run to the edges short on Metal2 when stacked; not without" {
    list [expr {[dict get $live carry fault] > 0}] [dict get $live carry control]
} {1 0}
cleanupTests
