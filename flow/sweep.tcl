# sweep.tcl -- the sizing loop: for each topology, lay out, verify and simulate every
# candidate size vector, keep the least-area slice whose slow-corner delay meets a bound set
# relative to the static mirror adder, and write a Pareto table per topology.
#
#   tclsh flow/sweep.tcl ?--cells "a b"? ?--bound 1.10? ?--ebound fJ? ?--quick? ?--jobs N?
#
# Start point (size vector zero): the domino paper's rule, NMOS W = Lmin and PMOS W = 2 Lmin,
# re-scaled to SG13G2: Lmin = 0.13 um, so NMOS W = 0.13 -> 0.15 um (the kit's minimum W, which
# is larger) and PMOS W = 0.26 um. Candidates scale that vector uniformly (each group capped by
# the template's row limit; groups a cell lists in `hold` in its sizes.tcl, like a domino
# keeper, stay at their default), and the cell's default vector is always a candidate.
# Every candidate runs the real pipeline (flow/candidate.tcl: layout, Magic DRC, run_drc.py,
# extraction, netgen + KLayout LVS, extracted bench at tt and ss) in its own process and
# folder build/sweep/<cell>/<vector>/; a finished candidate is cached there by its vector.
#
# Choice: among candidates that are DRC clean, LVS clean, right on all rows at tt and ss and
# not REJECTED on swing, with ss worst delay <= bound x the static reference (mirror28 at its
# default vector, same run) and, if given, energy per cycle at tt <= ebound: the least area;
# ties go to the lower ss delay, then the lower tt energy, then the vector as text.

source [file join [file dirname [info script]] cell.tcl]

namespace eval mezadd::sweep {
    variable scales       {1 1.6 2.4 3.2}
    variable quick_scales {1 2.4}
    variable reference    mirror28
    variable gnuplot      gnuplot
}

# Kind (n or p) of every size group, read from the cell's unsized netlist.
proc mezadd::sweep::group_kinds {cell} {
    lassign [mezadd::netlist::xschem $cell] sim
    set f [open $sim]; set text [read $f]; close $f
    set kinds [dict create]
    foreach line [split $text \n] {
        if {[regexp {sg13_lv_([np])mos\s.*w=\{(\w+)\}} $line -> k g]} { dict set kinds $g $k }
    }
    foreach g [dict get [mezadd::netlist::read_sizes $cell] groups] {
        if {![dict exists $kinds $g]} { error "size group $g of $cell sizes no device in its schematic" }
    }
    return $kinds
}

# Size vector zero: the paper's W rule mapped to the kit (see the header).
proc mezadd::sweep::start_vector {cell} {
    set kinds [group_kinds $cell]
    set lmin [mezadd::rule::get Lmin]; set wmin [mezadd::rule::get Wmin]
    lmap g [dict get [mezadd::netlist::read_sizes $cell] groups] {
        expr {[dict get $kinds $g] eq "n" ? max($lmin, $wmin) : 2 * $lmin}
    }
}

# Candidate vectors of a cell: vector zero scaled, capped at the row limits, plus the
# cell's default vector. Returns a sorted, unique list.
proc mezadd::sweep::candidates {cell scales} {
    if {![llength $scales]} { error "empty search range: no scale factors for $cell" }
    set kinds [group_kinds $cell]
    set groups [dict get [mezadd::netlist::read_sizes $cell] groups]
    set nmax [expr {[mezadd::template::get nrow_topmax] - [mezadd::template::get nrow_bot]}]
    set pmax [expr {[mezadd::template::get prow_top] - [mezadd::template::get prow_botmin]}]
    set zero [start_vector $cell]
    set sizes [mezadd::netlist::read_sizes $cell]
    set hold [expr {[dict exists $sizes hold] ? [dict get $sizes hold] : {}}]
    set out {}
    foreach s $scales {
        if {![string is double -strict $s] || $s <= 0} { error "scale factor '$s' is not a positive number" }
        set v {}
        foreach g $groups w $zero d [dict get $sizes default] {
            set max [expr {[dict get $kinds $g] eq "n" ? $nmax : $pmax}]
            if {$g in $hold} {
                # a group the cell holds at its default (a keeper must stay weak)
                lappend v [format %.2f $d]
            } else {
                lappend v [format %.2f [expr {min($w * $s, floor($max / 0.01) * 0.01)}]]
            }
        }
        lappend out $v
    }
    lappend out [lmap w [dict get [mezadd::netlist::read_sizes $cell] default] {format %.2f $w}]
    return [lsort -unique $out]
}

