# drives.tcl -- lib/cells.tcl, the library's cells, from the sizing loop's winners: each drive
# of each topology is the winner the loop chose at that drive's load (flow/sweep.tcl -drive N),
# never a typed vector; a larger drive never has an output stage narrower than the smaller one.
#
#   tclsh flow/drives.tcl            write lib/cells.tcl from reports/pareto_*.csv
#   mezadd::drives::text root        -> the text of lib/cells.tcl from root/reports
#   mezadd::drives::winner csv       -> the winner's size vector in one Pareto table ("" if none)
#   mezadd::drives::weaker groups outputs small big -> the output groups where big is narrower
#
# Parameters
#   drives      topology -> the drives the library ships, each from reports/pareto_<t>_xN.csv
#               (`make drives`: flow/sweep.tcl -drive N, the full search at N x 10 fF; x1's
#               10 fF is the median load on our cells' outputs in the routed blocks, README)

source [file join [file dirname [info script]] netlist.tcl]

namespace eval mezadd::drives {
    variable drives {mirror28 {1 2 4} domino27 {1 2} comp42 {1 2}}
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

# The output-stage groups (sizes.tcl `outputs`) where vector big is narrower than small.
proc mezadd::drives::weaker {groups outputs small big} {
    set out {}
    foreach g $groups a $small b $big {
        if {$g in $outputs && $b < $a - 1e-9} { lappend out "$g $b < $a" }
    }
    return $out
}

proc mezadd::drives::text {root} {
    variable drives
    set out {}
    lappend out "# cells.tcl -- the library: which slices get views (LEF, Liberty, Verilog, datasheet)." \
        "#" \
        "# Written by flow/drives.tcl (make drives) from the sizing loop's winners; do not edit. Each" \
        "# drive xN of a topology is the least-area slice whose every judged delay (worst input-to-SUM" \
        "# and CIN-to-COUT; a compressor's each output) at N x 10 fF stays within the loop's bound" \
        "# (1.10 x the reference's same delay at ss, at 10 fF): reports/sweep_xN.md. No drive has an" \
        "# output stage narrower than the next smaller drive's." \
        "# Each cell is built in both carry variants (<name>_even, <name>_odd)." \
        "# serf10 and gdi10 have no winner (REJECTED on swing at every size) and get no views."
    set lines {}
    foreach {t ns} $drives {
        set prev ""
        foreach n $ns {
            set csv [file join $root reports pareto_${t}_x$n.csv]
            set w [winner $csv]
            if {$w eq ""} {
                lappend out "# ${t}_x$n: no candidate within the bound at its load (reports/[file tail $csv]): no cell"
                continue
            }
            if {$prev ne ""} {
                set s [mezadd::netlist::read_sizes $t]
                set bad [weaker [dict get $s groups] [dict get $s outputs] [lindex $prev 1] $w]
                if {[llength $bad]} {
                    error "drives: ${t}_x$n has an output stage narrower than [lindex $prev 0]'s ([join $bad {, }]): reports/[file tail $csv]"
                }
            }
            lappend lines [format "    %-13s %-9s {%s}" ${t}_x$n $t $w]
            set prev [list ${t}_x$n $w]
        }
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
