# drives.tcl -- lib/cells.tcl, the library's cells, from the sizing loop's winners: each drive
# of each topology is the winner the loop chose at that drive's load (flow/sweep.tcl -drive N),
# never a typed vector; a cell made of adders (comp42) takes its adder's winner.
#
#   tclsh flow/drives.tcl            write lib/cells.tcl from reports/pareto_*.csv
#   mezadd::drives::text root        -> the text of lib/cells.tcl from root/reports
#   mezadd::drives::winner csv       -> the winner's size vector in one Pareto table ("" if none)
#
# Parameters
#   drives      topology -> the drives the library ships, each from reports/pareto_<t>_xN.csv
#               (`make drives`: flow/sweep.tcl -drive N, the full search at N x 10 fF)
#   composites  cell -> {drive adder}: a cell of the adder's instances, at the adder's winner

namespace eval mezadd::drives {
    variable drives {mirror28 {1 2 4} domino27 {1 2}}
    # cells made of the library's adders: cell -> {drive adder}. comp42_x1 takes mirror28_x1's
    # vector (its two adders are mirror28 instances, cells/comp42/sizes.tcl)
    variable composites {comp42 {1 mirror28}}
}

# The winner's vector in a Pareto table (flow/sweep.tcl csv: the column `winner` is 1 on its row).
proc mezadd::drives::winner {csv} {
    if {![file readable $csv]} { error "drives: no Pareto table $csv (run make sweep / make drives)" }
    set f [open $csv]; set lines [split [string trim [read $f]] \n]; close $f
    set head [split [lindex $lines 0] ,]
    set iw [lsearch -exact $head winner]
    if {$iw < 0 || ![string match "vector*" [lindex $head 0]]} { error "drives: $csv has no vector and winner columns" }
    set found {}
    foreach l [lrange $lines 1 end] {
        set c [split $l ,]
        if {[lindex $c $iw] eq "1"} { lappend found [lindex $c 0] }
    }
    if {[llength $found] > 1} { error "drives: $csv names [llength $found] winners (need one)" }
    return [lindex $found 0]
}

proc mezadd::drives::text {root} {
    variable drives
    set out {}
    lappend out "# cells.tcl -- the library: which slices get views (LEF, Liberty, Verilog, datasheet)." \
        "#" \
        "# Written by flow/drives.tcl (make drives) from the sizing loop's winners; do not edit. Each" \
        "# drive xN of a topology is the least-area slice that meets the loop's bound (1.10 x the" \
        "# static reference's ss delay at the bench's 10 fF) at N x 10 fF: reports/sweep_xN.md." \
        "# Each cell is built in both carry variants (<name>_even, <name>_odd)." \
        "# serf10 and gdi10 have no winner (REJECTED on swing at every size) and get no views."
    variable composites
    lappend out "# A composite cell takes the vector of its adder's winner at the same drive: [join [lmap {c d} $composites {string cat ${c}_x[lindex $d 0] " <- " [lindex $d 1]_x[lindex $d 0]}] {, }]."
    set lines {}
    set won [dict create]
    foreach {t ns} $drives {
        foreach n $ns {
            set csv [file join $root reports pareto_${t}_x$n.csv]
            set w [winner $csv]
            if {$w eq ""} {
                lappend out "# ${t}_x$n: no candidate within the bound at its load (reports/[file tail $csv]): no cell"
            } else {
                lappend lines [format "    %-13s %-9s {%s}" ${t}_x$n $t $w]
                dict set won ${t}_x$n $w
            }
        }
    }
    foreach {c d} $composites {
        lassign $d n adder
        if {[dict exists $won ${adder}_x$n]} {
            lappend lines [format "    %-13s %-9s {%s}" ${c}_x$n $c [dict get $won ${adder}_x$n]]
        } else { lappend out "# ${c}_x$n: its adder ${adder}_x$n is no cell: no cell" }
    }
    lappend out "set cells \{" {*}$lines "\}"
    return [join $out \n]\n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {mezadd::drives::text $root} t]} { puts stderr $t; exit 2 }
    set f [open [file join $root lib cells.tcl] w]; puts -nonewline $f $t; close $f
    puts "lib/cells.tcl: [regexp -all -line {^    \S+_x\d} $t] cells from the loop's winners"
}