proc mezadd::sweep::key {vector} { return [join $vector _] }

# Run candidates in parallel processes, reusing cached results.
#   jobs   list of {cell vector}
#   njobs  processes at once
# Returns dict "cell key" -> result dict.
proc mezadd::sweep::run {jobs njobs} {
    variable R [dict create]
    variable running [dict create]
    set todo {}
    foreach j $jobs {
        lassign $j cell vector
        set dir [mezadd::path build sweep $cell [key $vector]]
        set rf [file join $dir result.tcl]
        if {[file exists $rf]} {
            source $rf
            dict set R [list $cell [key $vector]] $result
            puts "\[sweep $cell\] {$vector} cached"
        } else {
            lappend todo $j
        }
    }
    set n [llength $todo]; set i 0
    while {[llength $todo] || [dict size $running]} {
        while {[llength $todo] && [dict size $running] < $njobs} {
            set todo [lassign $todo j]
            lassign $j cell vector
            incr i
            set dir [mezadd::path build sweep $cell [key $vector]]
            file delete -force $dir
            file mkdir $dir
            set ::env(MEZADD_BUILD) $dir
            set ch [open |[list [info nameofexecutable] [mezadd::path flow candidate.tcl] $cell {*}$vector 2>@1] r]
            set ::mezadd::sweep::log($ch) ""
            unset ::env(MEZADD_BUILD)
            dict set running $ch [list $cell $vector $dir [clock seconds] $i $n]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list mezadd::sweep::Done $ch]
            puts "\[sweep $cell $i/$n\] {$vector} started"; flush stdout
        }
        vwait mezadd::sweep::wake
    }
    return $R
}

proc mezadd::sweep::Done {ch} {
    variable R; variable running; variable wake; variable log
    append log($ch) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    catch {close $ch}
    lassign [dict get $running $ch] cell vector dir t0 i n
    set f [open [file join $dir candidate.log] w]; puts -nonewline $f $log($ch); close $f
    unset log($ch)
    dict unset running $ch
    set rf [file join $dir result.tcl]
    if {[file exists $rf]} {
        source $rf
    } else {
        # the candidate's process died: keep what the log says, go on with the others
        set result [dict create cell $cell vector $vector failed "candidate process died: see $dir/candidate.log"]
    }
    dict set R [list $cell [key $vector]] $result
    set m [metrics $result]
    puts [format "\[sweep %s %d/%d\] {%s} %s %s (%d s)" $cell $i $n $vector [dict get $m status] \
        [dict get $m reason] [expr {[clock seconds] - $t0}]]
    flush stdout
    set wake 1
}

# Figures and status of one candidate: status ok | FAILED | DRC | LVS | SIM | REJECTED.
proc mezadd::sweep::metrics {res} {
    set m [dict create status ok reason "" area "" sites "" d_ss "" d_tt "" e_tt "" pdp_tt "" swing ""]
    if {[dict exists $res failed]} {
        return [dict replace $m status FAILED reason [dict get $res failed]]
    }
    dict set m area [format %.2f [dict get $res area]]
    dict set m sites [dict get $res sites]
    if {[dict get $res even magic_drc] != 0 || ![dict exists $res even klayout_drc] || [dict get $res even klayout_drc] != 0} {
        return [dict replace $m status DRC reason "DRC errors: Magic [dict get $res even magic_drc], run_drc.py [expr {[dict exists $res even klayout_drc] ? [dict get $res even klayout_drc] : {n/a}}]"]
    }
    if {![dict exists $res even netgen] || ![dict get $res even netgen] || ![dict get $res even klayout_lvs]} {
        return [dict replace $m status LVS reason "LVS mismatch"]
    }
    if {![dict exists $res sim pex tt] || ![dict exists $res sim pex ss]} {
        return [dict replace $m status SIM reason "simulation did not run: [dict get $res errors]"]
    }
    set tt [dict get $res sim pex tt]; set ss [dict get $res sim pex ss]
    dict set m d_ss [dict get $ss d_worst_ps]
    dict set m d_tt [dict get $tt d_worst_ps]
    dict set m e_tt [dict get $tt e_cycle_fJ]
    dict set m pdp_tt [dict get $tt pdp_fJ]
    dict set m swing [format %.3f [expr {min([dict get $tt swing], [dict get $ss swing])}]]
    foreach c {tt ss} r [list $tt $ss] {
        if {[lindex [dict get $r swing_verdict] 0] ne "ok"} {
            return [dict replace $m status REJECTED reason "swing [format %.3f [dict get $r swing]] at $c, weak rows [lindex [dict get $r swing_verdict] 2]"]
        }
        if {![dict get $r rows_ok]} {
            return [dict replace $m status SIM reason "wrong rows at $c: [dict get $r failing_rows]"]
        }
    }
    return $m
}

