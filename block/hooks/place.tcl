# place.tcl -- place our full-adder cells as stacks of slices, the way they are built to abut.
#
#   mezadd_place_stacks   (called from post_pdn.tcl, after the power grid, before placement)
#
# The slices are drawn to abut each other in Y only: bits stack with shared rails, even
# variants upright (R0 rows) and odd ones flipped (MX rows), the carry joined by abutment on
# one Metal2 track whose stubs reach the cell edges. Left to the placer they land anywhere, and
# the kit's DRC finds what that breaks (measured: Metal2 carry stubs 0.105 um from the carry
# lanes of a slice in the next row at another x, M2.b; a kit cell or filler beside a slice
# leaves a 0.105 um pSD notch at the slice's corner, pSD.b; power-grid via stacks land on the
# rails under the slices' Metal2 carry lanes, M2.b). So, before global placement:
#   - every carry chain (COUT of one of our cells driving CIN of the next) becomes one stack,
#     bit 0 at the bottom, each cell FIRM in a row of its variant's orientation, x chosen so
#     that every carry track lies on one vertical line (the domino's track is one site left of
#     the mirror's);
#   - stacks go where no vertical power stripe (and so no via stack to Metal1) crosses them;
#   - hard placement blockages fill each stack's bounding box, three sites wider on both
#     sides, around the slices: they keep kit cells
#     and fillers away from its pSD corners and NWell edges. Measured: one site leaves
#     0.245 um of pSD to sg13g2_decap_4 (its pSD reaches 0.16 um past its edge, ours 0.075;
#     pSD.b 0.31 um); two sites leave an NWell gap of 0.48 um (both NWells reach 0.24 um past
#     the cell edge; NW.b 0.62 um); three sites leave 1.205 um of pSD and 0.96 um of NWell;
#   - the carry nets inside a stack are joined by abutment, so they are marked special (no
#     router wires): left as signal nets, the router adds a redundant Metal2/Metal3 detour
#     from stub to stub that lands 0.065 um from the slice's own carry-lane shapes (M2.b,
#     same net, which TritonRoute does not check). LVS checks the abutment connection.
# Nothing is waived: the routed GDS is checked by the kit's full DRC.

