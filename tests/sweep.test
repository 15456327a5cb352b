# sweep.test -- the sizing loop: its choice rule and Pareto front on stated rows, the search
# (ranges, coarse levels, neighbours, its order, and a run on a stated model), bad input
# refused by name, a broken candidate recorded while the others are kept, run_drc.py and the
# KLayout LVS deck run once per batch with each candidate's verdict handed back (planted: a
# damaged copy in the batch), screening (planted: a contender failing the kit's decks),
# and two real runs from the same start picking the same winner.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow sweep.tcl]

# a row: its judged ss delays sum and cout (cout "" = 0.6 x sum); d_ss is the worst of them
proc row {k status area dss ett {cout ""}} {
    if {$cout eq ""} { set cout [expr {0.6 * $dss}] }
    list $k [dict create status $status reason "" area $area sites 0 d_ss [expr {max($dss, $cout)}] d_tt 0 \
        figs [dict create sum $dss cout $cout] figs_tt {} e_tt $ett pdp_tt 0 swing 1]
}
# limits: the SUM delay's d, the COUT delay's 0.6 d
proc lim {d} { dict create sum $d cout [expr {0.6 * $d}] }
set rows [list [row a ok 30.0 500 20] [row b ok 30.0 480 25] [row c ok 28.0 600 18] \
              [row d REJECTED 20.0 300 5] [row e ok 32.0 450 30] [row f ok 30.0 480 22]]

test sweep-choose-1 {least area within the delay bound; ties to lower ss delay, then lower energy} {
    mezadd::sweep::choose $rows [lim 550] ""
} f
test sweep-choose-2 {a looser bound admits the smaller, slower slice} {
    mezadd::sweep::choose $rows [lim 650] ""
} c
test sweep-choose-3 {an energy bound removes candidates; a rejected one never wins} {
    list [mezadd::sweep::choose $rows [lim 650] 19] [mezadd::sweep::choose $rows [lim 550] 21] [mezadd::sweep::choose $rows [lim 100] ""]
} {c a {}}
test sweep-choose-4 {the choice does not depend on the order of the rows} {
    lsort -unique [lmap p {0 1 2 3} {
        mezadd::sweep::choose [lrange [concat [lrange $rows $p end] [lrange $rows 0 $p-1]] 0 end] [lim 550] ""
    }]
} f
test sweep-pareto {Pareto front: ok rows not dominated in area, each judged ss delay and energy (b loses to f)} {
    lsort [mezadd::sweep::pareto $rows]
} {a c e f}

