# sweep.tcl -- the sizing loop: for each topology, lay out, verify and simulate every
# candidate size vector, keep the least-area slice whose slow-corner delay meets a bound set
# relative to the static mirror adder, and write a Pareto table per topology.
#
#   tclsh flow/sweep.tcl ?--cells "a b"? ?--bound 1.10? ?--ebound fJ? ?--levels 4? ?--iters 20?
#                        ?--load fF | --drive N? ?--delay worst|rippleN? ?--quick? ?--jobs N?
# --load: the bench's load on SUM and COUT (default 10 fF), against the reference at the same
# load; reports get the suffix _<L>fF.
# --drive N: the library's drive xN: the bench's load is N x 10 fF and the bound is x1's (the
# reference at 10 fF), so xN drives N times the load as fast as x1 drives its own; reports get
# the suffix _xN (reports/sweep_x2.md, pareto_<topology>_x2.csv).
# --delay: the delay the bound and the Pareto front judge (delay_of): the slice's worst
# input-to-output delay (default), or rippleN, an N-bit ripple adder of the slice from its own
# arcs, where the carry counts N-2 times; reports get the suffix _rippleN.
#
# Start point (size vector zero): the domino paper's rule, NMOS W = Lmin and PMOS W = 2 Lmin,
# re-scaled to SG13G2: Lmin = 0.13 um, so NMOS W = 0.13 -> 0.15 um (the kit's minimum W, which
# is larger) and PMOS W = 0.26 um. The search (flow/search.tcl) varies every size group on its
# own over the widths its topology allows (sizes.tcl `ranges`, else vector zero scaled up to
# the row's limit; held groups, like a domino keeper, stay at their default): a coarse phase
# of uniform levels plus the default vector, then a descent, one group one step at a time.
# Every candidate runs the real pipeline (flow/candidate.tcl: layout, Magic DRC, run_drc.py,
# extraction, netgen + KLayout LVS, extracted bench at tt and ss) in its own process and
# folder build/sweep/<cell>/<vector>/; a finished candidate is cached there by its vector and
# reused only while the flow, template and topology sources hash the same (inputs.sha256).
#
# Choice: among candidates that are DRC clean, LVS clean, right on all rows at tt and ss and
# not REJECTED on swing, whose every judged delay at ss is within bound x the reference's same
# delay (figures: worst input-to-SUM and CIN-to-COUT of a full adder, against mirror28 at its
# default vector; each output of a compressor, against the compressor at its default vector;
# same run, x1's load) and, if given, energy per cycle at tt <= ebound: the least area; ties go
# to the lower worst judged ss delay, then the lower tt energy, then the vector as text.
# A drive xN (N > 1) starts from the next smaller drive's winner and never goes below its output
# stages (sizes.tcl `outputs`): reports/pareto_<topology>_xM.csv, M < N the largest with a winner.

source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] search.tcl]
source [file join [file dirname [info script]] drives.tcl]

namespace eval mezadd::sweep {
    variable reference    mirror28
    # what flow/candidate.tcl runs (with tech/*.tcl and cells/<cell>/*): the cache key
    variable candidate_sources {flow/candidate.tcl flow/cell.tcl flow/env.tcl flow/layout.tcl
        flow/netlist.tcl flow/magic.tcl flow/drc.tcl flow/lvs.tcl flow/bench.tcl flow/implant.py
        flow/kitprofile.py flow/drcbatch.py}
    variable gnuplot      gnuplot
    # the bench's load on SUM and COUT (fF): 10 is the bench's own default; a drive's sweep
    # (-load) runs at its load, with its own cache (build/sweep/load<L>/) and report names
    variable load         10
    variable load_default 10
    # the delay the loop judges by (delay_of): worst or rippleN
    variable delay        worst
    # the delays the loop bounds, each on its own (worst delay): function -> figure -> bench key
    # (flow/bench.tcl; a domino's are from CLK); rippleN bounds the one ripple delay
    variable figures {
        fa     {sum d_sum_ps cout d_cout_ps}
        comp42 {sum d_sum_ps carry d_carry_ps cout d_cout_ps}
    }
    # the drive a sweep sizes (-drive N; "" when none is named): judged at N x load_default
    # against the bound at load_default (x1's), so that xN drives N times x1's load as fast as
    # x1 drives its own; reports of a named drive get the suffix _xN (x1 too: the library's)
    variable drive_n      ""
}

