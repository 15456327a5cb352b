# common.tcl -- checks every slice must pass, shared by the tests/cell_*.test files.
source [file join [file dirname [file normalize [info script]]] faults faults.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow report.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow stack.tcl]

# Both DRCs zero on both variants, on the abutment array and on the 4-bit stack (left in ::st);
# both LVS tools match with
# the schematic's device count (ndev), counted as the KLayout deck extracts them.
proc common_checks {res ndev} {
    set cell [dict get $res cell]
    foreach v {even odd} {
        test $cell-drc-$v "$v slice: zero Magic DRC errors and zero run_drc.py items in the lyrdb" {
            list [dict get $res $v magic_drc] [dict get $res $v klayout_drc]
        } {0 0}
        test $cell-lvs-$v "$v slice: netgen matches uniquely without property errors; KLayout PASS, device counts equal" {
            lassign [dict get $res $v klayout_lvs_devices] nl ns
            list [dict get $res $v netgen] [dict get $res $v klayout_lvs] [expr {$nl == $ns && $ns >= $ndev}]
        } {1 1 1}
    }
    test $cell-array "2x2 array with flipped neighbours: zero errors in both DRCs" {
        list [dict get $res array magic_drc] [dict get $res array klayout_drc]
    } {0 0}
    set st [mezadd::stack::check $res 4]
    set ::st $st
    test $cell-stack4 "4-bit ripple stack, one GDS (even/odd bits flipped, carries abutted): both DRCs zero, both LVS tools match a 4-bit netlist made from the cell's schematic" {
        list [dict get $st klayout_drc] [dict get $st magic_drc] [dict get $st netgen] [dict get $st klayout_lvs]
    } {0 0 1 1}
    test $cell-sites "slice width is a whole number of CoreSites" {
        expr {abs([dict get $res width] - [dict get $res sites] * [mezadd::template::get site_w]) < 1e-6}
    } 1
}
