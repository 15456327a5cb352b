# cell.tcl -- one topology end to end: netlist -> layout -> DRC -> LVS -> extraction
# -> simulation, with a result dict that the report and the tests read.
#
#   mezadd::cell::check cell ?vector? ?stages? ?variants?
#       -> result dict (saved as build/<cell>/result.tcl)
#   stages: any of drc lvs array sim pre (default all; pre = the schematic's simulation);
#   the layout is always built, extraction runs when lvs or sim is asked for.
#   variants: even odd (default) or just even (a sizing candidate).
#
# Every stage prints a progress line; a failing stage is recorded in the result
# (verdicts false, the reason kept) and the stages after it still run where they can,
# so one failure never loses what was already produced.

source [file join [file dirname [info script]] layout.tcl]
source [file join [file dirname [info script]] magic.tcl]
source [file join [file dirname [info script]] drc.tcl]
source [file join [file dirname [info script]] lvs.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval mezadd::cell {
    variable total 8   ;# stages in this run, for the "n of m" progress
    variable stage 0
    # options of every bench run (flow/bench.tcl), e.g. {-load_fF 40} for a drive's load
    variable bench_opts {}
    # 0: the lvs stage runs netgen only, the kit's KLayout deck is left to the caller (a sizing
    # candidate screened first, flow/sweep.tcl Verify); the result then says klvs_deferred 1
    variable klayout_lvs 1
}

# Progress line: which cell, which stage, n of m. Also times the stages: the time from
# one call to the next is booked to the earlier stage's key (in the variable times).
proc mezadd::cell::progress {cell key what} {
    variable stage; variable total; variable times; variable last
    set now [clock milliseconds]
    if {[info exists last] && $last ne ""} {
        lassign $last k t0
        dict incr times $k [expr {$now - $t0}]
    }
    set last [list $key $now]
    if {$key eq "done"} { set last ""; return }
    incr stage
    puts stdout "\[$cell $stage/$total\] $what"
    flush stdout
}

# Run a stage body; on error record the message under key in the result and go on.
proc mezadd::cell::guard {resVar key body} {
    upvar 1 $resVar res
    if {[catch {uplevel 1 $body} msg]} {
        dict set res errors $key $msg
        puts stdout "    FAILED: $msg"
        return 0
    }
    return 1
}

# Build and verify both carry variants of a cell.
#   cell    topology (cells/<cell>/)
#   vector  size vector; empty = the cell's default from sizes.tcl
# Returns the result dict (see the report for its fields).
proc mezadd::cell::check {cell {vector ""} {stages {drc lvs array sim pre}} {variants {even odd}}} {
    variable stage 0
    variable total
    variable times [dict create]
    variable last ""
    foreach st $stages {
        if {$st ni {drc lvs array sim pre}} { error "unknown check stage '$st' (drc lvs array sim pre)" }
    }
    if {"array" in $stages && $variants ne {even odd}} { error "the abutment array needs both variants" }
    set total [expr {3 + ("drc" in $stages) + ("lvs" in $stages || "sim" in $stages) \
        + ("array" in $stages) + ("sim" in $stages) + ("pre" in $stages)}]
    if {$vector eq ""} { set vector [dict get [mezadd::netlist::read_sizes $cell] default] }
    set dir [mezadd::build_dir $cell layout]
    set res [dict create cell $cell vector $vector errors {}]
    progress $cell netlist "netlist from cells/$cell/$cell.sch, size vector {$vector}"
    mezadd::netlist::xschem $cell
    lassign [mezadd::netlist::sized $cell $vector [mezadd::layout::max_width] [mezadd::layout::row_limits]] sim lvs
    dict set res netlist_sim $sim
    dict set res netlist_lvs $lvs

    progress $cell layout "layout: [join $variants { and }] slices (generator + Magic DRC)"
    foreach v $variants {
        set name ${cell}_$v
        set lay [mezadd::layout::build $cell $vector $v]
        dict set res width [dict get $lay width]
        dict set res sites [dict get $lay sites]
        dict set res area [expr {[dict get $lay width] * [mezadd::template::get H]}]
        dict set res layout $v $lay
        set w [mezadd::magic::write_cell $lay $dir $name]
        dict set res $v gds [dict get $w gds]
        dict set res $v magic_drc [dict get $w drc_count]
    }

    if {"drc" in $stages} {
    progress $cell drc "DRC: kit run_drc.py (full set, --no_density) on [join $variants { and }]"
    foreach v $variants {
        guard res drc_$v {
            set d [mezadd::drc::klayout [dict get $res $v gds] ${cell}_$v [file join $dir drc_$v]]
            dict set res $v klayout_drc [dict get $d errors]
            dict set res $v klayout_drc_rules [dict get $d by_rule]
        }
    }
    }

    if {"lvs" in $stages || "sim" in $stages} {
    progress $cell lvs "extraction (devices, C, R+C) and LVS: netgen and the kit's KLayout deck"
    foreach v $variants {
        set name ${cell}_$v
        guard res lvs_$v {
            set x [mezadd::magic::extract $dir $name]
            dict set res $v extracted $x
            if {"lvs" in $stages} {
                set n [mezadd::lvs::netgen [dict get $x lvs] $name $sim $cell [file join $dir lvs]]
                dict set res $v netgen [dict get $n match]
                dict set res $v netgen_report [dict get $n report]
                if {$mezadd::cell::klayout_lvs} {
                    set k [mezadd::lvs::klayout [dict get $res $v gds] $name $lvs [file join $dir klvs_$v]]
                    dict set res $v klayout_lvs [dict get $k match]
                    dict set res $v klayout_lvs_devices [list [dict get $k devices_layout] [dict get $k devices_schematic]]
                } else {
                    dict set res klvs_deferred 1
                }
            }
        }
    }
    }

    if {"array" in $stages} {
    progress $cell array "abutment array 2x2 (bits stacked, columns mirrored): both DRCs"
    guard res array {
        set agds [file join $dir ${cell}_array.gds]
        set top ${cell}_array
        lassign [mezadd::run [list $mezadd::python [mezadd::path flow array.py] $agds $top \
            [dict get $res even gds] ${cell}_even [dict get $res odd gds] ${cell}_odd 2 2]] code log
        if {$code != 0} { error "array.py failed: $log" }
        set d [mezadd::drc::klayout $agds $top [file join $dir drc_array]]
        dict set res array klayout_drc [dict get $d errors]
        dict set res array klayout_drc_rules [dict get $d by_rule]
        dict set res array magic_drc [mezadd::magic::drc_gds $agds $top [file join $dir magic_array]]
        dict set res array gds $agds
    }
    }

    if {"sim" in $stages} {
    progress $cell sim "simulation after extraction: C and R+C netlists at tt and ss"
    guard res sim {
        set x [dict get $res even extracted]
        foreach kind {pex rc} {
            if {[dict get $x $kind] eq ""} { continue }
            dict set res sim $kind [mezadd::bench::run_corners [dict get $x $kind] ${cell}_even {tt ss} {*}$::mezadd::cell::bench_opts]
        }
    }
    }
    if {"pre" in $stages} {
    progress $cell pre "simulation before layout (schematic netlist) for reference"
    guard res sim_pre {
        dict set res sim pre [mezadd::bench::run_corners $sim $cell {tt ss} {*}$::mezadd::cell::bench_opts]
    }
    }

    progress $cell done ""
    dict set res times $times
    dict set res variants $variants
    dict set res stages $stages
    dict set res verdict [verdict $res]
    save $res
    return $res
}

# Overall verdicts from a result dict: dict drc lvs sim array pass.
proc mezadd::cell::verdict {res} {
    set ok [dict create drc 1 lvs 1 sim 1 array 1]
    set stages [expr {[dict exists $res stages] ? [dict get $res stages] : {drc lvs array sim}}]
    set variants [expr {[dict exists $res variants] ? [dict get $res variants] : {even odd}}]
    foreach v $variants {
        foreach key {magic_drc klayout_drc} {
            if {![dict exists $res $v $key] || [dict get $res $v $key] != 0} { dict set ok drc 0 }
        }
        foreach key {netgen klayout_lvs} {
            if {![dict exists $res $v $key] || ![dict get $res $v $key]} { dict set ok lvs 0 }
        }
    }
    foreach key {magic_drc klayout_drc} {
        if {![dict exists $res array $key] || [dict get $res array $key] != 0} { dict set ok array 0 }
    }
    if {![dict exists $res sim pex]} {
        dict set ok sim 0
    } else {
        foreach kind {pex rc} {
            if {![dict exists $res sim $kind]} { continue }
            dict for {c r} [dict get $res sim $kind] {
                if {![dict get $r rows_ok]} { dict set ok sim 0 }
            }
        }
    }
    # a stage not run is "not checked", never a pass
    foreach st {drc lvs array sim} { if {$st ni $stages} { dict set ok $st skipped } }
    set all 1
    dict for {k v} $ok { if {$v ne "1"} { set all 0 } }
    dict set ok pass $all
    return $ok
}

# Save a result dict as build/<cell>/result.tcl (layout rectangles left out).
proc mezadd::cell::save {res} {
    set cell [dict get $res cell]
    dict unset res layout
    set f [open [file join [mezadd::build_dir $cell] result.tcl] w]
    puts $f [list set result $res]
    close $f
}

# Load a saved result dict, or raise if the cell was not checked yet.
proc mezadd::cell::load {cell} {
    set p [mezadd::path build $cell result.tcl]
    if {![file exists $p]} { error "no result for $cell: run 'make check' first ($p missing)" }
    source $p
    return $result
}