# The delay the loop judges a slice by, from one bench result (flow/bench.tcl) at one corner;
# "" when the bench did not measure what it needs.
#   worst    the worst input-to-output delay of the slice (d_worst_ps)
#   rippleN  an N-bit ripple adder of the slice from its own arcs: the first bit's any input to
#            COUT, N-2 carries CIN to COUT, the last bit's worst input to SUM (each at the
#            bench's load: a carry in a stack drives the next CIN, a few fF less)
proc mezadd::sweep::delay_of {r} {
    variable delay
    if {$delay eq "worst"} { return [dict get $r d_worst_ps] }
    if {![regexp {^ripple([0-9]+)$} $delay -> n]} { error "sweep: unknown delay '$delay'" }
    foreach k {d_cout_any_ps d_cout_ps d_sum_ps} { if {![dict exists $r $k] || [dict get $r $k] eq ""} { return "" } }
    return [format %.1f [expr {[dict get $r d_cout_any_ps] + ($n - 2) * [dict get $r d_cout_ps] + [dict get $r d_sum_ps]}]]
}

# What delay_of judges, in words (reports).
proc mezadd::sweep::delay_words {} {
    variable delay
    if {$delay eq "worst"} { return "worst delay" }
    regexp {^ripple([0-9]+)$} $delay -> n
    return "$n-bit ripple delay (any input to the first COUT, [expr {$n - 2}] carries CIN to COUT, the last SUM; from the slice's own arcs)"
}

# The judged delays of one bench result: dict figure -> ps ("" where the bench measured none).
proc mezadd::sweep::figures_of {r} {
    variable delay; variable figures
    if {$delay ne "worst"} { return [dict create $delay [delay_of $r]] }
    set fn [expr {[dict exists $r function] ? [dict get $r function] : "fa"}]
    if {![dict exists $figures $fn]} { error "sweep: no judged delays for a $fn" }
    set out [dict create]
    dict for {f k} [dict get $figures $fn] {
        dict set out $f [expr {[dict exists $r $k] ? [dict get $r $k] : ""}]
    }
    return $out
}

# Each judged delay's limit: dict figure -> bound x the reference's same figure (ps).
proc mezadd::sweep::limits {bound refm} {
    set out [dict create]
    dict for {f v} [dict get $refm figs] { dict set out $f [expr {$bound * $v}] }
    return $out
}

# The reference a topology is judged against: a composite (a cell of adders) against itself at
# its default vector, any other against the static full adder (variable reference).
proc mezadd::sweep::reference_of {cell} {
    variable reference
    set s [mezadd::netlist::read_sizes $cell]
    expr {[dict exists $s role] && [dict get $s role] eq "composite" ? $cell : $reference}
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

proc mezadd::sweep::key {vector} { return [join $vector _] }

# Folder of one candidate (its cache), at the sweep's load.
proc mezadd::sweep::CandDir {cell key} {
    variable load; variable load_default
    if {$load == $load_default} { return [mezadd::path build sweep $cell $key] }
    return [mezadd::path build sweep load$load $cell $key]
}

# Suffix of the report names at the sweep's load and delay ("" at the bench's default load and
# the worst delay).
proc mezadd::sweep::Suffix {} {
    variable load; variable load_default; variable delay; variable drive_n
    if {$drive_n ne ""} { set l _x$drive_n } elseif {$load == $load_default} { set l "" } else { set l _${load}fF }
    return "$l[expr {$delay eq "worst" ? "" : "_$delay"}]"
}

# The search's evaluator: run (cached) the vectors of one cell, njobs at once.
# Returns dict key -> metrics.
proc mezadd::sweep::Eval {njobs cell vectors} {
    set R [run [lmap v $vectors {list $cell $v}] $njobs 0]
    set out [dict create]
    foreach v $vectors { dict set out [key $v] [metrics [dict get $R [list $cell [key $v]]]] }
    return $out
}

# Run candidates in parallel processes, reusing cached results.
#   jobs    list of {cell vector}
#   njobs   processes at once
#   verify  1: the kit's decks on every candidate (run_drc.py and KLayout LVS, each once over
#           the batch); 0: screened only (Magic DRC, netgen, extraction, benches), the decks left to
#           Verify for the candidates that could win
# Returns dict "cell key" -> result dict.
proc mezadd::sweep::run {jobs njobs {verify 1}} {
    variable R [dict create]
    variable running [dict create]
    set todo {}
    foreach j $jobs {
        lassign $j cell vector
        set dir [CandDir $cell [key $vector]]
        set rf [file join $dir result.tcl]
        set sf [file join $dir inputs.sha256]
        if {[file exists $rf] && [file exists $sf] && [string trim [Slurp $sf]] eq [Inputs $cell]} {
            source $rf
            dict set R [list $cell [key $vector]] $result
            puts "\[sweep $cell\] {$vector} cached"
        } else {
            # no key until the candidate has run again: a run cut short is never taken as cached
            file delete $sf
            lappend todo $j
        }
    }
    set n [llength $todo]; set i 0
    variable finished 0; variable batch_t0 [clock seconds]
    while {[llength $todo] || [dict size $running]} {
        while {[llength $todo] && [dict size $running] < $njobs} {
            set todo [lassign $todo j]
            lassign $j cell vector
            incr i
            set dir [CandDir $cell [key $vector]]
            file delete -force $dir
            file mkdir $dir
            set ch [open |[list env MEZADD_BUILD=$dir MEZADD_DEFER_KIT=1 MEZADD_LOAD_FF=$::mezadd::sweep::load [info nameofexecutable] \
                [mezadd::path flow candidate.tcl] $cell {*}$vector 2>@1] r]
            set ::mezadd::sweep::log($ch) ""
            dict set running $ch [list $cell $vector $dir [clock seconds] $i $n]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list mezadd::sweep::Done $ch]
            puts "\[sweep $cell $i/$n\] {$vector} started"; flush stdout
        }
        vwait mezadd::sweep::wake
    }
    if {$verify} { Verify [dict keys $R] }
    return $R
}

