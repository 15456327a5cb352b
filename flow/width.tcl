# width.tcl -- where a slice's width goes: the diffusion-row floor of its column order
# versus what the generator drew, junction by junction.
#
# The floor is the sum of minimum pitches along one diffusion row: gate lengths,
# contacted junctions (Cnt.f + Cnt.a + Cnt.f), uncontacted series nodes (Gat.b),
# contacted row ends (Cnt.f + Cnt.a + Cnt.c), breaks (Act.b between two ends) and
# half a diffusion spacing at each slice edge.

source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval mezadd::width {}

# Breakdown of one built slice (the dict of mezadd::layout::build).
# Returns dict floor_um floor_sites drawn_um sites width_um pads_um snap_um round_um.
proc mezadd::width::analyse {lay} {
    set R mezadd::rule::get
    set L [$R Lmin]
    set end [expr {[$R Cnt.f] + [$R Cnt.a] + [$R Cnt.c]}]
    set base [dict create c [expr {2 * [$R Cnt.f] + [$R Cnt.a]}] u [$R Gat.b]]
    set edge [mezadd::template::get edge]
    set floor 0.0
    dict for {row ents} [dict get $lay rows] {
        set len [expr {2 * $edge}]
        set prev ""
        foreach e $ents {
            set len [expr {$len + $L}]
            if {[dict get $e lkind] eq "end"} {
                set len [expr {$len + $end}]
                if {$prev ne ""} { set len [expr {$len + [$R Act.b]}] }
            }
            set rk [dict get $e rkind]
            set len [expr {$len + ($rk eq "end" ? $end : [dict get $base $rk])}]
            set prev $e
        }
        set floor [expr {max($floor, $len)}]
    }
    set drawn [expr {[dict get $lay extent] + $edge}]
    set snap [dict get $lay snapped]
    lassign [mezadd::template::fit_width $floor] fsites
    lassign [mezadd::template::fit_width $drawn] - dwidth
    return [dict create floor_um $floor floor_sites $fsites drawn_um $drawn \
        sites [dict get $lay sites] width_um [dict get $lay width] \
        pads_um [expr {$drawn - $floor - $snap}] snap_um $snap round_um [expr {$dwidth - $drawn}] \
        carry_um [expr {[dict get $lay width] - $dwidth}]]
}

# Markdown section for the report.
proc mezadd::width::md {res} {
    if {![dict exists $res layout even]} { return "" }
    set a [analyse [dict get $res layout even]]
    set sw [mezadd::template::get site_w]
    set out {}
    lappend out "## Width: [dict get $a sites] sites, floor [dict get $a floor_sites]" ""
    lappend out [format "The diffusion row alone, at minimum pitches for this column order, needs %.3f um\
        (%d sites of %.2f um). The generator drew %.3f um; the slice is %d sites (%.2f um):" \
        [dict get $a floor_um] [dict get $a floor_sites] $sw [dict get $a drawn_um] \
        [dict get $a sites] [dict get $a width_um]]
    lappend out ""
    lappend out [format "- %.3f um: poly-contact pads and single-row columns. Every gate is contacted on its\
        channel track; a pad (Cnt.a + 2 Cnt.d = 0.30 um) is wider than the gate, so a pad next to an uncontacted\
        series node (a 3-stack middle gate) pushes that node from Gat.b 0.18 um to keep Gat.b to the pad; a\
        column with a device in one row only leaves a gap in the other." [dict get $a pads_um]]
    lappend out [format "- %.3f um: pins on the grid. Where a pin is a contact's own Metal2 strap or riser, the\
        generator widens the junction left of that contact until the contact sits on the 0.48 um Metal2 grid." \
        [dict get $a snap_um]]
    lappend out [format "- %.3f um: rounding to whole CoreSites (the last diffusion end is stretched to the edge\
        margin so the implant merges with the neighbour's)." [dict get $a round_um]]
    lappend out [format "- %.3f um: the carry track. Its CIN and COUT stubs need one Metal2 grid line free over\
        both rows' contact pads; where no line inside the columns is, the track stands right of the last column\
        (whole sites)." [dict get $a carry_um]]
    lappend out "- 0 um: the other Metal2 pins and the taps. A and B sit over the channel and the ntap/ptap\
        strips lie under the rails, so none of them widens the slice."
    lappend out ""
    return [join $out \n]
}
