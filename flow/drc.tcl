# drc.tcl -- the kit's KLayout DRC deck (run_drc.py, full rule set, no density).
#
# The verdict is the number of <item> records in the lyrdb, per category; the
# console's summary line and the exit code are not trusted alone (the summary has read 0
# with a violation, and the deck has crashed with exit 11).
#
# Parameters
#   attempts  runs of the deck before a crash is an error (3)
# No run is stopped by the clock: a verdict never depends on how busy the machine is.

source [file join [file dirname [info script]] env.tcl]

namespace eval mezadd::drc {
    # runs of the deck before a crash is an error: KLayout 0.30.8 has segfaulted here (signal
    # 11 in a worker thread of the sg13g2_maximal table, twice in a row on a loaded machine; the
    # same GDS then ran clean three times of three), so a crash is run again, twice at most
    variable attempts 3
}

# Count violations per category in a KLayout report database.
#   lyrdb  report file
# Returns dict category -> count (categories with no items left out).
proc mezadd::drc::count_lyrdb {lyrdb} {
    set f [open $lyrdb]; set text [read $f]; close $f
    set out [dict create]
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $body -> cat]} { set cat ? }
        dict incr out $cat
    }
    return $out
}

# Run the kit deck on one GDS top cell.
#   gds, top  layout;  dir  run folder (emptied first);  mp  deck parts in parallel
# Returns dict errors (total) by_rule (dict) lyrdb log attempts (runs it took).
# Raises when the deck crashes or writes no merged report `attempts` times in a row: a crash
# is never a pass.
proc mezadd::drc::klayout {gds top dir {mp 1}} {
    # the deck has crashed now and then (here with a missing report, and with signal 11): a
    # crash is run again, up to `attempts` runs in all; the last one's error is the result
    variable attempts
    for {set i 1} {$i < $attempts} {incr i} {
        if {![catch {KlayoutOnce $gds $top $dir $mp} r]} { return [dict set r attempts $i] }
        puts stderr "run_drc.py crashed on $top (run $i of $attempts), running it again: $r"
    }
    if {[catch {KlayoutOnce $gds $top $dir $mp} r]} {
        error "$r (run $attempts of $attempts: no more runs)"
    }
    return [dict set r attempts $attempts]
}

proc mezadd::drc::KlayoutOnce {gds top dir mp} {
    file delete -force $dir
    file mkdir $dir
    set deck [mezadd::kit_path libs.tech klayout tech drc run_drc.py]
    lassign [mezadd::run [list $mezadd::python $deck --path=$gds --topcell=$top \
        --run_dir=$dir --no_density --mp=$mp] [file join $dir run.log] $dir] code log
    return [Report $dir $top $code $log]
}

# The verdict of one run of the deck from its folder: dict errors by_rule lyrdb log.
#   dir  run folder;  top  cell (for messages);  code, log  run_drc.py's exit code and output
proc mezadd::drc::Report {dir top code log} {
    # the full set runs two tables (main, sg13g2_maximal) and run_drc.py merges them into one
    # *_full.lyrdb at its very end: a run stopped or broken before that has not checked it all
    set dbs [glob -nocomplain -directory $dir *_full.lyrdb]
    if {[regexp {generated an exception|Traceback} $log] || [llength $dbs] != 1 || $code ni {0 1}} {
        error "run_drc.py failed on $top (exit $code[expr {[llength $dbs] != 1 ? ", no merged *_full.lyrdb" : ""}]): see $dir/run.log"
    }
    set by [dict create]
    foreach db $dbs {
        dict for {k v} [count_lyrdb $db] { dict incr by $k $v }
    }
    set n 0
    dict for {k v} $by { incr n $v }
    if {$n == 0 && $code != 0} {
        error "run_drc.py exit $code on $top but its report is empty: see $dir/run.log"
    }
    return [dict create errors $n by_rule $by lyrdb [lindex $dbs 0] log [file join $dir run.log]]
}

# Many slices, one run of the deck (flow/drcbatch.py): the slices side by side, `gap` um apart
# (farther than any rule reaches: LU.a, 20 um), and every item of the lyrdb given to the slice
# it lies in, by its cell or, in the top cell, by its x. An item that lies in no slice is an
# error, never dropped.
#   specs  list of {name gds cell}   dir  run folder
# Returns dict name -> {errors N by_rule {rule n ...}}.
proc mezadd::drc::batch {specs dir {gap 30.0}} {
    file delete -force $dir
    file mkdir $dir
    set py [mezadd::path flow drcbatch.py]
    set gds [file join $dir batch.gds]
    set args {}
    foreach s $specs { lassign $s name g cell; lappend args $name=$g:$cell }
    lassign [mezadd::run [list $mezadd::python $py merge $gds batch $gap {*}$args]] code log
    if {$code != 0} { error "drcbatch.py merge failed: $log" }
    set out [dict create]; set span [dict create]
    foreach l [split $log \n] {
        if {[regexp {^cell (\S+) (\S+) (\S+)$} $l -> n x0 x1]} {
            dict set span $n [list $x0 $x1]; dict set out $n [dict create errors 0 by_rule {}]
        }
    }
    if {[dict size $out] != [llength $specs]} { error "drcbatch.py placed [dict size $out] of [llength $specs] slices: $log" }
    set r [klayout $gds batch [file join $dir drc] 1]
    foreach db [glob -nocomplain -directory [file join $dir drc] *.lyrdb] {
        lassign [mezadd::run [list $mezadd::python $py items $db]] code items
        if {$code != 0} { error "drcbatch.py items failed on $db: $items" }
        foreach l [split $items \n] {
            if {![regexp {^item (\S+) (\S+) (\S+)$} $l -> rule cell x]} continue
            set who ""
            if {[dict exists $span $cell]} {
                set who $cell
            } elseif {$cell eq "batch" && [string is double -strict $x]} {
                dict for {n sp} $span {
                    if {$x >= [lindex $sp 0] - $gap / 2.0 && $x <= [lindex $sp 1] + $gap / 2.0} { set who $n }
                }
            }
            if {$who eq ""} { error "run_drc.py item $rule in cell $cell at x=$x lies in no slice of the batch ($db)" }
            dict set out $who errors [expr {[dict get $out $who errors] + 1}]
            set by [dict get $out $who by_rule]; dict incr by $rule; dict set out $who by_rule $by
        }
    }
    set total 0
    dict for {n d} $out { incr total [dict get $d errors] }
    if {$total != [dict get $r errors]} { error "batch DRC: [dict get $r errors] items in the lyrdb, $total handed out" }
    return $out
}