# The kit's decks (KitDecks) on the given candidates ("cell key" list) that deferred them, their
# results and caches completed. Updates R; returns dict key -> metrics of the candidates given.
proc mezadd::sweep::Verify {keys} {
    variable R
    set todo {}
    foreach k $keys {
        lassign $k cell key
        if {![dict exists $R $k]} {
            set rf [file join [CandDir $cell $key] result.tcl]
            if {![file exists $rf]} { error "sweep: no result for $cell {$key} to verify" }
            source $rf
            dict set R $k $result
        }
        set res [dict get $R $k]
        if {[dict exists $res drc_deferred] || [dict exists $res klvs_deferred]} { lappend todo $k }
    }
    if {[llength $todo]} {
        puts "\[sweep\] the kit's decks on [llength $todo] candidate(s): run_drc.py and the KLayout LVS deck once over them"; flush stdout
        KitDecks $todo
        foreach k $todo {
            set m [metrics [dict get $R $k]]
            puts "\[sweep [lindex $k 0]\] {[string map {_ " "} [lindex $k 1]]} verified: [dict get $m status] [dict get $m reason]"
        }
        flush stdout
    }
    set out [dict create]
    foreach k $keys { dict set out [lindex $k 1] [metrics [dict get $R $k]] }
    return $out
}

# Write one candidate's result and its cache key.
proc mezadd::sweep::Cache {cell key res} {
    set dir [CandDir $cell $key]
    # each file renamed into place whole; the key last, as a result counts only with its key
    mezadd::write_atomic [file join $dir result.tcl] "[list set result $res]\n"
    mezadd::write_atomic [file join $dir inputs.sha256] "[Inputs $cell]\n"
}

# The kit's two decks over the candidates given ("cell key" list) that deferred them, each deck
# once over all of them: run_drc.py (flow/drc.tcl batch: each slice gets its own items) and the
# KLayout LVS deck (flow/lvs.tcl klayout_batch: a batch that does not pass gives each slice its
# own run). A deck that still crashes after its stated runs (flow/drc.tcl attempts) is an error
# that stops the loop, naming the batch: nothing is cached for it, so a crash never becomes a
# candidate's verdict. Each deck's time is shared out evenly (stages drc, klvs); the results are
# completed and cached.
proc mezadd::sweep::KitDecks {among} {
    variable R
    set specs {}; set keys {}
    foreach k $among {
        set res [dict get $R $k]
        if {![dict exists $res drc_deferred] && ![dict exists $res klvs_deferred]} continue
        lassign $k cell key
        lappend specs [list [string map {. p} "c[llength $keys]_$key"] [dict get $res even gds] ${cell}_even [dict get $res netlist_lvs]]
        lappend keys $k
    }
    set n [llength $keys]
    if {!$n} { return }
    set names [join [lmap k $keys {join $k :}] {, }]
    set t0 [clock milliseconds]
    if {[catch {mezadd::drc::batch [lmap x $specs {lrange $x 0 2}] [mezadd::path build sweep drc_batch]} dout]} {
        error "sweep: run_drc.py on the batch of $n ($names) failed: $dout"
    }
    set t1 [clock milliseconds]
    if {[catch {mezadd::lvs::klayout_batch $specs [mezadd::path build sweep lvs_batch]} lout]} {
        error "sweep: the KLayout LVS deck on the batch of $n ($names) failed: $lout"
    }
    set t2 [clock milliseconds]
    foreach k $keys x $specs {
        lassign $k cell key
        set name [lindex $x 0]
        set res [dict get $R $k]
        dict unset res drc_deferred
        dict unset res klvs_deferred
        dict set res even klayout_drc [dict get $dout $name errors]
        dict set res even klayout_drc_rules [dict get $dout $name by_rule]
        dict set res even klayout_lvs [dict get $lout $name]
        if {[dict exists $res times]} {
            dict set res times drc [expr {($t1 - $t0) / $n}]
            dict set res times klvs [expr {($t2 - $t1) / $n}]
        }
        dict set R $k $res
        Cache $cell $key $res
    }
}

