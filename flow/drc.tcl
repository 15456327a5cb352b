# drc.tcl -- the kit's KLayout DRC deck (run_drc.py, full rule set, no density).
#
# The verdict is the number of <item> records in the lyrdb, per category; the
# console's summary line and the exit code are not trusted alone (toolchain.md:
# the summary can read 0 with a violation, and the deck has crashed with exit 11).

source [file join [file dirname [info script]] env.tcl]

namespace eval mezadd::drc {}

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
# Returns dict errors (total) by_rule (dict) lyrdb log.
# Raises when the deck crashes or writes no report: a crash is never a pass.
proc mezadd::drc::klayout {gds top dir {mp 1}} {
    # the deck has crashed now and then (toolchain.md; once here with a missing report):
    # a crash is retried once, a second crash is an error -- never a pass
    if {![catch {KlayoutOnce $gds $top $dir $mp} r]} { return $r }
    puts stderr "run_drc.py crashed on $top, retrying once: $r"
    return [KlayoutOnce $gds $top $dir $mp]
}

proc mezadd::drc::KlayoutOnce {gds top dir mp} {
    file delete -force $dir
    file mkdir $dir
    set deck [mezadd::kit_path libs.tech klayout tech drc run_drc.py]
    lassign [mezadd::run [list $mezadd::python $deck --path=$gds --topcell=$top \
        --run_dir=$dir --no_density --mp=$mp] [file join $dir run.log] $dir] code log
    set dbs [glob -nocomplain -directory $dir *.lyrdb]
    if {[regexp {generated an exception|Traceback} $log] || [llength $dbs] == 0 || $code ni {0 1}} {
        error "run_drc.py failed on $top (exit $code): see $dir/run.log"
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