# Each judged delay its own bound (limits: sum 500, cout 300 ps). Just inside both: ok; SUM or
# COUT just past its limit (by 0.1 ps) while the other is well inside: rejected, whatever the
# worst delay says; in both orders of the candidate list.
set lim2 {sum 500.0 cout 300.0}
set inside [row in ok 20.0 499.9 10 299.9]
set atlim  [row at ok 21.0 500.0 10 300.0]
set coutx  [row cx ok 10.0 400.0 10 300.1]
set sumx   [row sx ok 11.0 500.1 10 200.0]
test sweep-each-bound-cout {SUM met, COUT 0.1 ps past its limit: rejected; just inside both wins, in both orders} {
    list [mezadd::sweep::choose [list $coutx $inside] $lim2 ""] [mezadd::sweep::choose [list $inside $coutx] $lim2 ""] \
         [mezadd::sweep::choose [list $coutx] $lim2 ""]
} {in in {}}
test sweep-each-bound-sum {COUT met, SUM 0.1 ps past its limit: rejected; just inside both wins, in both orders} {
    list [mezadd::sweep::choose [list $sumx $inside] $lim2 ""] [mezadd::sweep::choose [list $inside $sumx] $lim2 ""] \
         [mezadd::sweep::choose [list $sumx] $lim2 ""]
} {in in {}}
test sweep-each-bound-edge {a delay equal to its limit is within the bound (<=)} {
    list [mezadd::sweep::choose [list $atlim $coutx $sumx] $lim2 ""] [mezadd::sweep::choose [list $sumx $coutx $atlim] $lim2 ""]
} {at at}
test sweep-each-bound-worst {the worst delay alone cannot pass a COUT past its limit: a slow SUM hides it no more} {
    # cx's worst (400) is far below the SUM limit; the old one-number rule would have taken it
    list [dict get [lindex $coutx 1] d_ss] [mezadd::search::Meets [lindex $coutx 1] $lim2 ""] [mezadd::search::Meets [lindex $inside 1] $lim2 ""]
} {400.0 0 1}
test sweep-limits {limits: bound x the reference's same delay, each on its own} {
    mezadd::sweep::limits 1.10 {figs {sum 500.0 cout 300.0}}
} {sum 550.0 cout 330.0}
test sweep-figures {judged delays: a full adder's worst input-to-SUM and CIN-to-COUT (not any-to-COUT), a compressor's three outputs} {
    set r {d_worst_ps 500.0 d_cout_any_ps 310.0 d_cout_ps 300.0 d_sum_ps 450.0}
    list [mezadd::sweep::figures_of $r] [mezadd::sweep::figures_of [dict merge $r {function comp42 d_carry_ps 420.0}]] \
        [mezadd::sweep::figures_of {d_sum_ps 450.0}]
} {{sum 450.0 cout 300.0} {sum 450.0 carry 420.0 cout 300.0} {sum 450.0 cout {}}}
test sweep-ratio {bound ratio: the largest judged delay over its limit, in both orders of the figures} {
    list [mezadd::sweep::ratio [lindex $coutx 1] $lim2] [mezadd::sweep::ratio [lindex $coutx 1] {cout 300.0 sum 500.0}] \
         [mezadd::sweep::ratio [lindex $sumx 1] $lim2]
} {1.0003 1.0003 1.0002}
test sweep-pareto-each {Pareto front on each judged delay: equal area and SUM, a faster COUT is not dominated; a slower one is} {
    set r [list [row p ok 10.0 400.0 10 250.0] [row q ok 10.0 400.0 10 240.0] [row u ok 10.0 400.0 10 260.0]]
    list [lsort [mezadd::sweep::pareto $r]] [lsort [mezadd::sweep::pareto [lreverse $r]]]
} {q q}
test sweep-reference {the reference: a full adder against the static mirror adder, the compressor against itself} {
    list [mezadd::sweep::reference_of domino27] [mezadd::sweep::reference_of mirror28] [mezadd::sweep::reference_of comp42]
} {mirror28 mirror28 comp42}
test sweep-start {vector zero: NMOS W = Lmin mapped up to the kit minimum, PMOS W = 2 Lmin} {
    mezadd::sweep::start_vector mirror28
} {0.15 0.26 0.15 0.26 0.15 0.26 0.15 0.26}
test search-ranges {ranges: mirror28's own (inverters up to four fingers, the carry mirror two); serf10's from vector zero scaled, capped at the rows (N 0.42, P 0.85)} {
    set r [mezadd::search::ranges mirror28]
    set s [mezadd::search::ranges serf10]
    list [dict get $r wpco] [dict get $r wnc] [dict values $s]
} {{0.42 0.60 0.84 1.70 2.55 3.40} {0.15 0.21 0.30 0.42 0.60 0.84} {{0.15 0.24 0.36 0.42} {0.26 0.42 0.62 0.83} {0.15 0.24 0.36 0.42} {0.26 0.42 0.62 0.83}}}
# A drive's start and floor: the smaller drive's winner (read from its Pareto table), its output
# stages a floor, and the same winner with its output stages scaled by N / M up to the range.
proc spit_csv {dir name winner other} {
    file mkdir $dir
    set f [open [file join $dir $name] w]
    puts $f "vector (wnc wpc wns wps wnco wpco wnso wpso),sites,winner"
    puts $f "$other,17,0\n$winner,17,1"
    close $f
}
set fdir [file join [mezadd::path build tests] sweep_floor]
file delete -force $fdir
spit_csv $fdir pareto_mirror28_x1.csv {0.42 0.84 0.42 0.84 0.30 0.60 0.42 0.60} {0.42 0.84 0.42 0.84 0.21 0.42 0.42 0.60}
test sweep-floor {a drive's floor is the next smaller drive's winner's output stages; x1 and a drive with no smaller table have none} {
    list [mezadd::sweep::Floor mirror28 2 $fdir] [mezadd::sweep::Floor mirror28 1 $fdir] [mezadd::sweep::Floor mirror28 4 [file join $fdir none]]
} {{{wnco 0.30 wpco 0.60 wnso 0.42 wpso 0.60} {{0.42 0.84 0.42 0.84 0.30 0.60 0.42 0.60}} 1} {{} {} 1} {{} {} 1}}
test sweep-floor-ranges {below the floor no width is tried; the floor itself is, also when no range step equals it} {
    set r [mezadd::search::ranges mirror28 {wnco 0.30 wpco 0.50}]
    list [dict get $r wnco] [dict get $r wpco] [dict get $r wnc]
} {{0.30 0.42 0.84 1.26 1.68} {0.50 0.60 0.84 1.70 2.55 3.40} {0.15 0.21 0.30 0.42 0.60 0.84}}
test sweep-scale {a drive's start: output stages x N/M, each up to the nearest range width (the widest past the range); the mirrors kept} {
    set g {wnc wpc wns wps wnco wpco wnso wpso}
    set fl {wnco 0.30 wpco 0.60 wnso 0.42 wpso 0.60}
    set r [mezadd::search::ranges mirror28 $fl]
    list [mezadd::sweep::Scale {0.42 0.84 0.42 0.84 0.30 0.60 0.42 0.60} $g $fl $r 2.0] \
         [mezadd::sweep::Scale {0.42 0.84 0.42 0.84 0.84 1.70 0.84 1.70} $g $fl $r 4.0] \
         [mezadd::sweep::Scale {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84} $g $fl $r 2.0]
} {{0.42 0.84 0.42 0.84 0.84 1.70 0.84 1.70} {0.42 0.84 0.42 0.84 1.68 3.40 1.68 3.40} {0.42 0.84 0.42 0.84 0.84 1.70 0.84 1.70}}
test search-hold {a held group (the domino keeper wk) has its default only} {
    dict get [mezadd::search::ranges domino27] wk
} 0.15
test search-coarse {coarse levels: every group at the same position of its range} {
    mezadd::search::coarse [mezadd::search::ranges serf10] 2
} {{0.15 0.26 0.15 0.26} {0.42 0.83 0.42 0.83}}
test search-neighbours-tied {neighbours of a tied set: its groups one step together too, never past a range end} {
    set r [mezadd::search::ranges mirror28]
    set v {0.42 0.84 0.42 0.84 0.84 1.70 0.84 1.70}
    set n [mezadd::search::neighbours $r $v {{wnc wpc}}]
    set top [mezadd::search::neighbours $r {0.84 1.70 0.42 0.84 0.84 1.70 0.84 1.70} {{wnc wpc}}]
    list [llength [mezadd::search::neighbours $r $v]] [llength $n] [lrange $n end-1 end] \
        [lsearch -all -inline $top {0.84 1.70 *}] [lindex $top end]
} {14 16 {{0.30 0.60 0.42 0.84 0.84 1.70 0.84 1.70} {0.60 1.20 0.42 0.84 0.84 1.70 0.84 1.70}} {{0.84 1.70 0.30 0.84 0.84 1.70 0.84 1.70} {0.84 1.70 0.42 0.60 0.84 1.70 0.84 1.70} {0.84 1.70 0.42 0.84 0.42 1.70 0.84 1.70} {0.84 1.70 0.42 0.84 1.26 1.70 0.84 1.70} {0.84 1.70 0.42 0.84 0.84 0.84 0.84 1.70} {0.84 1.70 0.42 0.84 0.84 2.55 0.84 1.70} {0.84 1.70 0.42 0.84 0.84 1.70 0.42 1.70} {0.84 1.70 0.42 0.84 0.84 1.70 1.26 1.70} {0.84 1.70 0.42 0.84 0.84 1.70 0.84 0.84} {0.84 1.70 0.42 0.84 0.84 1.70 0.84 2.55}} {0.60 1.20 0.42 0.84 0.84 1.70 0.84 1.70}}
test search-neighbours {neighbours: one group one step, within its range} {
    set r [mezadd::search::ranges serf10]
    list [mezadd::search::neighbours $r {0.15 0.26 0.15 0.26}] [llength [mezadd::search::neighbours $r {0.24 0.42 0.24 0.42}]]
} {{{0.24 0.26 0.15 0.26} {0.15 0.42 0.15 0.26} {0.15 0.26 0.24 0.26} {0.15 0.26 0.15 0.42}} 8}
test sweep-bad-load {a malformed drive load is refused by name} -body {
    mezadd::sweep::main -load -3
} -returnCodes error -match glob -result {*load '-3' is not a positive number of fF*}
test search-bad-levels {a malformed number of levels is refused by name} -body {
    mezadd::sweep::main -levels 0
} -returnCodes error -match glob -result {*-levels '0' is not a whole number >= 1*}

