# mezadd.tcl -- command line of the Mezadd flow.
#
#   tclsh flow/mezadd.tcl check CELL ?W1 W2 ...?   build + verify + simulate one cell, write reports/CELL.md
#   tclsh flow/mezadd.tcl drc|lvs|array|sim CELL ?W1 ...?  one check only (layout is rebuilt)
#   tclsh flow/mezadd.tcl summary CELL ...          print the short summary of checked cells and
#                                                   write reports/summary.md
#   tclsh flow/mezadd.tcl cells                     list the topologies (folders under cells/)

source [file join [file dirname [info script]] report.tcl]
source [file join [file dirname [info script]] width.tcl]

proc mezadd::main {argv} {
    set args [lassign $argv cmd]
    switch -- $cmd {
        cells {
            puts [lsort [lmap d [glob -type d -directory [mezadd::path cells] *] {file tail $d}]]
        }
        check {
            set vector [lassign $args cell]
            if {$cell eq ""} { error "usage: mezadd.tcl check CELL ?size vector?" }
            if {![file isdirectory [mezadd::path cells $cell]]} { error "unknown cell '$cell' (no cells/$cell/)" }
            set res [mezadd::cell::check $cell $vector]
            set p [mezadd::report::write $res [mezadd::width::md $res]]
            mezadd::report::summary $res
            puts "report: [file tail [file dirname $p]]/[file tail $p]"
            # a failing or REJECTED cell is a result, reported above, not a tool error
        }
        drc - lvs - array - sim {
            set vector [lassign $args cell]
            if {![file isdirectory [mezadd::path cells $cell]]} { error "unknown cell '$cell' (no cells/$cell/)" }
            set res [mezadd::cell::check $cell $vector $cmd]
            mezadd::report::summary $res
            if {[dict get $res verdict $cmd] ne "1"} { return 1 }
        }
        summary {
            set results [lmap cell $args {mezadd::cell::load $cell}]
            foreach res $results { mezadd::report::summary $res }
            set f [open [mezadd::path reports summary.md] w]
            puts $f [mezadd::report::summary_md $results]
            close $f
            puts "summary: reports/summary.md"
        }
        default { error "usage: mezadd.tcl check|summary|cells ..." }
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mezadd::main $::argv} rc]} {
        puts stderr "mezadd: $rc"
        exit 2
    }
    exit $rc
}
