# lvs.tcl -- the two LVS opinions on a slice: netgen (Magic extraction vs the xschem
# X-card netlist) and the kit's KLayout deck (GDS vs the xschem M-card netlist).
#
# Neither tool's exit code means anything (both exit 0 on a mismatch): verdicts are read from
# their reports, as the toolchain notes warn ("The toolchain on these machines: commands that
# work, and their traps", sections "netgen LVS" and "KLayout LVS, the kit's deck").

source [file join [file dirname [info script]] env.tcl]

namespace eval mezadd::lvs {}

# netgen LVS.
#   layout_sp  Magic ext2spice (lvs) netlist;  lcell  its subckt
#   sch_sp     xschem X-card netlist;           scell  its subckt
#   dir        report folder
# Returns dict match (bool) unique property_errors report.
proc mezadd::lvs::netgen {layout_sp lcell sch_sp scell dir} {
    file mkdir $dir
    set setup [mezadd::kit_path libs.tech netgen ihp-sg13g2_setup.tcl]
    set rep [file join $dir netgen_$lcell.out]
    file delete -force $rep
    lassign [mezadd::run [list netgen -batch lvs "$layout_sp $lcell" "$sch_sp $scell" \
        $setup $rep -json] [file join $dir netgen_$lcell.log] $dir] code log
    if {![file exists $rep]} { error "netgen wrote no report for $lcell: see $dir/netgen_$lcell.log" }
    set f [open $rep]; set text [read $f]; close $f
    set unique [regexp {Final result: Circuits match uniquely\.} $text]
    set match [expr {$unique || [regexp {Final result: Circuits match\.} $text]}]
    set perr [regexp {Property errors were found} $text]
    return [dict create match [expr {$unique && !$perr}] unique $unique property_errors $perr report $rep]
}

# Devices (M-cards) of a SPICE netlist: a sized M-card netlist or the deck's extraction.
#   top  count the flat devices of this subcircuit (instances of the file's other subcircuits
#        expanded: comp42's two mirror28 adders count 56); "" = every M-card of the file
proc mezadd::lvs::devices {netlist {top ""}} {
    set f [open $netlist]; set text [read $f]; close $f
    set lines [expr {$top eq "" ? [split $text \n] : [mezadd::netlist::flat_cards $text $top]}]
    set n 0
    foreach line $lines { if {[regexp -nocase {^\s*M} $line]} { incr n } }
    return $n
}

# The kit's KLayout LVS deck.
#   gds, top      layout and its top cell
#   sch_lvs       xschem M-card netlist (lvs_netlist 1)
#   dir           run folder
# Returns dict match (bool) devices_layout devices_schematic report.
proc mezadd::lvs::klayout {gds top sch_lvs dir} {
    file delete -force $dir
    file mkdir $dir
    set deck [mezadd::kit_path libs.tech klayout tech lvs run_lvs.py]
    # the deck pairs the top cell with the schematic subckt of the same name
    set f [open $sch_lvs]; set text [read $f]; close $f
    if {![regexp -nocase "(?n)^\\.subckt\\s+$top\\s" $text]} {
        # a cell netlist named after the schematic: give its (first) subckt the layout's name
        if {![regsub -nocase {(?n)^\.subckt\s+\S+} $text ".subckt $top" text]} {
            error "schematic netlist $sch_lvs has no .subckt line"
        }
    }
    set sch_copy [file join $dir [file tail $top]_schematic.spice]
    set f [open $sch_copy w]; puts -nonewline $f $text; close $f
    lassign [mezadd::run [list $mezadd::python $deck --layout=$gds --netlist=$sch_copy \
        --topcell=$top --run_mode=deep --run_dir=$dir] [file join $dir run.log] $dir] code log
    set pass [regexp {Comparison mode: PASS} $log]
    # an empty extraction can pass (kit issue): compare device counts
    set nl 0
    foreach e [glob -nocomplain -directory $dir *_extracted.cir] { incr nl [devices $e] }
    set ns [devices $sch_copy $top]
    return [dict create match [expr {$pass && $nl == $ns && $ns > 0}] pass $pass \
        devices_layout $nl devices_schematic $ns report [file join $dir run.log]]
}

# The kit's KLayout LVS deck on many slices at once (its fixed cost paid once): the slices side
# by side in one GDS with their port labels lifted to the top cell (flow/drcbatch.py
# merge-labelled), against a netlist of every slice's subckt (renamed to its cell) and a top
# that instantiates each on its own nets (VSS shared: the substrate joins the slices).
#   specs  list of {name gds cell sch_lvs}: name its cell in the batch, sch_lvs its M-card netlist
#   dir    run folder
# Returns dict name -> match (bool). A batch that passes (and whose device counts agree) passes
# each slice; one that does not is no verdict on any: each slice then gets a run of its own.
proc mezadd::lvs::klayout_batch {specs dir} {
    file delete -force $dir
    file mkdir $dir
    set gds [file join $dir batch.gds]
    set args {}; set subs "* [llength $specs] slices, flow/lvs.tcl klayout_batch\n"
    set top ".subckt batch VSS"; set inst ""
    set k 0
    foreach s $specs {
        lassign $s name g cell sch
        lappend args $name=$g:$cell
        set f [open $sch]; set text [read $f]; close $f
        if {![regexp -nocase {(?n)^\.subckt\s+(\S+)\s+([^\n]*)$} $text -> sub ports]} { error "schematic netlist $sch has no .subckt line" }
        append subs [regsub -nocase "(?n)^\\.subckt\\s+$sub\\M" $text ".subckt $name"] \n
        set nets [lmap p $ports {expr {[string toupper $p] eq "VSS" ? "VSS" : "${p}_$k"}}]
        foreach n $nets { if {$n ne "VSS"} { append top " $n" } }
        append inst "X$k [join $nets { }] $name\n"
        incr k
    }
    lassign [mezadd::run [list $mezadd::python [mezadd::path flow drcbatch.py] merge-labelled $gds batch 30 {*}$args]] code log
    if {$code != 0} { error "drcbatch.py merge-labelled failed: $log" }
    set sch [file join $dir batch_schematic.spice]
    set f [open $sch w]; puts $f "$subs\n$top\n$inst.ends"; close $f
    set r [klayout $gds batch $sch [file join $dir klvs]]
    set out [dict create]
    foreach s $specs {
        lassign $s name g cell one
        if {[dict get $r match]} { dict set out $name 1; continue }
        dict set out $name [dict get [klayout $g $cell $one [file join $dir single_$name]] match]
    }
    return $out
}