# The winner among rows (list of {key metrics}); "" when none meets the bounds.
#   dmax  ss delay limit (ps);  emax  tt energy limit (fJ) or ""
proc mezadd::sweep::choose {rows dmax emax} {
    set ok {}
    foreach r $rows {
        lassign $r k m
        if {[dict get $m status] ne "ok"} { continue }
        if {[dict get $m d_ss] > $dmax} { continue }
        if {$emax ne "" && [dict get $m e_tt] > $emax} { continue }
        lappend ok [list [dict get $m area] [dict get $m d_ss] [dict get $m e_tt] $k]
    }
    if {![llength $ok]} { return "" }
    # area, then ss delay, then energy, then the vector text: deterministic
    set ok [lsort -index 3 $ok]
    set ok [lsort -real -index 2 $ok]
    set ok [lsort -real -index 1 $ok]
    set ok [lsort -real -index 0 $ok]
    return [lindex $ok 0 3]
}

# Keys of the Pareto-optimal ok rows on (area, ss delay, tt energy): no other ok row is at
# least as good in all three and better in one.
proc mezadd::sweep::pareto {rows} {
    set ok [lmap r $rows {expr {[dict get [lindex $r 1] status] eq "ok" ? $r : [continue]}}]
    set front {}
    foreach a $ok {
        lassign $a ka ma
        set dominated 0
        foreach b $ok {
            lassign $b kb mb
            if {$ka eq $kb} { continue }
            set le 1; set lt 0
            foreach f {area d_ss e_tt} {
                if {[dict get $mb $f] > [dict get $ma $f]} { set le 0 }
                if {[dict get $mb $f] < [dict get $ma $f]} { set lt 1 }
            }
            if {$le && $lt} { set dominated 1; break }
        }
        if {!$dominated} { lappend front $ka }
    }
    return $front
}

# Pareto table of one topology as CSV text.
proc mezadd::sweep::csv {cell groups rows front winner} {
    set out [list "vector ([join $groups { }]),sites,area_um2,d_ss_ps,d_tt_ps,energy_tt_fJ,pdp_tt_fJ,swing,status,pareto,winner,reason"]
    foreach r [lsort -index 0 $rows] {
        lassign $r k m
        set reason [string map {, ";" \n " "} [dict get $m reason]]
        lappend out [join [list [string map {_ " "} $k] [dict get $m sites] [dict get $m area] [dict get $m d_ss] \
            [dict get $m d_tt] [dict get $m e_tt] [dict get $m pdp_tt] [dict get $m swing] [dict get $m status] \
            [expr {$k in $front}] [expr {$k eq $winner}] $reason] ,]
    }
    return [join $out \n]\n
}

# Area vs slow-corner delay of the ok candidates, the winner marked (gnuplot PNG).
proc mezadd::sweep::plot {cell csvfile png dmax} {
    variable gnuplot
    if {[auto_execok $gnuplot] eq ""} { return "gnuplot not found: no plot" }
    set gp [file rootname $png].gp
    set f [open $gp w]
    puts $f "set terminal pngcairo size 640,420 noenhanced"
    puts $f "set output '$png'"
    puts $f "set datafile separator ','"
    puts $f "set title '$cell: candidates after extraction (ss corner)'"
    puts $f "set xlabel 'slow-corner worst delay (ps)'; set ylabel 'slice area (um^2)'"
    puts $f "set key bottom right"
    puts $f "set arrow from $dmax, graph 0 to $dmax, graph 1 nohead dt 2"
    puts $f "set label 'bound' at $dmax, graph 0.95 offset 0.5,0"
    puts $f "plot '$csvfile' every ::1 using (strcol(9) eq 'ok' ? \$4 : NaN):3 with points pt 7 title 'ok', \\"
    puts $f "     '' every ::1 using (strcol(11) eq '1' ? \$4 : NaN):3 with points pt 6 ps 3 title 'winner'"
    close $f
    lassign [mezadd::run [list $gnuplot $gp]] code log
    if {$code != 0} { return "gnuplot failed: $log" }
    return ""
}

