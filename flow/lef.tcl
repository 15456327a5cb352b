# lef.tcl -- LEF abstracts of the slices (Magic `lef write -hide`) and the check that a LEF
# says what the layout says: SIZE a whole number of CoreSites by the row height, every pin
# on its real shape. OpenROAD reads a wrong SIZE or a pin off its shape without a word.

source [file join [file dirname [info script]] magic.tcl]
source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval mezadd::lef {}

# Write <name>.lef from the saved <name>.mag in dir (the cell's LEF properties are set by
# mezadd::magic::paint_script). Returns the LEF path.
proc mezadd::lef::write {dir name} {
    set out [file join $dir $name.lef]
    file delete -force $out
    mezadd::magic::batch $dir lef_$name "load $name\nlef write $name.lef -hide"
    if {![file exists $out]} { error "magic wrote no LEF for $name in $dir" }
    return $out
}

# Parse the MACROs of a LEF file, line by line:
#   dict macro -> {size {w h} site S class C pins {name {{layer x0 y0 x1 y1} ...}}}
proc mezadd::lef::read {path} {
    set f [open $path]; set text [::read $f]; close $f
    set out [dict create]
    set macro ""; set pin ""; set layer ""
    foreach line [split $text \n] {
        set w [string trim $line]
        if {$macro eq ""} {
            if {[regexp {^MACRO\s+(\S+)} $w -> macro]} {
                set m [dict create size {} site "" class "" pins {}]
            }
            continue
        }
        if {$pin ne ""} {
            if {[regexp "^END\\s+$pin\$" $w]} { set pin ""; continue }
            if {[regexp {^LAYER\s+(\S+)\s*;} $w -> layer]} { continue }
            if {[regexp {^RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $w -> a b c d]} {
                dict lappend pinshapes $pin [list $layer $a $b $c $d]
            }
            continue
        }
        if {[regexp {^PIN\s+(\S+)} $w -> pin]} { set layer ""; dict set pinshapes $pin {}; continue }
        if {[regexp {^SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $w -> a b]} { dict set m size [list $a $b]; continue }
        if {[regexp {^SITE\s+(\S+)\s*;} $w -> v]} { dict set m site $v; continue }
        if {[regexp {^CLASS\s+(\S+)\s*;} $w -> v]} { dict set m class $v; continue }
        if {[regexp "^END\\s+$macro\$" $w]} {
            if {[info exists pinshapes]} { dict set m pins $pinshapes; unset pinshapes }
            dict set out $macro $m
            set macro ""
        }
    }
    return $out
}

# Check one macro of a LEF against the built slice (dict of mezadd::layout::build).
# Returns a list of problems; empty = consistent.
# The layout's rectangles that carry metal of a LEF routing layer (vias carry both metals).
proc mezadd::lef::LayoutRects {lay layer} {
    set carry [dict get {Metal2 {metal2 via1 via2 m2c m3c} Metal3 {metal3 via2 via3 m3c}} $layer]
    return [lmap r [dict get $lay rects] {if {[lindex $r 0] ni $carry} continue; lrange $r 1 4}]
}

# Is rectangle r {x0 y0 x1 y1} covered by the union of rects? (subtracts them one by one)
proc mezadd::lef::Covered {r rects} {
    set eps 1e-4
    set left [list $r]
    foreach q $rects {
        lassign $q qx0 qy0 qx1 qy1
        set next {}
        foreach p $left {
            lassign $p x0 y0 x1 y1
            if {$qx0 >= $x1 - $eps || $qx1 <= $x0 + $eps || $qy0 >= $y1 - $eps || $qy1 <= $y0 + $eps} { lappend next $p; continue }
            # pieces of p outside q: below, above, left, right
            if {$qy0 > $y0 + $eps} { lappend next [list $x0 $y0 $x1 $qy0] }
            if {$qy1 < $y1 - $eps} { lappend next [list $x0 $qy1 $x1 $y1] }
            set ya [expr {max($y0, $qy0)}]; set yb [expr {min($y1, $qy1)}]
            if {$qx0 > $x0 + $eps} { lappend next [list $x0 $ya $qx0 $yb] }
            if {$qx1 < $x1 - $eps} { lappend next [list $qx1 $ya $x1 $yb] }
        }
        set left $next
        if {![llength $left]} { return 1 }
    }
    return [expr {![llength $left]}]
}

proc mezadd::lef::check {lefpath macro lay} {
    set all [read $lefpath]
    if {![dict exists $all $macro]} { return [list "no MACRO $macro in $lefpath"] }
    set m [dict get $all $macro]
    set bad {}
    set sw [mezadd::template::get site_w]; set H [mezadd::template::get H]
    lassign [dict get $m size] w h
    if {$w eq "" || abs($w - [dict get $lay width]) > 1e-4 || abs($h - $H) > 1e-4} {
        lappend bad "SIZE $w BY $h, layout is [dict get $lay width] BY $H"
    }
    if {$w ne "" && abs($w / $sw - round($w / $sw)) > 1e-4} { lappend bad "SIZE width $w is not whole CoreSites" }
    if {[dict get $m site] ne "CoreSite"} { lappend bad "SITE is '[dict get $m site]', not CoreSite" }
    if {[dict get $m class] ne "CORE"} { lappend bad "CLASS is '[dict get $m class]', not CORE" }
    set lmap {metal1 Metal1 metal2 Metal2 metal3 Metal3}
    foreach p [dict get $lay pins] {
        lassign $p name class layer x0 y0 x1 y1
        if {![dict exists $m pins $name]} { lappend bad "pin $name missing"; continue }
        set found 0
        foreach s [dict get $m pins $name] {
            lassign $s l a b c d
            if {$l eq [dict get $lmap $layer] && $a <= $x0 + 1e-4 && $b <= $y0 + 1e-4 && $c >= $x1 - 1e-4 && $d >= $y1 - 1e-4} {
                set found 1
            }
        }
        if {!$found} { lappend bad "pin $name: no [dict get $lmap $layer] shape covers the layout's pin at ($x0 $y0 $x1 $y1)" }
        # every port rectangle of the pin lies on drawn metal of its layer (the abstract adds the
        # pin's own strap to the port; a rectangle moved off the metal is caught even when another
        # one still covers the pin)
        foreach s [dict get $m pins $name] {
            lassign $s l a b c d
            if {$l ni {Metal2 Metal3}} continue
            if {![Covered [list $a $b $c $d] [LayoutRects $lay $l]]} {
                lappend bad "pin $name: $l RECT $a $b $c $d is not on the layout's $l"
            }
        }
    }
    foreach pin {VDD VSS} {
        if {![dict exists $m pins $pin]} { lappend bad "power pin $pin missing" }
    }
    return $bad
}