# The search on a stated model (no layout): area = sum of widths, ss delay = sum of 1/width
# (ps x 100), a bound between. It must end at a vector that meets the bound and that no
# neighbour beats, and two runs must walk the same path.
proc model {cell vectors} {
    incr ::model_calls [llength $vectors]
    set out [dict create]
    foreach v $vectors {
        set a 0.0; set d 0.0
        foreach w $v { set a [expr {$a + $w}]; set d [expr {$d + 100.0 / $w}] }
        dict set out [join $v _] [dict create status ok reason "" area $a d_ss $d figs [dict create sum $d cout [expr {0.5 * $d}]] e_tt $a sites 0 d_tt $d pdp_tt 0 swing 1]
    }
    return $out
}
set runs {}
foreach k {1 2} {
    set ::model_calls 0
    set got [mezadd::search::run serf10 model {-levels 4 -iters 30 -dmax {sum 1800 cout 900} -emax ""}]
    set rows [lmap {key m} $got {list $key $m}]
    lappend runs [list [mezadd::sweep::choose $rows {sum 1800 cout 900} ""] $::model_calls]
}
test search-model {on the model: the winner meets the bound, no neighbour beats it, the same path twice} {
    lassign [lindex $runs 0] w calls
    set m [dict get [model serf10 [list [split $w _]]] $w]
    set beaten 0
    foreach n [mezadd::search::neighbours [mezadd::search::ranges serf10] [split $w _]] {
        if {[mezadd::search::better [list [join $n _] [dict get [model serf10 [list $n]] [join $n _]]] [list $w $m] {sum 1800 cout 900} ""]} { incr beaten }
    }
    list [expr {[dict get $m d_ss] <= 1800}] $beaten [expr {[lindex $runs 0] eq [lindex $runs 1]}] [expr {$calls > 4}]
} {1 0 1 1}
# Screening on the same model: every candidate comes back screened (the kit's decks not run)
# and ranks as clean; before the choice, the decks run on what would win or stand on the front
# (Settle). Planted: the candidate the plain search picks fails the kit's deck when verified: it
# must not win, another verified one must, and the decks run on few candidates, not all.
proc screened {cell vectors} {
    set out [model $cell $vectors]
    dict for {k m} $out { dict set out $k status screened }
    return $out
}
proc verify {cell keys} {
    incr ::verify_calls [llength $keys]
    set out [dict create]
    foreach k $keys {
        set m [dict get [model $cell [list [split $k _]]] $k]
        if {$k eq $::planted} { dict set m status DRC; dict set m reason "planted: run_drc.py items" }
        dict set out $k $m
    }
    return $out
}
set ::planted [lindex $runs 0 0]
set ::verify_calls 0; set ::model_calls 0
set got [mezadd::search::run serf10 screened {-levels 4 -iters 30 -dmax {sum 1800 cout 900} -emax ""}]
set got [mezadd::sweep::Settle serf10 $got {sum 1800 cout 900} "" verify]
set w2 [mezadd::sweep::choose [lmap {key m} $got {list $key $m}] {sum 1800 cout 900} ""]
test search-screened {screened candidates: the winner is verified (ok), the planted failure does not win, the decks ran on few} {
    list [expr {$w2 ne $::planted && $w2 ne ""}] [dict get $got $w2 status] [dict get $got $::planted status] \
        [expr {$::verify_calls < $::model_calls / 2}] \
        [llength [lmap k [mezadd::sweep::pareto [lmap {key m} $got {list $key $m}]] {expr {[dict get $got $k status] eq "ok" ? [continue] : $k}}]]
} {1 ok DRC 1 0}
# a candidate's status from its result: the kit's decks not yet run is "screened", never ok;
# a deck that ran gives its verdict whatever is still pending; a result without them is no pass
set base {area 10 sites 17 even {magic_drc 0 netgen 1} sim {pex {tt {d_worst_ps 1 d_sum_ps 1 d_cout_ps 1 e_cycle_fJ 1 pdp_fJ 1 swing 1 swing_verdict ok rows_ok 1} ss {d_worst_ps 1 d_sum_ps 1 d_cout_ps 1 e_cycle_fJ 1 pdp_fJ 1 swing 1 swing_verdict ok rows_ok 1}}}}
test sweep-metrics-screened {status: both decks pending screened; run_drc.py items DRC; KLayout mismatch LVS; both clean ok; neither run nor pending DRC} {
    set b $base; dict set b even klayout_drc 3; dict set b klvs_deferred 1
    set c $base; dict set c even klayout_drc 0; dict set c even klayout_lvs 0
    set d $base; dict set d even klayout_drc 0; dict set d even klayout_lvs 1
    lmap r [list [dict merge $base {drc_deferred 1 klvs_deferred 1}] $b $c $d $base] {dict get [mezadd::sweep::metrics $r] status}
} {screened DRC LVS ok DRC}

