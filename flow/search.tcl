# search.tcl -- the sizing loop's search: every size group varies on its own, over
# the widths its topology allows, and a deterministic search picks what to evaluate.
#
#   mezadd::search::ranges cell ?floor?    -> dict group -> widths (ascending, um)
#   mezadd::search::coarse ranges n        -> n vectors: every group at the same level of its range
#   mezadd::search::neighbours ranges vec ?tied?  -> vectors one range step away in one group,
#                                            and in all groups of a tied set at once
#   mezadd::search::better a b dmax emax   -> 1 if metrics a beat metrics b
#   mezadd::search::run cell eval opts     -> dict key -> metrics of every vector evaluated
#
# Parameters
#   ranges   cells/<cell>/sizes.tcl `ranges` (group -> widths); a group without one takes vector
#            zero (flow/sweep.tcl start_vector) times `scales`, capped at its row's limit; a
#            group in `hold` takes its default only. The default vector is always evaluated.
#            floor (a larger drive: flow/sweep.tcl Floor): dict group -> least width; a group's
#            widths below it are dropped (the floor itself is kept)
#   levels   coarse phase: this many uniform levels (level i of n: each group at position
#            round(i (len - 1) / (n - 1)) of its range), plus the default vector
#   iters    descent phase: at most this many moves. From the best vector so far, every vector
#            one step away in one group is evaluated (in parallel), and every vector with all the
#            groups of a tied set (sizes.tcl `tied`: drawn in the same fingers, e.g. mirror28's
#            carry mirror rows wnc wpc) one step up or down together; the best of them replaces
#            it when it is better, else the search stops
#   better   a candidate meeting the bounds (status ok or screened, every judged ss delay
#            within its limit in dmax, tt energy <= emax) beats one that does not; between two
#            that meet them: less area, then less worst ss delay, then less tt energy, then the
#            vector text; between two that do not: ok before not ok, then the lower bound ratio
#            (the largest judged delay over its limit), then less area, then the text. A total
#            order: the same start gives the same path and the same winner.
#   dmax     dict figure -> ss limit (ps): each judged delay (metrics figs) its own bound
#   eval     command prefix: {*}eval cell vectors -> dict key -> metrics (flow/sweep.tcl
#            metrics keys: status area d_ss figs e_tt ...); dmax comes from opts (-dmax, -emax)

namespace eval mezadd::search {
    variable scales {1 1.6 2.4 3.2}
}

proc mezadd::search::key {vector} { return [join $vector _] }

# Widths each group may take (see the header).
proc mezadd::search::ranges {cell {floor {}}} {
    variable scales
    set s [mezadd::netlist::read_sizes $cell]
    set hold [expr {[dict exists $s hold] ? [dict get $s hold] : {}}]
    set given [expr {[dict exists $s ranges] ? [dict get $s ranges] : {}}]
    set kinds [mezadd::sweep::group_kinds $cell]
    set lim [mezadd::layout::row_limits]
    set out [dict create]
    foreach g [dict get $s groups] w0 [mezadd::sweep::start_vector $cell] d [dict get $s default] {
        if {$g in $hold} {
            set ws [list $d]
        } elseif {[dict exists $given $g]} {
            set ws [dict get $given $g]
        } else {
            set max [dict get $lim [expr {[dict get $kinds $g] eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]]
            set ws [lmap f $scales {expr {min($w0 * $f, floor($max / 0.01) * 0.01)}}]
        }
        if {[dict exists $floor $g]} {
            set f [dict get $floor $g]
            set ws [concat [list $f] [lmap w $ws {expr {$w >= $f - 1e-9 ? $w : [continue]}}]]
        }
        dict set out $g [lsort -real -unique [lmap w $ws {format %.2f $w}]]
    }
    return $out
}

# Position of width w in a range: the nearest entry.
proc mezadd::search::Pos {ws w} {
    set best 0
    for {set i 1} {$i < [llength $ws]} {incr i} {
        if {abs([lindex $ws $i] - $w) < abs([lindex $ws $best] - $w) - 1e-9} { set best $i }
    }
    return $best
}

proc mezadd::search::coarse {ranges n} {
    if {![string is integer -strict $n] || $n < 1} { error "search: levels '$n' is not a positive integer" }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [lmap {g ws} $ranges {
            set l [llength $ws]
            lindex $ws [expr {$n == 1 ? $l - 1 : int(round($i * ($l - 1) / double($n - 1)))}]
        }]
    }
    return [lsort -unique $out]
}

