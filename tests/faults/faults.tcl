# faults.tcl -- planted faults on copies of a checked cell: each must be caught.
#
#   spacing_cut res   a Metal1 box M1.b/2 from the VDD rail   -> both DRCs must flag it
#   contact_cut res ?ref? ?row?   one row contact removed (the only contact of a diffusion
#                                 node) -> both LVS tools must fail
#   via_cut res x y               the Via1 at (x, y) removed (an inner node cut) -> LVS must fail
#   even_as_odd res               a copy of the even slice named as the odd variant: a stack of
#                                 it cuts the carry chain -> stack LVS and the ripple must fail
# Damaged copies live in build/<cell>/faults/ (the test's build folder); the originals are never
# touched. Only tests plant faults: nothing in flow/ builds one.

source [file join [file dirname [file normalize [info script]]] .. .. flow cell.tcl]

namespace eval mezadd::faults {}

# GDS layer/datatype of a kit layer's drawing purpose, from the kit's KLayout layer
# properties (sg13g2.lyp: <name>Cont.drawing</name> <source>6/0</source>).
proc mezadd::faults::gds_layer {name} {
    set f [open [mezadd::kit_path libs.tech klayout tech sg13g2.lyp]]
    set text [read $f]; close $f
    if {![regexp "<name>$name\\.drawing</name>\\s*<source>(\\d+)/(\\d+)" $text -> l d]} {
        error "layer $name not in the kit's sg13g2.lyp"
    }
    return [list $l $d]
}

# Write a damaged copy; returns its path. op: add x0 y0 x1 y1 | remove x y.
proc mezadd::faults::damage {gds top layer out op args} {
    file mkdir [file dirname $out]
    lassign [gds_layer $layer] l d
    lassign [mezadd::run [list $mezadd::python [mezadd::path tests faults damage.py] $gds $top $out \
        $op $l $d {*}$args]] code log
    if {$code != 0} { error "planting the fault failed: $log" }
    return $out
}

# Metal1 spacing below M1.b: a box half the rule away from the VDD rail, over gate 5.
# Returns dict magic klayout klayout_rules.
proc mezadd::faults::spacing_cut {res} {
    set cell [dict get $res cell]
    set top ${cell}_even
    set dir [mezadd::build_dir $cell faults]
    set x [dict get $res layout even xref c5]
    set gap [expr {[mezadd::rule::get M1.b] / 2.0}]
    set y1 [expr {[mezadd::template::get H] - [mezadd::template::get rail_hw] - $gap}]
    set w [mezadd::rule::get M1.a]
    set out [damage [dict get $res even gds] $top Metal1 [file join $dir spacing.gds] add \
        [expr {$x - $w}] [expr {$y1 - 0.3}] [expr {$x + $w}] $y1]
    set k [mezadd::drc::klayout $out $top [file join $dir drc_spacing]]
    set m [mezadd::magic::drc_gds $out $top [file join $dir magic_spacing]]
    return [dict create magic $m klayout [dict get $k errors] klayout_rules [dict get $k by_rule]]
}

# The only contact of a node removed: the row contact at junction ref (default the P-row
# contact at r3, the mirror's cob node). Returns dict netgen klayout (1 = still a match).
proc mezadd::faults::contact_cut {res {ref r3} {row p}} {
    set x [dict get $res layout even xref $ref]
    return [LvsOnDamaged $res Cont contact_$ref remove $x [ContactY $res $row $ref]]
}

# An inner node cut: the Via1 at (x, y) (um) removed. Returns dict netgen klayout.
proc mezadd::faults::via_cut {res x y {name via}} {
    return [LvsOnDamaged $res Via1 $name remove $x $y]
}

# Damage a copy of the even slice and run both LVS tools on it.
proc mezadd::faults::LvsOnDamaged {res layer name op args} {
    set cell [dict get $res cell]
    set top ${cell}_even
    set dir [mezadd::build_dir $cell faults $name]
    set out [damage [dict get $res even gds] $top $layer [file join $dir $name.gds] $op {*}$args]
    set sp [mezadd::magic::extract_gds $out $top [file join $dir extract]]
    set n [mezadd::lvs::netgen $sp $top [dict get $res netlist_sim] $cell [file join $dir lvs]]
    set k [mezadd::lvs::klayout $out $top [dict get $res netlist_lvs] [file join $dir klvs]]
    return [dict create netgen [dict get $n match] klayout [dict get $k match]]
}

# Row contact height at a junction, found in the built slice's contact squares.
proc mezadd::faults::ContactY {res row ref} {
    set x [dict get $res layout even xref $ref]
    set layer [expr {$row eq "p" ? "pdc" : "ndc"}]
    foreach r [dict get $res layout even rects] {
        lassign $r l x0 y0 x1 y1
        if {$l eq $layer && $x0 < $x && $x < $x1} { return [expr {($y0 + $y1) / 2.0}] }
    }
    error "no $row-row contact at $ref"
}

# The even slice's GDS copied with its top cell renamed <cell>_odd: a result dict like res whose
# odd variant is the even layout. Stacked, every odd bit's carry stubs then face the wrong way.
proc mezadd::faults::even_as_odd {res} {
    set cell [dict get $res cell]
    set out [file join [mezadd::build_dir $cell faults] even_as_odd.gds]
    lassign [mezadd::run [list $mezadd::python [mezadd::path tests faults damage.py] \
        [dict get $res even gds] ${cell}_even $out rename ${cell}_odd]] code log
    if {$code != 0} { error "planting the fault failed: $log" }
    return [dict set res odd gds $out]
}