test search-better {order: meeting every bound first, then area; not meeting them: ok first, then the bound ratio} {
    set ok  {status ok area 10 d_ss 100 e_tt 1 figs {sum 100 cout 60}}
    set big {status ok area 12 d_ss 90 e_tt 1 figs {sum 90 cout 50}}
    set slow {status ok area 5 d_ss 900 e_tt 1 figs {sum 900 cout 60}}
    set bad {status DRC area 1 d_ss "" e_tt "" figs {}}
    # both past: slowc misses only COUT, by a smaller ratio than slow misses SUM
    set slowc {status ok area 6 d_ss 100 e_tt 1 figs {sum 100 cout 70}}
    set l {sum 500 cout 300}
    list [mezadd::search::better [list a $ok] [list b $big] $l ""] [mezadd::search::better [list a $slow] [list b $big] $l ""] \
         [mezadd::search::better [list a $slow] [list b $bad] $l ""] [mezadd::search::better [list a $big] [list b $slow] {sum 50 cout 30} ""] \
         [mezadd::search::better [list a $slowc] [list b $slow] {sum 50 cout 50} ""] [mezadd::search::better [list a $slow] [list b $slowc] {sum 50 cout 50} ""]
} {1 0 1 1 1 0}
test sweep-bad-topology {an unknown topology is refused by name} -body {
    mezadd::sweep::main -cells {mirror28 adder99}
} -returnCodes error -match glob -result {*unknown topology 'adder99'*}
test sweep-bad-bound {a malformed bound is refused by name} -body {
    mezadd::sweep::main -bound 1,1
} -returnCodes error -match glob -result {*bound '1,1' is not a positive number*}
test sweep-bad-delay {a malformed delay is refused by name} -body {
    mezadd::sweep::main -delay ripple1
} -returnCodes error -match glob -result {*delay 'ripple1' is not worst or rippleN*}
test sweep-delay-of {the delay judged: worst, or an N-bit ripple from the slice's arcs; "" without the arcs} {
    set r {d_worst_ps 500.0 d_cout_any_ps 300.0 d_cout_ps 200.0 d_sum_ps 450.0}
    set out {}
    foreach d {worst ripple16 ripple2} {
        set mezadd::sweep::delay $d
        lappend out [mezadd::sweep::delay_of $r]
    }
    lappend out [mezadd::sweep::delay_of {d_worst_ps 500.0 d_sum_ps 450.0}] [mezadd::sweep::Suffix]
    set mezadd::sweep::delay worst
    lappend out [mezadd::sweep::Suffix]
} {500.0 3550.0 750.0 {} _ripple2 {}}
test sweep-bad-ebound {a negative energy bound is refused} -body {
    mezadd::sweep::main -ebound -3
} -returnCodes error -match glob -result {*energy bound '-3'*}