# The cache key beside the vector: SHA-256 of the sources a candidate's result depends on
# (the flow, the template, the topology's own files and those of the cells it places), so that a cached result is reused
# only by the same flow.
proc mezadd::sweep::Inputs {cell} {
    variable inputs
    if {[info exists inputs($cell)]} { return $inputs($cell) }
    variable candidate_sources
    # the topology's folder, and the folder of every cell its schematic places (comp42's mirror28)
    set dirs [lsort -unique [lmap s [mezadd::netlist::SchFiles [mezadd::netlist::sch_path $cell]] {file dirname $s}]]
    set files [lsort [concat [lmap f $candidate_sources {mezadd::path {*}[split $f /]}] \
        [glob -nocomplain [mezadd::path tech *.tcl]] {*}[lmap d $dirs {glob -nocomplain -directory $d *}]]]
    set sums [lmap f $files {lindex [exec sha256sum $f] 0}]
    set inputs($cell) [lindex [exec sha256sum << [join $sums \n]] 0]
    return $inputs($cell)
}

proc mezadd::sweep::Slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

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
        # cached as it is: a screened result gets the kit's decks later (Verify), if ever
        mezadd::write_atomic [file join $dir inputs.sha256] "[Inputs $cell]\n"
    } else {
        # the candidate's process died: keep what the log says, go on with the others
        set result [dict create cell $cell vector $vector failed "candidate process died: see $dir/candidate.log"]
    }
    dict set R [list $cell [key $vector]] $result
    set m [metrics $result]
    variable finished; variable batch_t0
    incr finished
    set left [expr {round(double([clock seconds] - $batch_t0) / $finished * ($n - $finished))}]
    puts [format "\[sweep %s %d/%d\] {%s} %s %s (%d s; %d of %d done, about %d s left)" $cell $i $n $vector \
        [dict get $m status] [dict get $m reason] [expr {[clock seconds] - $t0}] $finished $n $left]
    flush stdout
    set wake 1
}

# The kit's decks on keys of one topology (Settle's verify command).
proc mezadd::sweep::VerifyKeys {cell keys} {
    return [Verify [lmap k $keys {list $cell $k}]]
}

# Before the choice and the front are reported: the kit's decks on every screened candidate
# that would win or stand on the Pareto front, until none is left (one that fails drops out and
# the others are ranked again). verify: command prefix, {*}verify cell keys -> dict key ->
# metrics with the decks run; extra: keys verified as well (the reference). Returns the
# evaluated dict with the verified metrics.
proc mezadd::sweep::Settle {cell done dmax emax {verify mezadd::sweep::VerifyKeys} {extra {}}} {
    while 1 {
        set rows [lmap {k m} $done {list $k $m}]
        set need [lmap k [lsort -unique [concat [pareto $rows] [choose $rows $dmax $emax] $extra]] {
            expr {[dict get $done $k status] eq "screened" ? $k : [continue]}
        }]
        if {![llength $need]} { return $done }
        set done [dict merge $done [{*}$verify $cell $need]]
    }
}