proc mezadd::search::neighbours {ranges vec {tied {}}} {
    set out {}
    set groups [dict keys $ranges]
    foreach {g ws} $ranges {
        foreach d {-1 1} {
            set v [Step $ranges $vec [list $g] $d]
            if {$v ne "" && $v ni $out} { lappend out $v }
        }
    }
    foreach set_ $tied {
        if {[llength $set_] < 2} continue
        foreach d {-1 1} {
            set v [Step $ranges $vec $set_ $d]
            if {$v ne "" && $v ni $out} { lappend out $v }
        }
    }
    return $out
}

# vec with every group of gs one range step in direction d (-1, 1); "" when one of them is at
# the end of its range (or the step changes nothing).
proc mezadd::search::Step {ranges vec gs d} {
    set v $vec
    set groups [dict keys $ranges]
    foreach g $gs {
        set j [lsearch -exact $groups $g]
        if {$j < 0} { error "search: tied group '$g' has no range" }
        set ws [dict get $ranges $g]
        set q [expr {[Pos $ws [lindex $vec $j]] + $d}]
        if {$q < 0 || $q >= [llength $ws]} { return "" }
        lset v $j [lindex $ws $q]
    }
    expr {$v eq $vec ? "" : $v}
}

# Does metrics m meet the bounds: clean, every judged delay within its limit, the energy bound?
proc mezadd::search::Meets {m dmax emax} {
    if {![Clean $m] || ![dict size $dmax]} { return 0 }
    dict for {f lim} $dmax {
        if {![dict exists $m figs $f] || [dict get $m figs $f] eq "" || [dict get $m figs $f] > $lim} { return 0 }
    }
    expr {$emax eq "" || [dict get $m e_tt] <= $emax}
}

# 1 when candidate a ({key metrics}) beats b (see the header).
proc mezadd::search::better {a b dmax emax} {
    lassign $a ka ma; lassign $b kb mb
    set fa [Meets $ma $dmax $emax]; set fb [Meets $mb $dmax $emax]
    if {$fa != $fb} { return $fa }
    if {$fa} {
        set fields {area d_ss e_tt}
    } else {
        set oa [Clean $ma]; set ob [Clean $mb]
        if {$oa != $ob} { return $oa }
        if {!$oa} { return [expr {[string compare $ka $kb] < 0}] }
        set fields {ratio area}
        dict set ma ratio [mezadd::sweep::ratio $ma $dmax]
        dict set mb ratio [mezadd::sweep::ratio $mb $dmax]
    }
    foreach f $fields {
        set x [dict get $ma $f]; set y [dict get $mb $f]
        if {$x < $y - 1e-9} { return 1 }
        if {$x > $y + 1e-9} { return 0 }
    }
    return [expr {[string compare $ka $kb] < 0}]
}

# Clean so far: ok, or screened (the kit's decks not yet run, everything else clean).
proc mezadd::search::Clean {m} { expr {[dict get $m status] in {ok screened}} }

# The best of a dict key -> metrics.
proc mezadd::search::Best {evaluated dmax emax} {
    set best ""
    dict for {k m} $evaluated {
        if {$best eq "" || [better [list $k $m] $best $dmax $emax]} { set best [list $k $m] }
    }
    return $best
}

# The search of one topology. opts: -levels -iters -dmax -emax -start (extra vectors) -floor.
# Screened candidates (flow/sweep.tcl: the kit's decks not yet run) rank as clean; the caller
# verifies what wins or stands on the front (sweep::Settle).
proc mezadd::search::run {cell eval opts} {
    set o [dict merge {-levels 4 -iters 20 -emax "" -start {} -floor {}} $opts]
    set r [ranges $cell [dict get $o -floor]]
    set s [mezadd::netlist::read_sizes $cell]
    set tied [expr {[dict exists $s tied] ? [dict get $s tied] : {}}]
    set dmax [dict get $o -dmax]; set emax [dict get $o -emax]
    set first [concat [coarse $r [dict get $o -levels]] [dict get $o -start]]
    set done [{*}$eval $cell [lsort -unique $first]]
    set cur [Best $done $dmax $emax]
    for {set it 1} {$it <= [dict get $o -iters]} {incr it} {
        set vec [split [lindex $cur 0] _]
        set todo [lmap v [neighbours $r $vec $tied] {expr {[dict exists $done [key $v]] ? [continue] : $v}}]
        puts "\[search $cell\] step $it: from {$vec}, [llength $todo] new neighbours"; flush stdout
        if {[llength $todo]} { set done [dict merge $done [{*}$eval $cell $todo]] }
        set nb [dict create]
        foreach v [neighbours $r $vec $tied] { dict set nb [key $v] [dict get $done [key $v]] }
        set best [Best [dict set nb [lindex $cur 0] [lindex $cur 1]] $dmax $emax]
        # a move must be to a clean candidate: among failing ones the order is only the text
        if {[lindex $best 0] eq [lindex $cur 0] || ![Clean [lindex $best 1]]} { break }
        set cur $best
    }
    return $done
}
