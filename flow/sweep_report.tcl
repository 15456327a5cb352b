# sweep_report.tcl -- reports/sweep.md: each topology's winner beside the kit composition,
# the bound and the reference, and how the candidates fared.

source [file join [file dirname [info script]] kit.tcl]

namespace eval mezadd::sweep {}

# Each judged ss delay of metrics m and its ratio to its limit in dmax, as text.
proc mezadd::sweep::FigText {m dmax} {
    join [lmap {f v} [dict get $m figs] {format "%s %.1f (%.3f)" $f $v [expr {$v / [dict get $dmax $f]}]}] ", "
}

# Write reports/sweep.md from the summary dict of mezadd::sweep::main; returns its path.
proc mezadd::sweep::write_summary {s} {
    set kit [mezadd::kit::measure {tt ss} "" extracted [list -load_fF [dict get $s load]]]
    set ka [dict get $kit area_um2]
    set kss [dict get $kit results ss]; set ktt [dict get $kit results tt]
    set out {}
    set kd_ss [delay_of $kss]; set kd_tt [delay_of $ktt]
    set drive [dict get $s drive]
    set title [expr {[string match _x* [dict get $s suffix]] ? " of drive x$drive ([dict get $s load] fF)" : ([dict get $s load] == $mezadd::sweep::load_default ? "" : " at [dict get $s load] fF")}]
    lappend out "# Sizing loop -- winners$title[expr {[dict get $s delay] eq "worst" ? "" : ", judged by the [dict get $s delay] delay"}]" ""
    set refload [expr {$drive > 1 ? $mezadd::sweep::load_default : [dict get $s load]}]
    set refs {}
    dict for {r d} [dict get $s references] {
        lassign $d rv figs
        lappend refs "$r at its default vector {$rv}: [join [lmap {f v} $figs {string cat "$f [format %.1f $v] ps"}] {, }]"
    }
    lappend out "Written by [expr {[dict get $s suffix] ne "" && [string match _x* [dict get $s suffix]] ? "\`make drives\`" : "\`make\` or \`make sweep\`"}] (flow/sweep.tcl); numbers are from that run.\
        Bound: each judged slow-corner (ss, 1.08 V, 125 C) delay <= [dict get $s bound] x the reference's same delay\
        (bench load $refload fF on every output): [join $refs {; }][expr {$drive > 1 ? ". Drive x$drive is judged at $drive times that load ([dict get $s load] fF) against those limits: it moves $drive times x1's load as fast as x1 moves its own, and its output stages are never narrower than the next smaller drive's winner" : ""}]\
        [expr {[dict get $s ebound] eq "" ? "(no energy bound)" : "and tt energy per cycle <= [dict get $s ebound] fJ"}].\
        [expr {[dict get $s delay] eq "worst" ? "Judged delays: a full adder's worst input-to-SUM (sum) and CIN-to-COUT (cout; a domino's from CLK), a compressor's worst input to each of SUM, CARRY and COUT (against the compressor at its default vector)" : "Judged delay: the [delay_words]"}].\
        Among the candidates that pass DRC, both LVS tools and every row at tt and ss without a swing\
        rejection and meet every bound, the least area wins; ties go to the lower worst ss delay, then the lower tt energy,\
        then the vector as text. Search (flow/search.tcl): every size group on its own over its\
        range (sizes.tcl), [dict get $s levels] uniform levels plus the default vector, then at most\
        [dict get $s iters] descent steps (each: every vector one step away in one group).\
        [dict get $s candidates] candidates in [dict get $s elapsed] s. Every candidate is laid out,\
        checked by Magic DRC, extracted, compared by netgen and simulated at tt and ss; the kit's\
        run_drc.py and KLayout LVS decks run, each once over them all, on the winner, the reference\
        and every candidate on the Pareto front; the others are screened (they could not win) and\
        counted as such." ""
    lappend out "Kit composition (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1, the kit's own\
        layouts extracted by Magic with coupling C like ours, same bench): [format %.2f $ka] um^2, ss [delay_words] [format %.1f $kd_ss] ps,\
        tt [format %.1f $kd_tt] ps, tt energy [format %.2f [dict get $ktt e_cycle_fJ]] fJ,\
        tt PDP [format %.2f [dict get $ktt pdp_fJ]] fJ. Like ours it is extracted (each kit cell\
        from the kit's GDS; no wiring between the four cells is added, which favours the kit slightly).\
        The ratios to the kit are for full adders only (a compressor is two adders)." ""
    lappend out "| topology | winner size vector | sites | area um^2 | judged ss delays ps (/ limit) | worst ss delay ps | worst tt delay ps | tt energy fJ | tt PDP fJ | area / kit | ss delay / kit | PDP / kit | candidates (ok / screened / rejected / failing) |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {c d} [dict get $s cells] {
        set nok 0; set nscr 0; set nrej 0; set nbad 0
        foreach r [dict get $d rows] {
            switch -- [dict get [lindex $r 1] status] { ok { incr nok } screened { incr nscr } REJECTED { incr nrej } default { incr nbad } }
        }
        set counts "$nok / $nscr / $nrej / $nbad"
        set dmax [dict get $d dmax]
        if {[dict get $d winner] eq ""} {
            set near [dict get $d nearest]
            set why [expr {$near eq "" ? "no clean candidate" : "nearest {[string map {_ " "} [lindex $near 0]]}: [FigText [lindex $near 1] $dmax]"}]
            lappend out "| $c | none within the bound | | | $why | | | | | | | | $counts |"
            continue
        }
        set m [dict get $d metrics]
        set fa [expr {[dict get $d reference] eq $mezadd::sweep::reference}]
        lappend out [format "| %s | %s (%s) | %d | %.2f | %s | %.1f | %.1f | %.2f | %.2f | %s | %s | %s | %s |" \
            $c [string map {_ " "} [dict get $d winner]] [join [dict get $d groups] " "] [dict get $m sites] \
            [dict get $m area] [FigText $m $dmax] [dict get $m d_ss] [dict get $m d_tt] [dict get $m e_tt] [dict get $m pdp_tt] \
            [expr {$fa ? [format %.2f [expr {[dict get $m area] / $ka}]] : "n/a"}] \
            [expr {$fa ? [format %.2f [expr {[dict get $m d_ss] / $kd_ss}]] : "n/a"}] \
            [expr {$fa ? [format %.2f [expr {[dict get $m pdp_tt] / [dict get $ktt pdp_fJ]}]] : "n/a"}] $counts]
    }
    lappend out ""
    lappend out "Pareto tables: reports/pareto_<topology>[dict get $s suffix].csv (every candidate, with each judged delay at ss and tt,\
        its bound ratio (the largest judged ss delay over its limit), its status and the reason\
        for any rejection; pareto = not dominated in area, the judged ss delays and tt energy). Plots:\
        reports/pareto_<topology>[dict get $s suffix].png (area against the bound ratio, the bound and the winner marked)."
    lappend out ""
    set p [file join [dict get $s reports] sweep[dict get $s suffix].md]
    set f [open $p w]; puts $f [join $out \n]; close $f
    return $p
}
