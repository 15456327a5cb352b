# corners.tcl -- `make corners`: every library cell (lib/cells.tcl) at every process corner of the
# kit and across the supply: the extracted (coupling C) slice on the bench of flow/bench.tcl at
# tt, ss, ff, sf and fs, each at its own temperature, at every VDD of `supplies`; all rows right,
# swing, delays, power, PDP. Writes reports/corners.md (a table per cell, the corner's own supply
# marked) and reports/corners_<cell>.png (worst delay and energy per cycle against VDD).
#
#   tclsh flow/corners.tcl            every library cell
#   mezadd::corners::measure name topo vec ?corners? ?supplies?  -> list of {corner vdd result}
#
# Parameters
#   corners   the kit's process corners, flow/bench.tcl's table (tt 25 C, ss 125 C, ff -40 C,
#             sf and fs 25 C; their own supplies 1.20, 1.08, 1.32, 1.20, 1.20 V)
#   supplies  the supply sweep, V: 1.08 to 1.32 in 0.06 V steps (the kit's -10 % to +10 %)

source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] views.tcl]

namespace eval mezadd::corners {
    variable corners  {tt ss ff sf fs}
    variable supplies {1.08 1.14 1.20 1.26 1.32}
    variable gnuplot  gnuplot
}

# One library cell: its extracted even slice on the bench at every corner and supply, in one
# parallel set. The cell is built in its own folder (build/corners/<name>/).
proc mezadd::corners::measure {name topo vec {cs ""} {vs ""}} {
    variable corners; variable supplies
    if {$cs eq ""} { set cs $corners }
    if {$vs eq ""} { set vs $supplies }
    set keep [expr {[info exists ::env(MEZADD_BUILD)] ? $::env(MEZADD_BUILD) : ""}]
    set ::env(MEZADD_BUILD) [mezadd::path build corners $name]
    try {
        set res [mezadd::cell::check $topo $vec {lvs} {even}]
        set nl [dict get $res even extracted pex]
        set runs {}; set keys {}
        foreach c $cs {
            foreach v $vs {
                lappend runs [list $nl ${topo}_even -corner $c -vdd $v -tag ${name}_[string map {. p} $v]]
                lappend keys [list $c $v]
            }
        }
        set out [lmap k $keys r [mezadd::bench::run_set $runs] {list {*}$k $r}]
    } finally {
        if {$keep eq ""} { unset ::env(MEZADD_BUILD) } else { set ::env(MEZADD_BUILD) $keep }
    }
    return $out
}

# Markdown table of one cell's measurements.
proc mezadd::corners::Table {rows} {
    # a compressor's COUT is from its X inputs (it does not see CIN): the column says so
    set r0 [lindex $rows 0 2]
    set co [expr {[dict exists $r0 function] && [dict get $r0 function] eq "comp42" ? "X->COUT ps" : "CIN->COUT ps"}]
    set out [list "| corner | VDD V | T C | rows | swing | worst ps | $co | power uW | energy/cycle fJ | PDP fJ |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row c v r
        set own [expr {abs($v - [dict get $mezadd::bench::corners $c vdd]) < 1e-6 ? " (own)" : ""}]
        set ok [expr {[dict get $r rows_ok] ? "ok" : "WRONG: [join [dict get $r failing_rows] {, }]"}]
        lappend out [format "| %s | %.2f%s | %s | %s | %.3f | %s | %s | %s | %s | %s |" $c $v $own [dict get $r temp] $ok \
            [dict get $r swing] [dict get $r d_worst_ps] [dict get $r d_cout_ps] [dict get $r p_avg_uW] \
            [dict get $r e_cycle_fJ] [dict get $r pdp_fJ]]
    }
    return $out
}

# Plot of one cell: worst delay and energy per cycle against VDD, a line per corner.
proc mezadd::corners::Plot {name rows png} {
    variable gnuplot
    if {[auto_execok $gnuplot] eq ""} { return "gnuplot not found: no plot" }
    set dir [mezadd::path build corners]
    file mkdir $dir
    set dat [file join $dir $name.dat]
    set f [open $dat w]
    set cs {}
    foreach row $rows {
        lassign $row c v r
        if {$c ni $cs} { if {[llength $cs]} { puts $f "\n" }; lappend cs $c }
        puts $f "$v [dict get $r d_worst_ps] [dict get $r e_cycle_fJ]"
    }
    close $f
    set gp [file join $dir $name.gp]
    set f [open $gp w]
    puts $f "set terminal pngcairo size 640,640 noenhanced\nset output '$png'\nset multiplot layout 2,1 title '$name: extracted slice, every corner and supply'"
    puts $f "set xlabel 'VDD (V)'\nset key outside right\nset ylabel 'worst delay (ps)'"
    puts $f "plot [join [lmap c $cs {set i [lsearch $cs $c]; set x "'$dat' index $i using 1:2 with linespoints title '$c'"}] {, }]"
    puts $f "set ylabel 'energy per cycle (fJ)'"
    puts $f "plot [join [lmap c $cs {set i [lsearch $cs $c]; set x "'$dat' index $i using 1:3 with linespoints title '$c'"}] {, }]"
    puts $f "unset multiplot"
    close $f
    lassign [mezadd::run [list $gnuplot $gp]] code log
    if {$code != 0} { return "gnuplot failed: $log" }
    return ""
}

# reports/corners.md and a plot per cell from dict name -> rows.
proc mezadd::corners::report {all} {
    variable corners; variable supplies
    set out [list "# Corners and supply sweep of the library cells" "" \
        "Written by \`make corners\` (flow/corners.tcl). Each library cell's even slice, extracted by Magic with coupling C, on the bench of flow/bench.tcl (10 fF on every output, 40 ps input ramps, one input toggle every 2 ns over the 24 single-input toggles, the compressor's 160; a domino clocked as in its datasheet) at the kit's process corners $corners, each at its own temperature, at VDD $supplies V (the corner's own supply marked). rows: every sample right at 0.8 / 0.2 VDD; swing: the weakest levels over VDD; power: VDD x the supply's mean current (a domino: with its clock pin's); PDP: power x worst delay." ""]
    dict for {name rows} $all {
        lappend out "## $name" "" {*}[Table $rows] ""
        set png [mezadd::path reports corners_$name.png]
        set note [Plot $name $rows $png]
        lappend out [expr {$note eq "" ? "Plot: reports/corners_$name.png (worst delay and energy per cycle against VDD)." : "No plot: $note."}] ""
    }
    set p [mezadd::path reports corners.md]
    set f [open $p w]; puts $f [join $out \n]; close $f
    return $p
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set all [dict create]
    set cells [mezadd::views::cells]
    set i 0
    foreach c $cells {
        lassign $c name topo vec
        incr i
        puts "\[corners $i/[llength $cells]\] $name: extracted slice at [llength $mezadd::corners::corners] corners x [llength $mezadd::corners::supplies] supplies"
        flush stdout
        if {[catch {mezadd::corners::measure $name $topo $vec} rows]} { puts stderr "corners: $name: $rows"; exit 2 }
        dict set all $name $rows
    }
    puts "corners: [mezadd::corners::report $all]"
}
