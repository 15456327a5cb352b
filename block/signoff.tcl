# signoff.tcl -- the kit's sign-off on a routed block: KLayout DRC (run_drc.py, full rule set
# without density) and KLayout LVS (run_lvs.py, deep) against the routed netlist.
#
#   mezadd::block::drc gds top dir         -> dict ok count categories crashed exit log retried
#   mezadd::block::write_cdl odb top cdls out   (OpenROAD write_cdl -include_fillers -masters)
#   mezadd::block::lvs gds top netlist dir -> dict ok pass devices_layout devices_schematic ...
#   mezadd::block::device_count netlist top -> transistors in top, through every subckt level
#   mezadd::block::cell_shorts cir top pattern -> signal pins of matching masters extracted on a rail
#
# Verdicts never come from console lines alone: DRC counts the <item>s of the merged lyrdb
# (flow/drc.tcl) and fails on a crash or a missing merged report (never on the clock); LVS needs
# "Comparison mode: PASS" and as many transistors extracted as the schematic netlist has.

source [file join [file dirname [file normalize [info script]]] .. flow env.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow drc.tcl]

namespace eval mezadd::block {}

proc mezadd::block::slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# run_drc.py --no_density on one GDS; mp = parallel rule-deck jobs. KLayout has crashed now
# and then inside the deck (signal 11 in sg13g2_maximal, two blocks checked at once): as in
# flow/drc.tcl a crash is run again, mezadd::drc::attempts runs in all, each crashed run's
# folder kept as <dir>.crashed<i>; when the last run crashes too the result is a crash, never ok.
# retried: the runs after the first.
proc mezadd::block::drc {gds top dir {mp 2}} {
    set n $mezadd::drc::attempts
    for {set i 1} {$i <= $n} {incr i} {
        set r [DrcOnce $gds $top $dir $mp]
        if {![dict get $r crashed] || $i == $n} break
        puts stderr "run_drc.py crashed on $top (run $i of $n), running it again (log [dict get $r log])"
        file delete -force $dir.crashed$i
        file rename $dir $dir.crashed$i
    }
    return [dict set r retried [expr {$i - 1}]]
}

# One run of the deck by flow/drc.tcl's KlayoutOnce (its merged *_full.lyrdb): dict ok count
# categories crashed exit log. A crash or a run without the merged report is crashed 1 (exit:
# its code, or "-"), never ok.
proc mezadd::block::DrcOnce {gds top dir mp} {
    set log [file join $dir run.log]
    if {[catch {mezadd::drc::KlayoutOnce $gds $top $dir $mp} r]} {
        set code -
        regexp {exit (\d+)} $r -> code
        return [dict create ok 0 count 0 categories {} crashed 1 exit $code log $log error $r]
    }
    set n [dict get $r errors]
    return [dict create ok [expr {$n == 0}] count $n categories [dict get $r by_rule] crashed 0 \
        exit [expr {$n ? 1 : 0}] log $log]
}

# Routed netlist as CDL (OpenROAD), with the fillers and decaps, pin order from the masters.
proc mezadd::block::write_cdl {odb masters out} {
    set tcl [file rootname $out]_write_cdl.tcl
    set f [open $tcl w]
    puts $f "read_db {$odb}\nwrite_cdl -include_fillers -masters {[join $masters { }]} {$out}\nexit"
    close $f
    lassign [mezadd::run [list openroad -no_init -exit $tcl] [file rootname $out]_write_cdl.log] code log
    if {$code != 0 || ![file exists $out]} { error "write_cdl failed (exit $code): [string range $log end-600 end]" }
    return $out
}