# Figures and status of one candidate: status ok | screened | FAILED | DRC | LVS | SIM | REJECTED
# (screened: everything but the kit's two decks, which run only where the candidate could win).
proc mezadd::sweep::metrics {res} {
    set m [dict create status ok reason "" area "" sites "" d_ss "" d_tt "" figs {} figs_tt {} e_tt "" pdp_tt "" swing ""]
    if {[dict exists $res failed]} {
        return [dict replace $m status FAILED reason [dict get $res failed]]
    }
    dict set m area [format %.2f [dict get $res area]]
    dict set m sites [dict get $res sites]
    set screened [expr {[dict exists $res drc_deferred] || [dict exists $res klvs_deferred]}]
    # a deck not yet run is no verdict; a deck that ran is one, whatever else is pending
    set kd [expr {[dict exists $res even klayout_drc] ? [dict get $res even klayout_drc] : ([dict exists $res drc_deferred] ? 0 : "n/a")}]
    set kl [expr {[dict exists $res even klayout_lvs] ? [dict get $res even klayout_lvs] : [dict exists $res klvs_deferred]}]
    if {[dict get $res even magic_drc] != 0 || $kd ne "0"} {
        return [dict replace $m status DRC reason "DRC errors: Magic [dict get $res even magic_drc], run_drc.py [expr {[dict exists $res even klayout_drc] ? [dict get $res even klayout_drc] : {n/a}}]"]
    }
    if {![dict exists $res even netgen] || ![dict get $res even netgen] || !$kl} {
        return [dict replace $m status LVS reason "LVS mismatch"]
    }
    if {![dict exists $res sim pex tt] || ![dict exists $res sim pex ss]} {
        return [dict replace $m status SIM reason "simulation did not run: [dict get $res errors]"]
    }
    set tt [dict get $res sim pex tt]; set ss [dict get $res sim pex ss]
    dict set m d_ss [delay_of $ss]
    dict set m d_tt [delay_of $tt]
    dict set m figs [figures_of $ss]
    dict set m figs_tt [figures_of $tt]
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
    set none [lmap {f v} [concat [dict get $m figs] [dict get $m figs_tt]] {expr {$v eq "" ? $f : [continue]}}]
    if {[dict get $m d_ss] eq "" || [dict get $m d_tt] eq "" || [llength $none]} {
        return [dict replace $m status SIM reason "the bench measured no arc the $mezadd::sweep::delay delay needs (CIN->COUT, any->COUT, any->SUM[expr {[llength $none] ? "; none for [join [lsort -unique $none] {, }]" : ""}])"]
    }
    if {$screened} {
        return [dict replace $m status screened reason "Magic DRC 0, netgen LVS match, right at tt and ss; the kit's run_drc.py and KLayout LVS not run (they run on the winner, the Pareto front and the reference)"]
    }
    return $m
}