proc mezadd_place_stacks {} {
    set block [ord::get_db_block]
    set ours {}
    foreach inst [$block getInsts] {
        if {[regexp {^(mirror28|domino27)_\S+_(even|odd)$} [[$inst getMaster] getName] -> - v]} {
            lappend ours $inst
        }
    }
    if {![llength $ours]} { return }
    # carry chains: successor of an instance = our instance whose CIN is on its COUT net
    set next [dict create]; set has_prev [dict create]
    foreach inst $ours {
        set co [$inst findITerm COUT]
        set net [$co getNet]
        if {$net eq "NULL"} continue
        foreach it [$net getITerms] {
            set i2 [$it getInst]
            if {[[$it getMTerm] getName] eq "CIN" && [lsearch -exact $ours $i2] >= 0} {
                dict set next [$inst getName] $i2
                dict set has_prev [$i2 getName] 1
            }
        }
    }
    set chains {}
    foreach inst $ours {
        if {[dict exists $has_prev [$inst getName]]} continue
        set c [list $inst]
        while {[dict exists $next [[lindex $c end] getName]]} { lappend c [dict get $next [[lindex $c end] getName]] }
        lappend chains $c
    }
    # rows, bottom to top
    set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
    set site [[lindex $rows 0] getSite]
    set sw [$site getWidth]
    set rh [$site getHeight]
    set core [$block getCoreArea]
    set cx0 [$core xMin]; set cx1 [$core xMax]
    # vertical power stripes above Metal1 (they drop via stacks onto the rails)
    set stripes {}
    foreach net [$block getNets] {
        if {![$net isSpecial]} continue
        foreach sw_ [$net getSWires] {
            foreach b [$sw_ getWires] {
                if {[$b isVia]} continue
                set ln [[$b getTechLayer] getName]
                if {$ln ne "Metal1" && [$b getDY] > [$b getDX] && [$b getDY] > 10 * $rh} {
                    lappend stripes [list [$b xMin] [$b xMax]]
                }
            }
        }
    }
    set margin [expr {2 * $sw}]
    set gap 3 ;# sites kept free beside every slice (see the header)
    # carry-track x of a master: x of its CIN pin shape
    proc carry_x {master} {
        foreach mp [[$master findMTerm CIN] getMPins] {
            foreach g [$mp getGeometry] { return [$g xMin] }
        }
        error "no CIN shape on [$master getName]"
    }
    set x [expr {$cx0 + ($gap + 2) * $sw}]
    set n 0
    set nspecial 0
    foreach c $chains {
        set ref 0; set w 0
        foreach inst $c { set ref [expr {max($ref, [carry_x [$inst getMaster]])}] }
        foreach inst $c {
            set m [$inst getMaster]
            set w [expr {max($w, $ref - [carry_x $m] + [$m getWidth])}]
        }
        # first x (site grid) where the stack and its blockages clear every stripe
        while 1 {
            set x [expr {$cx0 + (($x - $cx0 + $sw - 1) / $sw) * $sw}]
            set lo [expr {$x - $gap * $sw - $margin}]; set hi [expr {$x + $w + $gap * $sw + $margin}]
            set hit ""
            foreach s $stripes { lassign $s a b; if {$a < $hi && $b > $lo} { set hit $b } }
            if {$hit eq ""} break
            set x [expr {$hit + $margin + $gap * $sw}]
        }
        if {$x + $w + $gap * $sw > $cx1} { error "mezadd: no room for a stack of [llength $c] slices (width $w) in the core" }
        # first row whose orientation fits bit 0's variant, near the middle of the core
        set want [expr {[string match *_even [[[lindex $c 0] getMaster] getName]] ? "R0" : "MX"}]
        set r0 [expr {max(0, ([llength $rows] - [llength $c]) / 2)}]
        if {[[lindex $rows $r0] getOrient] ne $want} { incr r0 }
        if {$r0 + [llength $c] > [llength $rows]} { error "mezadd: stack of [llength $c] slices does not fit the rows" }
        set k $r0
        set bx0 1e18; set bx1 -1e18; set spots {}
        foreach inst $c {
            set m [$inst getMaster]
            set row [lindex $rows $k]
            set o [$row getOrient]
            set v [expr {[string match *_even [$m getName]] ? "R0" : "MX"}]
            if {$o ne $v} { error "mezadd: [$inst getName] ([$m getName]) would sit in a $o row: carry variants must alternate along a chain" }
            set ix [expr {$x + $ref - [carry_x $m]}]
            set iy [lindex [$row getOrigin] 1]
            $inst setOrient $o
            $inst setLocation $ix $iy
            $inst setPlacementStatus FIRM
            set bx0 [expr {min($bx0, $ix)}]; set bx1 [expr {max($bx1, $ix + [$m getWidth])}]
            lappend spots [list $ix $iy [expr {$ix + [$m getWidth]}]]
            incr k
            incr n
        }
        # hard blockages over the stack's bounding box widened by $gap sites, minus the slices
        # (a blockage over a slice fails the placer's rows check, DPL-0004): gaps measured only
        # beside each slice left a kit cell diagonal to a slice one site off (the domino sits one
        # site right of the mirrors) with an NWell gap of 0.48 um (NW.b)
        foreach s $spots {
            lassign $s ix iy ix1
            odb::dbBlockage_create $block [expr {int($bx0) - $gap * $sw}] $iy $ix [expr {$iy + $rh}]
            odb::dbBlockage_create $block $ix1 $iy [expr {int($bx1) + $gap * $sw}] [expr {$iy + $rh}]
        }
        # carries inside the stack: COUT of bit i on CIN of bit i+1 and nothing else
        foreach inst [lrange $c 0 end-1] {
            set net [[$inst findITerm COUT] getNet]
            if {[llength [$net getITerms]] != 2 || [llength [$net getBTerms]] != 0} {
                error "mezadd: carry net [$net getName] of [$inst getName] has other loads: cannot be joined by abutment only"
            }
            $net setSpecial
            incr nspecial
        }
        set x [expr {$x + $w + 12 * $sw}]
    }
    puts "mezadd: placed $n slices as [llength $chains] stacks ([join [lmap c $chains {llength $c}] {, }] bits), $nspecial carries by abutment, [llength $stripes] power stripe shapes avoided"
}