# Subckts of a SPICE/CDL text: dict name -> {devices N instances {master ...}}.
proc mezadd::block::subckts {text} {
    regsub -all {\n\+} $text { } text
    set out [dict create]; set cur ""
    foreach l [split $text \n] {
        set l [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} {
            set cur $name; dict set out $cur [dict create devices 0 instances {}]; continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur eq ""} continue
        if {[regexp -nocase {^m} $l]} {
            # one per card, m=N or not: the deck merges parallel devices into one, so the
            # project's rule (flow/lvs.tcl) compares card counts
            dict with out $cur { incr devices }
        } elseif {[regexp -nocase {^x} $l]} {
            # the master is the last word that is not a parameter
            set words [lmap w [lrange $l 1 end] { if {[string match *=* $w]} continue; set w }]
            dict with out $cur { lappend instances [lindex $words end] }
        }
    }
    return $out
}

# Transistors below `top`, every level expanded.
proc mezadd::block::device_count {text top} {
    set s [subckts $text]
    set memo [dict create]
    proc count_ {s name memoVar} {
        upvar $memoVar memo
        if {[dict exists $memo $name]} { return [dict get $memo $name] }
        if {![dict exists $s $name]} { error "subckt $name missing" }
        set n [dict get $s $name devices]
        foreach i [dict get $s $name instances] { incr n [count_ $s $i memo] }
        dict set memo $name $n
        return $n
    }
    return [count_ $s $top memo]
}

# The kit's LVS, deep mode. netlist = complete schematic CDL (kit cells, ours, the top).
proc mezadd::block::lvs {gds top netlist dir} {
    file delete -force $dir
    file mkdir $dir
    set deck [mezadd::kit_path libs.tech klayout tech lvs run_lvs.py]
    lassign [mezadd::run [list $mezadd::python $deck --layout=$gds --netlist=$netlist \
        --topcell=$top --run_mode=deep --run_dir=$dir] [file join $dir run.log] $dir] code log
    set pass [regexp {Comparison mode: PASS} $log]
    set ext [lindex [glob -nocomplain -directory $dir *_extracted.cir] 0]
    set nl [expr {$ext eq "" ? 0 : [device_count [slurp $ext] $top]}]
    set ns [device_count [slurp $netlist] $top]
    return [dict create ok [expr {$pass && $nl == $ns && $ns > 0}] pass $pass \
        devices_layout $nl devices_schematic $ns exit $code log [file join $dir run.log]]
}

# Diagnosis of an LVS failure: in the extracted netlist (run_lvs.py's *_extracted.cir), the
# instances in `top` of masters matching `pattern` whose signal pins came out on VDD or VSS
# (a signal shape of the cell merged with a rail or a power-grid via), and extracted nets
# that join two outputs (SUM/CARRY/COUT) of such instances. Returns a dict "master pin rail" ->
# count and "outputs COUT+SUM joined" -> count; empty when none.
proc mezadd::block::cell_shorts {cir top pattern} {
    set text [slurp $cir]
    regsub -all {\n\+} $text { } text
    set ports [dict create]
    foreach {- name plist} [regexp -all -inline -line {^\.SUBCKT\s+(\S+)\s+(.*)$} $text] {
        dict set ports $name $plist
    }
    set out [dict create]
    set in 0
    foreach l [split $text \n] {
        if {[regexp "^\\.SUBCKT\\s+$top\\s" $l]} { set in 1; continue }
        if {$in && [regexp {^\.ENDS} $l]} break
        if {!$in || ![regexp {^X} $l]} continue
        set w [lmap x [lrange $l 1 end] { if {[string match *=* $x]} continue; set x }]
        set master [lindex $w end]
        if {![regexp $pattern $master] || ![dict exists $ports $master]} continue
        foreach pin [dict get $ports $master] net [lrange $w 0 end-1] {
            if {$pin ni {VDD VSS} && $net in {VDD VSS}} { dict incr out "$master $pin $net" }
            if {$pin in {SUM CARRY COUT} && $net ni {VDD VSS}} { dict lappend drivers $net $pin }
        }
    }
    # two outputs of our cells on one extracted net: a signal-to-signal short
    foreach {net pins} [expr {[info exists drivers] ? $drivers : {}}] {
        if {[llength $pins] > 1} { dict incr out "outputs [join [lsort $pins] +] joined" }
    }
    return $out
}
