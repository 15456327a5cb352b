# kitxor.test -- none of our cells is a kit cell: Activ, GatPoly and Metal1 of every slice
# XORed against every sg13g2_stdcell cell of the same width (flow/kitxor.py) leave area
# behind; a renamed copy of a kit cell must be reported as equal.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow views.tcl]

set kitgds [mezadd::kit_path libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set dir [mezadd::build_dir kitxor]
# our slices: the library macros and the REJECTED topologies' default layouts
set gds [lmap {m d} [mezadd::views::build [file join $dir lib]] {dict get $d gds}]
foreach c {serf10 gdi10} {
    foreach v {even odd} {
        set lay [mezadd::layout::build $c [dict get [mezadd::netlist::read_sizes $c] default] $v]
        lappend gds [dict get [mezadd::magic::write_cell $lay $dir ${c}_$v] gds]
    }
}
proc kitxor {files} {
    lassign [mezadd::run [list $mezadd::python [mezadd::path flow kitxor.py] $::kitgds {*}$files]] code log
    if {$code != 0 || ![regexp {COPIES (\d+)} $log -> n]} { error "kitxor.py failed: $log" }
    return [list $n [regexp -all {xor area} $log]]
}
test kitxor-1 {no slice equals a kit cell of its width (and some comparisons were made)} {
    lassign [kitxor $gds] n cmp
    list $n [expr {$cmp > 0}]
} {0 1}
test kitxor-2 {planted: a renamed copy of the kit's mux2_2 is reported equal} {
    set copy [file join $dir copy.gds]
    set py [file join $dir copy.py]
    set f [open $py w]
    puts $f "import klayout.db as db\nkit = db.Layout()\nkit.read('$kitgds')\nly = db.Layout()\nly.dbu = kit.dbu\nc = ly.create_cell('ours_mux')\nc.copy_tree(kit.cell('sg13g2_mux2_2'))\nly.write('$copy')"
    close $f
    mezadd::run [list $mezadd::python $py]
    lindex [kitxor [list $copy]] 0
} 1
cleanupTests