# The whole loop. Options: -cells -bound -ebound -quick -jobs -reports (folder of the Pareto
# tables, default reports/). Returns the summary dict.
proc mezadd::sweep::main {args} {
    variable scales; variable quick_scales; variable reference
    set o [dict create -cells {mirror28 domino27 serf10 gdi10} -bound 1.10 -ebound "" -quick 0 -jobs "" \
        -reports [mezadd::path reports]]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "sweep: unknown option '$k' (-cells -bound -ebound -quick -jobs -reports)" }
        dict set o $k $v
    }
    set bound [dict get $o -bound]
    if {![string is double -strict $bound] || $bound <= 0} { error "sweep: bound '$bound' is not a positive number" }
    set ebound [dict get $o -ebound]
    if {$ebound ne "" && (![string is double -strict $ebound] || $ebound <= 0)} {
        error "sweep: energy bound '$ebound' is not a positive number"
    }
    foreach c [dict get $o -cells] {
        if {![file isdirectory [mezadd::path cells $c]]} { error "sweep: unknown topology '$c' (no cells/$c/)" }
    }
    set njobs [dict get $o -jobs]
    if {$njobs eq ""} {
        if {[catch {exec nproc} np] || ![string is integer -strict $np]} { set np 1 }
        set njobs [expr {max(1, $np / 2)}]
    }
    set sc [expr {[dict get $o -quick] ? $quick_scales : $scales}]
    # the reference: the static mirror adder at its default vector, in the same run
    set refv [lmap w [dict get [mezadd::netlist::read_sizes $reference] default] {format %.2f $w}]
    set jobs [list [list $reference $refv]]
    set cand [dict create]
    foreach c [dict get $o -cells] {
        dict set cand $c [candidates $c $sc]
        foreach v [dict get $cand $c] {
            if {[list $c $v] ni $jobs} { lappend jobs [list $c $v] }
        }
    }
    set t0 [clock seconds]
    set R [run $jobs $njobs]
    set elapsed [expr {[clock seconds] - $t0}]
    set refm [metrics [dict get $R [list $reference [key $refv]]]]
    if {[dict get $refm status] ne "ok"} {
        error "sweep: the reference $reference {$refv} is not clean ([dict get $refm status]: [dict get $refm reason])"
    }
    set dmax [expr {$bound * [dict get $refm d_ss]}]
    set summary [dict create reports [dict get $o -reports] bound $bound ebound $ebound \
        reference [list $reference $refv [dict get $refm d_ss]] \
        dmax $dmax elapsed $elapsed candidates [llength $jobs] cells {}]
    foreach c [dict get $o -cells] {
        set rows [lmap v [dict get $cand $c] {list [key $v] [metrics [dict get $R [list $c [key $v]]]]}]
        set front [pareto $rows]
        set winner [choose $rows $dmax $ebound]
        set groups [dict get [mezadd::netlist::read_sizes $c] groups]
        set csvf [file join [dict get $o -reports] pareto_$c.csv]
        file mkdir [file dirname $csvf]
        set f [open $csvf w]; puts -nonewline $f [csv $c $groups $rows $front $winner]; close $f
        set png [mezadd::path build sweep pareto_$c.png]
        set pnote [plot $c $csvf $png $dmax]
        set w [expr {$winner eq "" ? "" : [dict get [dict create {*}[concat {*}$rows]] $winner]}]
        dict set summary cells $c [dict create winner $winner metrics $w rows $rows front $front \
            csv $csvf png $png plot_note $pnote groups $groups \
            result [expr {$winner eq "" ? "" : [dict get $R [list $c $winner]]}]]
        puts [format "sweep %-9s %d candidates, winner %s" $c [llength $rows] \
            [expr {$winner eq "" ? "none within the bound" : "{[string map {_ " "} $winner]}"}]]
    }
    return $summary
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set opts {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --quick { lappend opts -quick 1 }
            --cells - --bound - --ebound - --jobs { lappend opts -[string range $a 2 end] [lindex $argv [incr i]] }
            default { puts stderr "sweep: unknown argument '$a'"; exit 2 }
        }
    }
    if {[catch {mezadd::sweep::main {*}$opts} s]} { puts stderr "sweep: $s"; exit 2 }
    source [file join [file dirname [info script]] sweep_report.tcl]
    puts "summary: [mezadd::sweep::write_summary $s]"
}