# The winner among rows (list of {key metrics}); "" when none meets the bounds.
#   dmax  dict figure -> ss limit (ps), each judged delay its own (limits);  emax  tt energy
#         limit (fJ) or ""
proc mezadd::sweep::choose {rows dmax emax} {
    set ok {}
    foreach r $rows {
        lassign $r k m
        if {![mezadd::search::Meets $m $dmax $emax]} { continue }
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

# Keys of the Pareto-optimal ok rows on area, every judged ss delay (figs) and tt energy: no
# other ok row is at least as good in all and better in one (screened rows count as ok while
# they rank: search::Clean; Settle verifies every one that stands on the front).
proc mezadd::sweep::pareto {rows} {
    set ok {}
    foreach r $rows {
        lassign $r k m
        if {![mezadd::search::Clean $m]} continue
        lappend ok [list $k [list [dict get $m area] {*}[dict values [dict get $m figs]] [dict get $m e_tt]]]
    }
    set front {}
    foreach a $ok {
        lassign $a ka va
        set dominated 0
        foreach b $ok {
            lassign $b kb vb
            if {$ka eq $kb} { continue }
            set le 1; set lt 0
            foreach x $va y $vb {
                if {$y > $x} { set le 0 }
                if {$y < $x} { set lt 1 }
            }
            if {$le && $lt} { set dominated 1; break }
        }
        if {!$dominated} { lappend front $ka }
    }
    return $front
}

# The largest ratio of a judged ss delay to its limit (<= 1: within the bound); "" without figures.
proc mezadd::sweep::ratio {m dmax} {
    set r ""
    dict for {f lim} $dmax {
        if {![dict exists $m figs $f] || [dict get $m figs $f] eq ""} { return "" }
        set x [expr {[dict get $m figs $f] / $lim}]
        if {$r eq "" || $x > $r} { set r $x }
    }
    return [expr {$r eq "" ? "" : [format %.4f $r]}]
}

# Pareto table of one topology as CSV text: each judged delay at ss and tt (<figure>_ss_ps,
# <figure>_tt_ps) and bound_ratio, the largest of them over its limit (dmax).
proc mezadd::sweep::csv {cell groups rows front winner dmax} {
    set names [dict keys $dmax]
    set out [list [join [list "vector ([join $groups { }])" sites area_um2 d_ss_ps d_tt_ps \
        {*}[lmap f $names {string cat ${f}_ss_ps}] {*}[lmap f $names {string cat ${f}_tt_ps}] bound_ratio \
        energy_tt_fJ pdp_tt_fJ swing status pareto winner reason] ,]]
    foreach r [lsort -index 0 $rows] {
        lassign $r k m
        set reason [string map {, ";" \n " "} [dict get $m reason]]
        set fs [lmap f $names {expr {[dict exists $m figs $f] ? [dict get $m figs $f] : ""}}]
        set ft [lmap f $names {expr {[dict exists $m figs_tt $f] ? [dict get $m figs_tt $f] : ""}}]
        lappend out [join [list [string map {_ " "} $k] [dict get $m sites] [dict get $m area] [dict get $m d_ss] \
            [dict get $m d_tt] {*}$fs {*}$ft [ratio $m $dmax] [dict get $m e_tt] [dict get $m pdp_tt] [dict get $m swing] \
            [dict get $m status] [expr {$k in $front}] [expr {$k eq $winner}] $reason] ,]
    }
    return [join $out \n]\n
}

# Column number (gnuplot, from 1) of a CSV header's field.
proc mezadd::sweep::Column {csvfile name} {
    set f [open $csvfile]; gets $f head; close $f
    set i [lsearch -exact [split $head ,] $name]
    if {$i < 0} { error "sweep: $csvfile has no column $name" }
    return [expr {$i + 1}]
}

# Area against the bound ratio (the largest judged ss delay over its limit) of the ok
# candidates, the bound (1) and the winner marked (gnuplot PNG).
proc mezadd::sweep::plot {cell csvfile png} {
    variable gnuplot
    if {[auto_execok $gnuplot] eq ""} { return "gnuplot not found: no plot" }
    file mkdir [mezadd::path build sweep]
    set gp [mezadd::path build sweep [file rootname [file tail $png]].gp]
    lassign [lmap c {area_um2 bound_ratio status winner} {Column $csvfile $c}] ca cr cs cw
    set f [open $gp w]
    puts $f "set terminal pngcairo size 640,420 noenhanced"
    puts $f "set output '$png'"
    puts $f "set datafile separator ','"
    variable drive_n; variable load
    set at [expr {$drive_n ne "" ? " x$drive_n, $load fF" : ($load == $mezadd::sweep::load_default ? "" : ", $load fF")}]
    puts $f "set title '$cell$at: candidates after extraction (ss corner)'"
    variable delay
    puts $f "set xlabel 'slow-corner delay / its bound (the largest over the judged delays)'; set ylabel 'slice area (um^2)'"
    puts $f "set key bottom right"
    puts $f "set arrow from 1, graph 0 to 1, graph 1 nohead dt 2"
    puts $f "set label 'bound' at 1, graph 0.95 offset 0.5,0"
    puts $f "plot '$csvfile' every ::1 using (strcol($cs) eq 'ok' ? \$$cr : NaN):$ca with points pt 7 title 'ok', \\"
    puts $f "     '' every ::1 using (strcol($cs) eq 'screened' ? \$$cr : NaN):$ca with points pt 1 title 'screened (kit decks not run)', \\"
    puts $f "     '' every ::1 using (strcol($cw) eq '1' ? \$$cr : NaN):$ca with points pt 6 ps 3 title 'winner'"
    close $f
    lassign [mezadd::run [list $gnuplot $gp]] code log
    # no ok candidate: gnuplot stops on the empty plot and leaves an empty file, which is no plot
    if {[file exists $png] && [file size $png] == 0} { file delete $png; return "no ok candidate: no plot" }
    if {$code != 0} { return "gnuplot failed: $log" }
    return ""
}

# A drive's floor: dict output-stage group -> the width of the next smaller drive's winner
# (reports/pareto_<cell>_xM.csv in folder dir, M < drive the largest with a winner; sizes.tcl
# `outputs`), that winner as a start vector, and M. Returns {floor {vector} M} or {{} {} 1} for
# x1, a cell without output groups, or no smaller drive with a winner.
proc mezadd::sweep::Floor {cell drive dir} {
    set s [mezadd::netlist::read_sizes $cell]
    if {$drive <= 1 || ![dict exists $s outputs]} { return {{} {} 1} }
    for {set m [expr {$drive - 1}]} {$m >= 1} {incr m -1} {
        set csv [file join $dir pareto_${cell}_x$m.csv]
        if {![file exists $csv]} continue
        set w [mezadd::drives::winner $csv]
        if {$w eq ""} continue
        if {[llength $w] != [llength [dict get $s groups]]} { error "sweep: the winner {$w} of $csv does not fit $cell's groups" }
        set floor [dict create]
        foreach g [dict get $s groups] x $w { if {$g in [dict get $s outputs]} { dict set floor $g $x } }
        return [list $floor [list $w] $m]
    }
    return {{} {} 1}
}

# A vector with its output stages (the groups of floor) scaled by f, each taken up to the
# nearest width of its range (ranges; the widest when none is as wide): the smaller drive's
# winner with output stages f times as strong, a drive's natural start.
proc mezadd::sweep::Scale {vector groups floor ranges f} {
    lmap g $groups w $vector {
        if {![dict exists $floor $g]} { set w } else {
            set want [expr {$w * $f - 1e-9}]
            set ws [dict get $ranges $g]
            set up [lmap x $ws {expr {$x >= $want ? $x : [continue]}}]
            format %.2f [expr {[llength $up] ? [lindex $up 0] : [lindex $ws end]}]
        }
    }
}

# A vector (of groups) with every group below its floor raised to it.
proc mezadd::sweep::Raise {groups vector floor} {
    lmap g $groups w $vector {
        format %.2f [expr {[dict exists $floor $g] && $w < [dict get $floor $g] ? [dict get $floor $g] : $w}]
    }
}

# The whole loop. Options: -cells -bound -ebound -levels -iters -quick (levels 2, no descent)
# -jobs -reports (folder of the Pareto tables, default reports/). Returns the summary dict.
proc mezadd::sweep::main {args} {
    variable reference
    set o [dict create -cells {mirror28 domino27 serf10 gdi10} -bound 1.10 -ebound "" -quick 0 -jobs "" \
        -levels 4 -iters 20 -load "" -drive "" -delay worst -reports [mezadd::path reports]]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "sweep: unknown option '$k' (-cells -bound -ebound -levels -iters -load -drive -delay -quick -jobs -reports)" }
        dict set o $k $v
    }
    variable load_default
    set drive [dict get $o -drive]
    variable drive_n $drive
    if {$drive eq ""} { set drive 1 }
    if {![string is integer -strict $drive] || $drive < 1} { error "sweep: drive '$drive' is not a whole number >= 1 (x1, x2, x4 ...)" }
    if {$drive_n ne "" && [dict get $o -load] ne ""} { error "sweep: give a drive or a load, not both (a drive xN is judged at N x $load_default fF)" }
    if {[dict get $o -load] eq ""} { dict set o -load [expr {$drive * $load_default}] }
    set bound [dict get $o -bound]
    if {![string is double -strict $bound] || $bound <= 0} { error "sweep: bound '$bound' is not a positive number" }
    set ebound [dict get $o -ebound]
    if {$ebound ne "" && (![string is double -strict $ebound] || $ebound <= 0)} {
        error "sweep: energy bound '$ebound' is not a positive number"
    }
    foreach k {-levels -iters} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < ($k eq "-levels" ? 1 : 0)} { error "sweep: $k '$v' is not a whole number[expr {$k eq "-levels" ? " >= 1" : ""}]" }
    }
    if {[dict get $o -quick]} { dict set o -levels 2; dict set o -iters 0 }
    set ld [dict get $o -load]
    if {![string is double -strict $ld] || $ld <= 0} { error "sweep: load '$ld' is not a positive number of fF" }
    variable load [expr {$ld == round($ld) ? int($ld) : $ld}]
    set dl [dict get $o -delay]
    if {![regexp {^(worst|ripple([2-9]|[1-9][0-9]+))$} $dl]} { error "sweep: delay '$dl' is not worst or rippleN (N >= 2 bits)" }
    variable delay $dl
    foreach c [dict get $o -cells] {
        if {![file isdirectory [mezadd::path cells $c]]} { error "sweep: unknown topology '$c' (no cells/$c/)" }
    }
    set njobs [dict get $o -jobs]
    if {$njobs eq ""} {
        if {[catch {exec nproc} np] || ![string is integer -strict $np]} { set np 1 }
        set njobs [expr {max(1, $np / 2)}]
    }
    # the references (sweep::reference_of, each at its default vector) and every coarse level
    # and start vector of every cell, in one parallel batch
    set refs [dict create]
    foreach c [dict get $o -cells] {
        set r [reference_of $c]
        dict set refs $r [lmap w [dict get [mezadd::netlist::read_sizes $r] default] {format %.2f $w}]
    }
    set jobs [lmap {r v} $refs {list $r $v}]
    # a drive xN (N > 1) is held to x1's bound: the references run at the bench's own load
    if {$drive > 1} {
        set jobs {}
        set load $load_default
        set refR [run [lmap {r v} $refs {list $r $v}] $njobs]
        set load [expr {$drive * $load_default}]
    }
    set starts [dict create]; set floors [dict create]
    foreach c [dict get $o -cells] {
        lassign [Floor $c $drive [dict get $o -reports]] floor from m
        dict set floors $c $floor
        set sz [mezadd::netlist::read_sizes $c]
        set rg [mezadd::search::ranges $c $floor]
        set d [lmap w [dict get $sz default] {format %.2f $w}]
        # starts: the default, the smaller drive's winner, and that winner's output stages
        # scaled by drive / M
        set scaled [lmap v $from {Scale $v [dict get $sz groups] $floor $rg [expr {double($drive) / $m}]}]
        set st [lsort -unique [lmap v [concat [list $d] $from $scaled] {Raise [dict get $sz groups] $v $floor}]]
        dict set starts $c $st
        foreach v [concat [mezadd::search::coarse $rg [dict get $o -levels]] $st] {
            if {[list $c $v] ni $jobs} { lappend jobs [list $c $v] }
        }
    }
    set t0 [clock seconds]
    set R [run $jobs $njobs 0]
    if {$drive == 1} { set refR $R }
    set refms [dict create]
    dict for {r v} $refs {
        set m [metrics [dict get $refR [list $r [key $v]]]]
        if {$drive == 1 && $r ni [dict get $o -cells]} { set m [dict get [Verify [list [list $r [key $v]]]] [key $v]] }
        if {![mezadd::search::Clean $m]} {
            error "sweep: the reference $r {$v} is not clean ([dict get $m status]: [dict get $m reason])"
        }
        dict set refms $r $m
    }
    set found [dict create]; set dmaxs [dict create]
    set n 0
    foreach c [dict get $o -cells] {
        set r [reference_of $c]; set refv [dict get $refs $r]; set refm [dict get $refms $r]
        set dmax [limits $bound $refm]
        dict set dmaxs $c $dmax
        set done [mezadd::search::run $c [list mezadd::sweep::Eval $njobs] \
            [list -levels [dict get $o -levels] -iters [dict get $o -iters] -dmax $dmax -emax $ebound \
                 -start [dict get $starts $c] -floor [dict get $floors $c]]]
        # a reference is verified with its topology's contenders (one run_drc.py for all)
        set extra [expr {$c eq $r && $drive == 1 ? [list [key $refv]] : {}}]
        if {[llength $extra] && ![dict exists $done [key $refv]]} { dict set done [key $refv] $refm }
        dict set found $c [Settle $c $done $dmax $ebound mezadd::sweep::VerifyKeys $extra]
        if {[llength $extra] && [dict get $found $c [key $refv] status] ne "ok"} {
            error "sweep: the reference $r {$refv} is not clean after the kit's decks ([dict get $found $c [key $refv] reason])"
        }
        incr n [dict size [dict get $found $c]]
    }
    # a reference counts once more when its topology is not searched
    foreach r [dict keys $refs] { if {$r ni [dict get $o -cells]} { incr n } }
    set elapsed [expr {[clock seconds] - $t0}]
    set summary [dict create reports [dict get $o -reports] suffix [Suffix] load $load drive $drive delay $delay bound $bound ebound $ebound \
        references [dict map {r v} $refs {list $v [dict get $refms $r figs] [dict get $refms $r d_ss]}] \
        levels [dict get $o -levels] iters [dict get $o -iters] elapsed $elapsed candidates $n cells {}]
    foreach c [dict get $o -cells] {
        set dmax [dict get $dmaxs $c]
        set rows [lmap {k m} [dict get $found $c] {list $k $m}]
        set front [pareto $rows]
        set winner [choose $rows $dmax $ebound]
        set groups [dict get [mezadd::netlist::read_sizes $c] groups]
        set csvf [file join [dict get $o -reports] pareto_$c[Suffix].csv]
        file mkdir [file dirname $csvf]
        set f [open $csvf w]; puts -nonewline $f [csv $c $groups $rows $front $winner $dmax]; close $f
        set png [file join [dict get $o -reports] pareto_$c[Suffix].png]
        set pnote [plot $c $csvf $png]
        set w [expr {$winner eq "" ? "" : [dict get $found $c $winner]}]
        # no winner: the candidate nearest the bound (the least bound ratio among the clean ones)
        set near ""
        foreach row $rows {
            lassign $row k m
            if {![mezadd::search::Clean $m]} continue
            if {$near eq "" || [ratio $m $dmax] < [ratio [lindex $near 1] $dmax]} { set near [list $k $m] }
        }
        dict set summary cells $c [dict create winner $winner metrics $w rows $rows front $front \
            csv $csvf png $png plot_note $pnote groups $groups reference [reference_of $c] dmax $dmax \
            floor [dict get $floors $c] nearest $near \
            result [expr {$winner eq "" ? "" : [dict get [run [list [list $c [split $winner _]]] 1] [list $c $winner]]}]]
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
            --cells - --bound - --ebound - --jobs - --levels - --iters - --load - --drive - --delay { lappend opts -[string range $a 2 end] [lindex $argv [incr i]] }
            default { puts stderr "sweep: unknown argument '$a'"; exit 2 }
        }
    }
    if {[catch {mezadd::sweep::main {*}$opts} s]} { puts stderr "sweep: $s"; exit 2 }
    source [file join [file dirname [info script]] sweep_report.tcl]
    puts "summary: [mezadd::sweep::write_summary $s]"
}