# a broken candidate (a width the template cannot hold) is recorded, the other is kept
set R [mezadd::sweep::run [list {mirror28 {0.36 0.62 0.36 0.62 0.36 0.62 0.36 0.62}} {mirror28 {0.36 0.62 0.36 1.50 0.36 0.62 0.36 0.62}}] 2]
test sweep-broken {the broken candidate (sum-mirror PMOS in fingers: no rail terminal) is FAILED with the reason, the good one is ok} {
    set good [mezadd::sweep::metrics [dict get $R {mirror28 0.36_0.62_0.36_0.62_0.36_0.62_0.36_0.62}]]
    set bad [mezadd::sweep::metrics [dict get $R {mirror28 0.36_0.62_0.36_1.50_0.36_0.62_0.36_0.62}]]
    list [dict get $good status] [dict get $bad status] [string match "*fingers need a terminal on VDD*" [dict get $bad reason]]
} {ok FAILED 1}
test sweep-batch-drc "run_drc.py ran once for the batch: the good candidate's result carries its own count (0)" {
    set good [dict get $R {mirror28 0.36_0.62_0.36_0.62_0.36_0.62_0.36_0.62}]
    list [dict exists $good drc_deferred] [dict get $good even klayout_drc] \
        [file exists [mezadd::path build sweep drc_batch drc]]
} {0 0 1}
# planted fault: the good candidate beside a copy with a Metal1 box M1.b from a wire, in one
# batch: the items go to the copy alone, as many as run_drc.py finds in it on its own
source [mezadd::path tests faults faults.tcl]
set gg [dict get $R {mirror28 0.36_0.62_0.36_0.62_0.36_0.62_0.36_0.62} even gds]
set bad [mezadd::faults::damage $gg mirror28_even Metal1 [mezadd::path build sweep bad_m1.gds] add 1.0 3.2 1.16 3.5]
set bt [mezadd::drc::batch [list [list good $gg mirror28_even] [list bad $bad mirror28_even]] [mezadd::path build sweep drc_batch_fault]]
set single [mezadd::drc::klayout $bad mirror28_even [mezadd::path build sweep drc_single_fault]]
test sweep-batch-fault {planted: a damaged copy in the batch gets its items, the same as alone; the good one none} {
    list [dict get $bt good errors] [expr {[dict get $bt bad errors] > 0}] \
        [expr {[lsort -stride 2 -index 0 [dict get $bt bad by_rule]] eq [lsort -stride 2 -index 0 [dict get $single by_rule]]}]
} {0 1 1}
# planted fault for the batched KLayout LVS: the good candidate beside a copy with a Metal1
# strip from rail to rail (VDD shorted to VSS): the batch cannot pass, so each gets its own run:
# the copy fails, the good one passes, and a batch of good ones passes as a whole
set short [mezadd::faults::damage $gg mirror28_even Metal1 [mezadd::path build sweep bad_short.gds] add 0.30 0.0 0.46 3.78]
set gl [dict get $R {mirror28 0.36_0.62_0.36_0.62_0.36_0.62_0.36_0.62} netlist_lvs]
set lb [mezadd::lvs::klayout_batch [list [list good $gg mirror28_even $gl] [list bad $short mirror28_even $gl]] [mezadd::path build sweep lvs_batch_fault]]
set lg [mezadd::lvs::klayout_batch [list [list g1 $gg mirror28_even $gl] [list g2 $gg mirror28_even $gl]] [mezadd::path build sweep lvs_batch_good]]
test sweep-lvs-batch-fault {planted: a shorted copy in a KLayout LVS batch fails, the good one passes; two good ones pass in one run} {
    list [dict get $lb good] [dict get $lb bad] [file isdirectory [mezadd::path build sweep lvs_batch_fault single_bad]] \
        [dict get $lg g1] [dict get $lg g2] [file isdirectory [mezadd::path build sweep lvs_batch_good single_g1]]
} {1 0 1 1 1 0}
# planted: a deck that crashes on every run (its GDS missing) is an error after the stated
# number of runs, never a pass and never stopped by the clock; in the loop such a batch stops the
# loop, naming its candidates, and caches nothing; a run whose tables were not merged into
# *_full.lyrdb is no verdict either
test drc-crash-count "a deck run that crashes every time is an error after mezadd::drc::attempts ($mezadd::drc::attempts) runs" -body {
    mezadd::drc::klayout [mezadd::path build sweep no_such.gds] no_such [mezadd::path build sweep drc_crash]
} -returnCodes error -match glob -result "*run $mezadd::drc::attempts of $mezadd::drc::attempts: no more runs*"
test sweep-batch-crash {a kit-deck batch that crashes stops the loop naming its candidates; nothing is cached for them} -body {
    set keep [expr {[info exists mezadd::sweep::R] ? $mezadd::sweep::R : {}}]
    set key crash_0p1
    file delete -force [mezadd::sweep::CandDir mirror28 $key]
    set mezadd::sweep::R [dict create [list mirror28 $key] [dict create even [dict create gds [mezadd::path build sweep no_such.gds]] \
        netlist_lvs [mezadd::path build sweep no_such.spice] drc_deferred 1 klvs_deferred 1]]
    set rc [catch {mezadd::sweep::KitDecks [list [list mirror28 $key]]} msg]
    set mezadd::sweep::R $keep
    list $rc [string match "sweep: run_drc.py on the batch of 1 (mirror28:$key) failed:*" $msg] \
        [file exists [file join [mezadd::sweep::CandDir mirror28 $key] result.tcl]] \
        [file exists [file join [mezadd::sweep::CandDir mirror28 $key] inputs.sha256]]
} -result {1 1 0 0}
test drc-unmerged {the merged report is required: a folder with the main table's lyrdb alone (a run stopped between its tables) is no verdict; a whole run's folder is} -body {
    set d [mezadd::path build sweep drc_unmerged]
    file delete -force $d; file mkdir $d
    set py [mezadd::kit_path libs.tech klayout tech drc run_drc.py]
    mezadd::run [list $mezadd::python $py --path=$gg --topcell=mirror28_even --run_dir=$d --no_density --table=main] {} $d
    set dbs [lmap f [glob -directory $d *.lyrdb] {file tail $f}]
    set rc [catch {mezadd::drc::Report $d mirror28_even 0 ""} msg]
    set whole [mezadd::drc::Report [file dirname [dict get $single lyrdb]] mirror28_even 0 ""]
    list $dbs $rc [string match "*no merged *_full.lyrdb*" $msg] [dict get $whole errors] [expr {[dict get $whole errors] == [dict get $single errors]}]
} -match glob -result {*_main.lyrdb 1 1 * 1}

# determinism: two runs from the same start, each in its own build folder (no shared cache)
set base [expr {[info exists ::env(MEZADD_BUILD)] ? $::env(MEZADD_BUILD) : [mezadd::path build tests sweep]}]
set winners {}
foreach run {1 2} {
    set ::env(MEZADD_BUILD) [file join $base det$run]
    file delete -force $::env(MEZADD_BUILD)
    set s [mezadd::sweep::main -cells mirror28 -quick 1 -reports $::env(MEZADD_BUILD)]
    lappend winners [dict get $s cells mirror28 winner]
}
if {[info exists ::env(MEZADD_BUILD)]} { set ::env(MEZADD_BUILD) $base }
test sweep-determinism {two runs from the same start pick the same winner} {
    list [llength [lsort -unique $winners]] [expr {[lindex $winners 0] ne ""}]
} {1 1}
cleanupTests
