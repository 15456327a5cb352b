# cells.tcl -- generate the even and odd slice of one cell (layout only, no checks).
#   tclsh flow/cells.tcl CELL ?size vector?
source [file join [file dirname [info script]] layout.tcl]
source [file join [file dirname [info script]] magic.tcl]

set vector [lassign $argv cell]
if {$vector eq ""} { set vector [dict get [mezadd::netlist::read_sizes $cell] default] }
mezadd::netlist::xschem $cell
foreach v {even odd} {
    set lay [mezadd::layout::build $cell $vector $v]
    set w [mezadd::magic::write_cell $lay [mezadd::build_dir $cell layout] ${cell}_$v]
    puts "$cell $v: [dict get $lay sites] sites, [file tail [dict get $w gds]], Magic DRC [dict get $w drc_count]"
}
