# layout.tcl -- slice geometry from a schematic netlist, a size vector and a placement.
#
# Pure Tcl: nothing here needs Magic. [mezadd::layout::build] returns the slice as a
# list of rectangles in Magic paint layers (um) plus pins, which flow/magic.tcl paints.
#
# A topology is data: cells/<cell>/place.tcl gives
#   columns  gate columns left to right, each {Pdevice Ndevice} ("-" for none, "MN5/COUT" to
#            put net COUT on the device's left); "|" breaks the diffusion
#   tracks   gate net -> channel track (t1..t4); each net's poly contacts sit on its track
#   routes   extra wiring in template coordinates (see [route] below: via, via2, stack,
#            strap, jumper, m1, m2, m3)
#   pins     {name x y0 y1 class}: Metal2 pin stubs on the 0.48 um grid, or
#            {name m3 x0 x1 y class}: a horizontal Metal3 pin (x may be W, the slice width)
#   snap     contacts that must land on the Metal2 grid (the junction left of each is widened)
#   carry    {track X cout X cin_low {X Y} cin_high {X Y}}: the carry track (a Metal2 grid
#            line), COUT's P-N strap, and where CIN joins the cell from the lower Metal3 carry
#            lane (even slices) and from the upper one (odd slices); optional lanes {LO HI}
#            names other Metal3 tracks for the two lanes, optional nets {IN OUT} the carry's
#            nets (default CIN COUT; a bit of an inverting chain: CIN COUT_N or CIN_N COUT);
#            see [CarryRoutes]
#   even / odd  extra routes that differ between the two variants (when carry is not enough)
# Coordinates in routes: x refs c<k> (gate centre of column k), l<k>/r<k> (contact left /
# right of column k), g<n> (Metal2 grid line n), g@REF (the grid line nearest REF), or a number; y refs are template names
# (t1..t4, cl_lo, cl_hi, vss, vdd), n/p (the row contact at that x), n@X/p@X (the row contact
# height at another x reference) or a number. A ref may
# carry an offset: r3+0.2.

source [file join [file dirname [info script]] .. tech template.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval mezadd::layout {
    namespace import ::mezadd::template::snap
    variable S       ;# state of the slice being built
}

# Parse the X-cards of a sized netlist.
#   path  netlist file written by mezadd::netlist::sized
#   cell  its top subcircuit: read flat (an instance of another cell's subcircuit, as comp42's
#         two mirror28 adders, gives devices <instance>_<device>, e.g. FA1_MP13); "" = every card
# Returns dict name -> {d g s b model w}; a device with m > 1 becomes NAME.1 .. NAME.m.
proc mezadd::layout::read_devices {path {cell ""}} {
    set f [open $path]; set text [read $f]; close $f
    set lines [expr {$cell eq "" ? [split $text \n] : [mezadd::netlist::flat_cards $text $cell]}]
    set devs [dict create]
    foreach line $lines {
        if {![regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s+(.*)$} \
                $line -> name d g s b model params]} { continue }
        if {![regexp -nocase {w=([0-9.eE+-]+)u} $params -> w]} {
            error "netlist $path: device $name has no numeric w= (was the size vector applied?)"
        }
        # a multiplier m > 1 is drawn as m parallel devices NAME.1 .. NAME.m, each of width w
        set m 1
        regexp -nocase {\mm=([0-9]+)} $params -> m
        if {$m == 1} {
            dict set devs $name [dict create d $d g $g s $s b $b model $model w $w]
        } else {
            for {set i 1} {$i <= $m} {incr i} {
                dict set devs $name.$i [dict create d $d g $g s $s b $b model $model w $w]
            }
        }
    }
    if {[dict size $devs] == 0} { error "netlist $path: no sg13 devices found" }
    return $devs
}

# Read cells/<cell>/place.tcl in a child interpreter; returns its variables as a dict.
#   cell     topology name
#   fingers  dict device -> number of fingers the sized netlist draws it in (every device; 1
#            when not split); place.tcl sees it as the variable `fingers`, so a topology may
#            give another placement for a device group drawn in fingers (mirror28's carry)
proc mezadd::layout::read_place {cell {fingers {}}} {
    set path [mezadd::path cells $cell place.tcl]
    if {![file readable $path]} { error "placement description missing: $path" }
    set i [interp create -safe]
    $i eval [list set fingers $fingers]
    set f [open $path]; set text [read $f]; close $f
    if {[catch {$i eval $text} msg]} {
        interp delete $i
        error "placement description $path: $msg"
    }
    set out [dict create columns {} tracks {} routes {} pins {} snap {} carry {} even {} odd {} even_pins {} odd_pins {}]
    foreach v [dict keys $out] {
        if {[$i eval [list info exists $v]]} { dict set out $v [$i eval [list set $v]] }
    }
    interp delete $i
    return $out
}

# Fingers per device of a device dict (read_devices): dict NAME -> n (NAME.1 .. NAME.n), 1
# for a device drawn whole.
proc mezadd::layout::Fingers {devs} {
    set out [dict create]
    foreach d [dict keys $devs] {
        if {[regexp {^(.*)\.([0-9]+)$} $d -> b i]} {
            dict set out $b [expr {[dict exists $out $b] ? max([dict get $out $b], $i) : $i}]
        } else { dict set out $d 1 }
    }
    return $out
}

# Rectangle helpers: every shape goes through [rect] so it is snapped to the grid.
proc mezadd::layout::rect {layer x0 y0 x1 y1} {
    variable S
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    dict lappend S rects [list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}
proc mezadd::layout::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Orient the devices of one row so that neighbours share diffusion wherever they can.
#   devs     device dict
#   entries  list of {k dev} in column order (k = column index)
#   breaks   column indices with a forced break before them
#   hints    dict device -> net that must be on its left (from "MN5/COUT" in a column)
# Returns a list of {k dev left right shared_with_next}; a small dynamic programme
# over the two orientations of each device minimises the number of breaks.
proc mezadd::layout::orient_row {devs entries breaks {hints {}}} {
    set n [llength $entries]
    if {$n == 0} { return {} }
    set opt {{d s} {s d}}
    set cost {}; set from {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $entries $i] k dev
        set dv [dict get $devs $dev]
        set row {}; set arg {}
        foreach o $opt {
            set left [dict get $dv [lindex $o 0]]
            # a hint dev/NET pins the net on the device's left
            set bad [expr {[dict exists $hints $dev] && [dict get $hints $dev] ne $left ? 1000 : 0}]
            if {$i == 0} { lappend row $bad; lappend arg 0; continue }
            lassign [lindex $entries $i-1] pk pdev
            set pdv [dict get $devs $pdev]
            set best ""; set bi 0; set j 0
            foreach po $opt pc [lindex $cost $i-1] {
                set pright [dict get $pdv [lindex $po 1]]
                set share [expr {$pk == $k - 1 && $k ni $breaks && $pright eq $left}]
                set c [expr {$pc + ($share ? 0 : 1) + $bad}]
                if {$best eq "" || $c < $best} { set best $c; set bi $j }
                incr j
            }
            lappend row $best; lappend arg $bi
        }
        lappend cost $row; lappend from $arg
    }
    set o [expr {[lindex $cost end 1] < [lindex $cost end 0] ? 1 : 0}]
    set out {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $entries $i] k dev
        set dv [dict get $devs $dev]
        set out [linsert $out 0 [list $k $dev [dict get $dv [lindex $opt $o 0]] [dict get $dv [lindex $opt $o 1]]]]
        set o [lindex $from $i $o]
    }
    # mark sharing
    set res {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $out $i] k dev left right
        set sh 0
        if {$i < $n - 1} {
            lassign [lindex $out $i+1] nk - nleft
            set sh [expr {$nk == $k + 1 && $nk ni $breaks && $nleft eq $right}]
        }
        lappend res [list $k $dev $left $right $sh]
    }
    return $res
}

# How many terminals (d, g, s) a net has in the whole cell.
proc mezadd::layout::net_uses {devs net} {
    set n 0
    dict for {name dv} $devs {
        foreach t {d g s} { if {[dict get $dv $t] eq $net} { incr n } }
    }
    return $n
}

# Resolve an x reference (c3, r3, l4, pr3, nl4, g7, 1.25, with optional +/- offset).
proc mezadd::layout::X {ref} {
    variable S
    set off 0.0
    if {[regexp {^((?:g@)?[a-z]+[0-9]+)([+-][0-9.]+)$} $ref -> ref off]} {}
    if {[string is double -strict $ref]} { return [expr {$ref + $off}] }
    if {[regexp {^g([0-9]+)$} $ref -> k]} {
        return [expr {[mezadd::template::grid_x $k] + $off}]
    }
    if {[regexp {^g@(\S+)$} $ref -> near]} {
        # the Metal2 grid line nearest to another reference (follows it across sizes)
        set pitch [mezadd::template::get m2_pitch]; set o [mezadd::template::get m2_offset]
        return [expr {round(([X $near] - $o) / $pitch) * $pitch + $o + $off}]
    }
    if {[regexp {^W([+-][0-9.]+)?$} $ref -> woff]} {
        if {![dict exists $S width]} { error "placement: the slice width W is known only for pins" }
        if {$woff eq ""} { set woff 0 }
        return [expr {[dict get $S width] + $woff + $off}]
    }
    if {![dict exists $S xref $ref]} { error "placement: unknown x reference '$ref'" }
    set v [dict get $S xref $ref]
    if {$v eq "ambiguous"} { error "placement: '$ref' differs between the rows: say p$ref or n$ref" }
    return [expr {$v + $off}]
}

# An x reference of the expanded columns (one per finger; the routes' X names the
# placement's own columns, see RemapXrefs).
proc mezadd::layout::XEx {ref} {
    variable S
    if {[dict get $S orig] eq ""} { return [X $ref] }
    return [dict get $S xref_ex $ref]
}

# Resolve a y reference; n/p give the row contact height at x.
proc mezadd::layout::Y {ref {x ""}} {
    variable S
    set off 0.0
    if {[regexp {^([a-z]+[0-9]*)([+-][0-9.]+)$} $ref -> ref off]} {}
    if {[string is double -strict $ref]} { return [expr {$ref + $off}] }
    if {[regexp {^([np])@(\S+)$} $ref -> row xr]} {
        return [Y $row [X $xr]]
    }
    if {$ref in {n p}} {
        if {$off != 0} { error "placement: y reference $ref takes no offset" }
        set key $ref,[snap $x]
        if {![dict exists $S cont $key]} { error "placement: no $ref-row contact at x=$x" }
        return [dict get $S cont $key]
    }
    return [expr {[mezadd::template::y $ref] + $off}]
}

# Junction kind of a shared diffusion node: contacted (c) unless the net is just the
# two facing terminals (an uncontacted series node, u).
proc mezadd::layout::JunctionKind {devs net} {
    if {$net in {VDD VSS} || [net_uses $devs $net] > 2} { return c }
    return u
}

# Fingers (flow/netlist.tcl draws a wide device as NAME.1 .. NAME.n): a placement column that
# names a device the netlist holds only as fingers becomes n columns, one finger each; the
# other row's device stays in the first of them ("-" in the rest). A hint (MN5/COUT) goes to
# the first finger, a track override (MN9@t2) to every finger. A fingered device needs a
# terminal on its row's rail (VDD for P, VSS for N): its fingers then alternate rail / net
# and the net's contacts are joined by Metal2 jumpers over the row (FingerJumpers).
#   devs     device dict (read_devices)   columns  the placement's columns
# When one row's device of a column has n fingers and the other's has one whose W splits evenly
# on the grid into n widths >= the kit minimum (and it has a rail terminal), that one is drawn
# in n fingers too (the same W in parallel: LVS merges parallel devices), so that both rows put
# the net they share at the same x.
# Returns {columns orig devs}: the expanded columns ("|" kept); when any device has fingers, a
# dict original column (1-based) -> {first last} expanded columns (1-based), else ""; the
# device dict with any such split.
proc mezadd::layout::ExpandFingers {devs columns} {
    variable S
    dict set S fingered {}
    set out {}; set orig [dict create]; set any 0; set k 0
    foreach c $columns {
        if {$c eq "|"} { lappend out $c; continue }
        if {[llength $c] != 2} { error "placement: column '$c' is not {Pdevice Ndevice}" }
        set parts {}
        foreach e $c rail {VDD VSS} {
            regexp {^([^/@]+)(.*)$} $e -> d rest
            if {$d eq "-" || [dict exists $devs $d] || ![dict exists $devs $d.1]} { lappend parts [list $e]; continue }
            set f {}
            for {set i 1} {[dict exists $devs $d.$i]} {incr i} {
                if {$rail ni [list [dict get $devs $d.$i s] [dict get $devs $d.$i d]]} {
                    error "placement: $d is wider than its row allows and would be fingers of [dict get $devs $d.$i w] um, but fingers need a terminal on $rail (it has none)"
                }
                # the hint (/NET) only on the first finger; a track override (@t) on each
                lappend f [expr {$i == 1 ? "$d.$i$rest" : "$d.$i[regsub {^/[^@]*} $rest {}]"}]
            }
            lappend parts $f
            dict lappend S fingered $d
            set any 1
        }
        set n [expr {max([llength [lindex $parts 0]], [llength [lindex $parts 1]])}]
        # the other row's single device in as many fingers, when its W divides evenly on the
        # grid into widths the kit allows: both rows then put the shared net at the same x
        foreach r {0 1} rail {VDD VSS} {
            set e [lindex $parts $r 0]
            if {$n < 2 || [llength [lindex $parts $r]] != 1 || $e eq "-"} continue
            regexp {^([^/@]+)(.*)$} $e -> d rest
            if {![dict exists $devs $d]} continue
            set dv [dict get $devs $d]
            set wf [expr {[dict get $dv w] / double($n)}]
            set g $mezadd::netlist::grid
            if {$rail ni [list [dict get $dv s] [dict get $dv d]] || $wf < $mezadd::netlist::min_w - 1e-9
                || abs($wf / $g - round($wf / $g)) > 1e-6} continue
            dict unset devs $d
            set f {}
            for {set i 1} {$i <= $n} {incr i} {
                dict set devs $d.$i [dict replace $dv w [format %.3f $wf]]
                lappend f [expr {$i == 1 ? "$d.$i$rest" : "$d.$i[regsub {^/[^@]*} $rest {}]"}]
            }
            lset parts $r $f
            dict lappend S fingered $d
        }
        set first [expr {$k + 1}]
        for {set i 0} {$i < $n} {incr i} {
            set pd [lindex $parts 0 $i]; set nd [lindex $parts 1 $i]
            lappend out [list [expr {$pd eq "" ? "-" : $pd}] [expr {$nd eq "" ? "-" : $nd}]]
            incr k
        }
        dict set orig [dict size $orig] [list $first $k]
    }
    if {!$any} { return [list $out "" $devs] }
    set o [dict create]
    dict for {i r} $orig { dict set o [expr {$i + 1}] $r }
    return [list $out $o $devs]
}

# The nets on each side of every device as the unfingered placement orients them: the
# routes of cells/<cell>/place.tcl name contacts (l3, pr5) by these columns and nets.
# Returns dict "<row><k>" (k 1-based original column) -> {left right}.
proc mezadd::layout::OrigNets {devs columns} {
    set base $devs
    dict for {d v} $devs { if {[regexp {^(.*)\.1$} $d -> b] && ![dict exists $devs $b]} { dict set base $b $v } }
    set k 0; set breaks {}; set hints [dict create]; set ents {p {} n {}}
    foreach c $columns {
        if {$c eq "|"} { lappend breaks $k; continue }
        foreach e $c row {p n} {
            # the same syntax as place_columns: DEV, DEV/NET, DEV@TRACK, DEV@TRACK/NET
            set net ""
            regexp {^([^/]+)/(.+)$} $e -> e net
            regexp {^([^@]+)} $e -> d
            if {$d eq "-"} continue
            if {$net ne ""} { dict set hints $d $net }
            dict lappend ents $row [list $k $d]
        }
        incr k
    }
    set out [dict create]
    foreach row {p n} {
        foreach e [orient_row $base [dict get $ents $row] $breaks $hints] {
            lassign $e k - left right
            dict set out $row[expr {$k + 1}] [list $left $right]
        }
    }
    return $out
}

# Column geometry: per-row orientation and sharing, pad placement, x positions.
proc mezadd::layout::place_columns {devs place} {
    variable S
    set R mezadd::rule::get
    set L [$R Lmin]
    set tracks [dict get $place tracks]
    set cols {}; set breaks {}; set used [dict create]; set hints [dict create]
    lassign [ExpandFingers $devs [dict get $place columns]] columns orig devs
    dict set S orig $orig
    if {$orig ne ""} { dict set S orignets [OrigNets $devs [dict get $place columns]] }
    foreach c $columns {
        if {$c eq "|"} { lappend breaks [llength $cols]; continue }
        lassign $c pd nd
        set ty [dict create]
        foreach v {pd nd} {
            if {[regexp {^([^/]+)/(.+)$} [set $v] -> dn net]} { set $v $dn }
            if {[regexp {^([^@]+)@(t[1-4](?::\w+)?)$} [set $v] -> dn t]} { dict set ty $v $t; set $v $dn }
            if {[info exists net]} { dict set hints [set $v] $net; unset net }
        }
        # one pad when both rows share the gate, else one pad per device (a split column:
        # the P gate's pad must sit at least two tracks above the N gate's)
        set pads {}
        foreach d [list $pd $nd] v {pd nd} row {p n} {
            if {$d eq "-"} { continue }
            if {![dict exists $devs $d]} { error "placement: device $d is not in the netlist" }
            dict incr used $d
            set g [dict get $devs $d g]
            if {[dict exists $ty $v]} {
                set t [dict get $ty $v]
            } elseif {[dict exists $tracks $g]} {
                set t [dict get $tracks $g]
            } else { error "placement: gate net $g has no channel track" }
            if {[llength $pads] && [lindex $pads 0 0] eq $g && [lindex $pads 0 1] eq $t} {
                lset pads 0 2 pn
            } else {
                lappend pads [list $g $t $row]
            }
        }
        if {![llength $pads]} { error "placement: empty column" }
        if {[llength $pads] == 2} {
            set yp [mezadd::template::y [lindex [split [lindex $pads 0 1] :] 0]]
            set yn [mezadd::template::y [lindex [split [lindex $pads 1 1] :] 0]]
            set gap [expr {[$R Cnt.a] + 2 * [$R Cnt.d] + [$R Gat.b]}]
            if {$yp - $yn < $gap - 1e-9} {
                error "placement: split column $pd/$nd needs its P pad ([lindex $pads 0 1]) at least $gap um above its N pad ([lindex $pads 1 1])"
            }
        }
        # a track may carry a group tag (t2:a): pads of one net with different tags get
        # separate wires (they are joined another way, e.g. on Metal3)
        set pads [lmap pd_ $pads {list [lindex $pd_ 0] [mezadd::template::y [lindex [split [lindex $pd_ 1] :] 0]] \
            [lindex $pd_ 2] [lindex [split [lindex $pd_ 1] :] 1]}]
        lappend cols [dict create P $pd N $nd pads $pads gate [lindex $pads 0 0] ty [lindex $pads 0 1]]
    }
    dict for {d dv} $devs {
        if {![dict exists $used $d]} { error "placement: device $d of the netlist is not placed" }
        if {[dict get $used $d] > 1} { error "placement: device $d placed twice" }
    }
    set nc [llength $cols]
    # rows: orientation and sharing
    set rows [dict create]
    foreach row {p n} key {P N} {
        set entries {}
        for {set k 0} {$k < $nc} {incr k} {
            set d [dict get [lindex $cols $k] $key]
            if {$d ne "-"} { lappend entries [list $k $d] }
        }
        set ents {}
        set prevsh 0
        foreach e [orient_row $devs $entries $breaks $hints] {
            lassign $e k dev left right sh
            set lk [expr {$prevsh ? [dict get [lindex $ents end] rkind] : "end"}]
            set rk [expr {$sh ? [JunctionKind $devs $right] : "end"}]
            lappend ents [dict create k $k dev $dev left $left right $right lkind $lk rkind $rk \
                w [dict get $devs $dev w]]
            set prevsh $sh
        }
        dict set rows $row $ents
    }
    # per column boundary (k-1 | k): the diffusion need of each row. A device narrower
    # than a contact (Cnt.a + 2 Cnt.c) gets a dogbone: its contacts sit on wider diffusion
    # that keeps Gat.d from the gate, so its contacted ends and junctions grow.
    set endd [expr {[$R Cnt.f] + [$R Cnt.a] + [$R Cnt.c]}]
    set cneed [expr {[$R Cnt.a] + 2 * [$R Cnt.c]}]
    set endw [expr {max($endd, [$R Gat.d] + $cneed)}]
    set cw [expr {max(2 * [$R Cnt.f] + [$R Cnt.a], 2 * [$R Gat.d] + $cneed)}]
    set base [dict create end $endd c [expr {2 * [$R Cnt.f] + [$R Cnt.a]}] u [$R Gat.b] cw $cw endw $endw]
    set brk [expr {2 * $endd + [$R Act.b]}]
    dict for {row ents} $rows {
        set n [llength $ents]
        for {set i 0} {$i < $n} {incr i} {
            set e [lindex $ents $i]
            set nar [expr {[dict get $e w] < $cneed - 1e-9}]
            dict set e el [expr {$nar ? $endw : $endd}]
            dict set e er [expr {$nar ? $endw : $endd}]
            dict set e narrow $nar
            lset ents $i $e
        }
        dict set rows $row $ents
    }
    # where both rows end at the same column side, both ends take the longer length so
    # their contacts line up (a P/N strap can join them)
    foreach side {l r} key {el er} kind {lkind rkind} {
        for {set k 0} {$k < $nc} {incr k} {
            set len 0.0; set hits {}
            dict for {row ents} $rows {
                set i [lsearch -exact -index 1 [lmap e $ents {list k [dict get $e k]}] $k]
                if {$i >= 0 && [dict get [lindex $ents $i] $kind] eq "end"} {
                    lappend hits $row $i
                    set len [expr {max($len, [dict get [lindex $ents $i] $key])}]
                }
            }
            if {[llength $hits] == 4} {
                foreach {row i} $hits {
                    set ents [dict get $rows $row]
                    set e [lindex $ents $i]; dict set e $key $len; lset ents $i $e
                    dict set rows $row $ents
                }
            }
        }
    }
    set need [lrepeat $nc 0.0]
    dict for {row ents} $rows {
        set prev ""
        foreach e $ents {
            set k [dict get $e k]
            if {$prev ne "" && [dict get $prev k] == $k - 1} {
                set rk [dict get $prev rkind]
                if {$rk eq "end"} {
                    set b [expr {[dict get $prev er] + [$R Act.b] + [dict get $e el]}]
                } elseif {$rk eq "c" && ([dict get $prev narrow] || [dict get $e narrow])} {
                    set b $cw
                } else {
                    set b [dict get $base $rk]
                }
                lset need $k [expr {max([lindex $need $k], $b)}]
            }
            set prev $e
        }
    }
    # pad shift: left, centred or right on the gate; dynamic programme for least width
    set pad [expr {[$R Cnt.a] + 2 * [$R Cnt.d]}]
    set over [expr {$pad - $L}]
    set gb [$R Gat.b]
    set opts [list [list $over 0.0] [list [expr {$over / 2.0}] [expr {$over / 2.0}]] [list 0.0 $over]]
    set cost {}; set from {}
    for {set k 0} {$k < $nc} {incr k} {
        set col [lindex $cols $k]
        set row {}; set arg {}
        foreach o $opts {
            if {$k == 0} { lappend row 0.0; lappend arg 0; continue }
            set prev [lindex $cols $k-1]
            set close [PadsClose $prev $col]
            set best ""; set bi 0; set j 0
            foreach po $opts pc [lindex $cost $k-1] {
                set c [expr {$pc + [JunctionSpace [lindex $need $k] [lindex $po 1] [lindex $o 0] $close]}]
                if {$best eq "" || $c < $best - 1e-9} { set best $c; set bi $j }
                incr j
            }
            lappend row $best; lappend arg $bi
        }
        lappend cost $row; lappend from $arg
    }
    set o [lsearch -exact [lindex $cost end] [tcl::mathfunc::min {*}[lindex $cost end]]]
    for {set k [expr {$nc - 1}]} {$k >= 0} {incr k -1} {
        set col [lindex $cols $k]
        lassign [lindex $opts $o] ol or
        dict set col ol $ol; dict set col or $or
        lset cols $k $col
        set o [lindex $from $k $o]
    }
    # x positions: adjacent spacing, then row ends that skip empty columns, then the edge
    set edge [mezadd::template::get edge]
    set xs {}
    for {set k 0} {$k < $nc} {incr k} {
        set col [lindex $cols $k]
        if {$k == 0} {
            set x [expr {$edge + max($endd, [dict get $col ol] + $gb / 2.0)}]
        } else {
            set prev [lindex $cols $k-1]
            set close [PadsClose $prev $col]
            set x [expr {[lindex $xs end] + $L + [JunctionSpace [lindex $need $k] [dict get $prev or] [dict get $col ol] $close]}]
        }
        dict for {row ents} $rows {
            set prev ""
            foreach e $ents {
                if {[dict get $e k] == $k} {
                    if {$prev eq ""} {
                        set x [expr {max($x, $edge + [dict get $e el])}]
                    } elseif {[dict get $prev rkind] eq "end"} {
                        set x [expr {max($x, [lindex $xs [dict get $prev k]] + $L + [dict get $prev er] + [$R Act.b] + [dict get $e el])}]
                    }
                    break
                }
                set prev $e
            }
        }
        lappend xs [snap $x]
    }
    # snap requested contacts onto the Metal2 grid, left to right: widen the boundary
    # just left of each one (the largest column index whose shift moves the contact
    # by the full amount and leaves the contacts snapped before it in place)
    dict set S rows $rows
    dict set S base $base
    set pitch [mezadd::template::get m2_pitch]
    set off [mezadd::template::get m2_offset]
    set done {}
    foreach ref [dict get $place snap] {
        set_xrefs $cols $xs
        set xr [X $ref]
        set shift [snap [expr {(ceil(($xr - $off) / $pitch - 1e-9) * $pitch + $off) - $xr}]]
        if {$shift == 0} { lappend done $ref; continue }
        set before [lmap d $done {X $d}]
        set ok 0
        for {set m [expr {$nc - 1}]} {$m >= 0 && !$ok} {incr m -1} {
            set trial $xs
            for {set k $m} {$k < $nc} {incr k} { lset trial $k [snap [expr {[lindex $trial $k] + $shift}]] }
            set_xrefs $cols $trial
            if {abs([X $ref] - $xr - $shift) < 1e-6 && [lmap d $done {X $d}] eq $before} {
                set xs $trial; set ok 1
            }
        }
        if {!$ok} { error "placement: cannot put $ref on the Metal2 grid without moving an earlier pin" }
        dict set S snapped [expr {[dict get $S snapped] + $shift}]
        lappend done $ref
    }
    for {set k 0} {$k < $nc} {incr k} {
        set col [lindex $cols $k]; dict set col x [lindex $xs $k]; lset cols $k $col
    }
    dict set S cols $cols
    set_xrefs $cols $xs
}

# Do any poly pads of two neighbouring columns come within Gat.b of each other in y?
proc mezadd::layout::PadsClose {a b} {
    set R mezadd::rule::get
    set lim [expr {[$R Cnt.a] + 2 * [$R Cnt.d] + [$R Gat.b]}]
    foreach pa [dict get $a pads] {
        foreach pb [dict get $b pads] {
            if {abs([lindex $pa 1] - [lindex $pb 1]) < $lim - 1e-9} { return 1 }
        }
    }
    return 0
}

# Gate-to-gate space at a boundary: the rows' diffusion need (base), and each poly
# pad (overhangs oa from the left gate, ob from the right) kept Gat.b from the other
# gate and, when the pads are on neighbouring tracks, from each other.
proc mezadd::layout::JunctionSpace {base oa ob close} {
    set gb [mezadd::rule::get Gat.b]
    set s [expr {max($base, $oa + $gb, $ob + $gb)}]
    if {$close} { set s [expr {max($s, $oa + $ob + $gb)}] }
    return $s
}

# Named x positions: c<k> (gate centre), and per row pl<k> pr<k> nl<k> nr<k> (contact
# left / right of column k); l<k> / r<k> name the position both rows agree on.
proc mezadd::layout::set_xrefs {cols xs} {
    variable S
    set R mezadd::rule::get
    set L [$R Lmin]
    set endc [expr {[$R Cnt.f] + [$R Cnt.a] / 2.0}]
    dict set S xref {}
    set nc [llength $xs]
    for {set k 0} {$k < $nc} {incr k} {
        dict set S xref c[expr {$k + 1}] [snap [expr {[lindex $xs $k] + $L / 2.0}]]
    }
    dict for {row ents} [dict get $S rows] {
        foreach e $ents {
            set k [dict get $e k]; set i [expr {$k + 1}]
            set x [lindex $xs $k]
            if {[dict get $e lkind] eq "end"} {
                set lx [expr {$x - [dict get $e el] + [$R Cnt.c] + [$R Cnt.a] / 2.0}]
            } else {
                set lx [expr {([lindex $xs $k-1] + $L + $x) / 2.0}]
            }
            if {[dict get $e rkind] eq "end"} {
                set rx [expr {$x + $L + [dict get $e er] - [$R Cnt.c] - [$R Cnt.a] / 2.0}]
            } else {
                set rx [expr {($x + $L + [lindex $xs $k+1]) / 2.0}]
            }
            dict set S xref $row$i-l [snap $lx]
            dict set S xref $row$i-r [snap $rx]
            dict set S xref ${row}l$i [snap $lx]
            dict set S xref ${row}r$i [snap $rx]
        }
    }
    # plain l<k>/r<k>: the rows' common value, or the only row's
    for {set i 1} {$i <= $nc} {incr i} {
        foreach side {l r} {
            set vals {}
            foreach row {p n} {
                if {[dict exists $S xref $row$side$i]} { lappend vals [dict get $S xref $row$side$i] }
            }
            set vals [lsort -unique -real $vals]
            dict set S xref $side$i [expr {[llength $vals] == 1 ? [lindex $vals 0] : "ambiguous"}]
        }
    }
    foreach k [dict keys [dict get $S xref] *-?] { dict unset S xref $k }
    if {[dict get $S orig] ne ""} { RemapXrefs }
}

# With fingers, the x references of the routes (original columns) from the expanded ones:
# c<k> is the first finger's gate; pl<k>/pr<k>/nl<k>/nr<k> the leftmost / rightmost contact in
# the column's span that carries the net the unfingered device had on that side.
proc mezadd::layout::RemapXrefs {} {
    variable S
    set ex [dict get $S xref]
    set nets [dict create]
    dict for {row ents} [dict get $S rows] {
        foreach e $ents {
            set i [expr {[dict get $e k] + 1}]
            dict set nets $row$i-l [dict get $e left]; dict set nets $row$i-r [dict get $e right]
        }
    }
    set new [dict create]
    dict for {o span} [dict get $S orig] {
        lassign $span a b
        dict set new c$o [dict get $ex c$a]
        foreach row {p n} {
            if {![dict exists $S orignets $row$o]} continue
            lassign [dict get $S orignets $row$o] want_l want_r
            # the row's contacts in the span, left to right: {x net}
            set cs {}
            for {set i $a} {$i <= $b} {incr i} {
                if {![dict exists $ex ${row}l$i]} continue
                lappend cs [list [dict get $ex ${row}l$i] [dict get $nets $row$i-l]] \
                           [list [dict get $ex ${row}r$i] [dict get $nets $row$i-r]]
            }
            set lx [lsearch -inline -index 1 $cs $want_l]
            set rx [lindex [lsearch -all -inline -index 1 $cs $want_r] end]
            if {$lx eq "" || $rx eq ""} { error "placement: column $o ($row row) lost its $want_l/$want_r contact to fingers" }
            dict set new ${row}l$o [lindex $lx 0]; dict set new ${row}r$o [lindex $rx 0]
        }
        foreach side {l r} {
            set vals [lsort -unique -real [lmap row {p n} {
                if {![dict exists $new $row$side$o]} continue; dict get $new $row$side$o }]]
            dict set new $side$o [expr {[llength $vals] == 1 ? [lindex $vals 0] : "ambiguous"}]
        }
    }
    dict set S xref_ex $ex
    dict set S xref $new
}

# Metal2 jumpers over the row joining the contacts a fingered device's net (its non-rail
# terminal) has among its fingers. Returns route items {jumper NET row x0 x1}.
proc mezadd::layout::FingerJumpers {} {
    variable S
    if {[dict get $S orig] eq ""} { return {} }
    set ex [dict get $S xref_ex]
    set out {}
    dict for {row ents} [dict get $S rows] {
        set rail [expr {$row eq "p" ? "VDD" : "VSS"}]
        set groups [dict create]
        foreach e $ents {
            if {![regexp {^(.*)\.([0-9]+)$} [dict get $e dev] -> b]} continue
            if {$b ni [dict get $S fingered]} continue
            set i [expr {[dict get $e k] + 1}]
            foreach side {l r} net [list [dict get $e left] [dict get $e right]] {
                if {$net ne $rail} { dict lappend groups $b $net [dict get $ex $row$side$i] }
            }
        }
        dict for {b pts} $groups {
            set net [lindex $pts 0]
            set xs [lsort -unique -real [lmap {n x} $pts {set x}]]
            foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] { lappend out [list jumper $net $row $x0 $x1] }
        }
    }
    return $out
}

# Diffusion, gates, row contacts and rail straps of both rows; poly of every column.
proc mezadd::layout::draw_rows {} {
    variable S
    set R mezadd::rule::get
    set L [$R Lmin]
    set cs [$R Cnt.a]; set ce [$R Cnt.c]
    set need [expr {$cs + 2 * $ce}]
    set nb [mezadd::template::get nrow_bot]; set pt [mezadd::template::get prow_top]
    set nmax [expr {[mezadd::template::get nrow_topmax] - $nb}]
    set pmax [expr {$pt - [mezadd::template::get prow_botmin]}]
    set cols [dict get $S cols]
    dict set S cont {}; dict set S cnet {}
    set xmax 0.0
    dict for {row ents} [dict get $S rows] {
        set fet [expr {$row eq "n" ? "nfet" : "pfet"}]
        set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
        set max [expr {$row eq "n" ? $nmax : $pmax}]
        set ne [llength $ents]
        for {set i 0} {$i < $ne} {incr i} {
            set e [lindex $ents $i]
            set k [dict get $e k]; set x [dict get [lindex $cols $k] x]
            set w [dict get $e w]; set dev [dict get $e dev]
            if {$w > $max + 1e-9} {
                error "size vector: $dev W=$w um does not fit the slice template (row limit $max um)"
            }
            lassign [RowSpan $row $w] y0 y1
            rect $fet $x $y0 [expr {$x + $L}] $y1
            set spans {}
            if {[dict get $e lkind] eq "end"} {
                lappend spans [list [expr {$x - [dict get $e el]}] $x $w [dict get $e left] ${row}l[expr {$k + 1}] 1 $w $w]
            }
            if {[dict get $e rkind] eq "end"} {
                set xe [expr {$x + $L + [dict get $e er]}]
                lappend spans [list [expr {$x + $L}] $xe $w [dict get $e right] ${row}r[expr {$k + 1}] 1 $w $w]
                set xmax [expr {max($xmax, $xe)}]
                if {$i == $ne - 1} { dict lappend S right_end [list $diff $xe $y0 $y1] }
            } else {
                set nx [lindex $ents $i+1]
                set wj [expr {max($w, [dict get $nx w])}]
                lappend spans [list [expr {$x + $L}] [dict get [lindex $cols $k+1] x] $wj [dict get $e right] \
                    ${row}r[expr {$k + 1}] [expr {[dict get $e rkind] eq "c"}] $w [dict get $nx w]]
            }
            foreach sp $spans {
                lassign $sp xa xb wj net ref contacted wl wr
                # the part both neighbours share, then the wider one's extra height kept
                # Gat.d clear of the narrower gate
                set wc [expr {min($wl, $wr)}]
                lassign [RowSpan $row $wc] ya yb
                rect $diff $xa $ya $xb $yb
                if {$wl > $wr + 1e-9} {
                    lassign [RowSpan $row $wl] ta tb
                    rect $diff $xa $ta [expr {$xb - [$R Gat.d]}] $tb
                } elseif {$wr > $wl + 1e-9} {
                    lassign [RowSpan $row $wr] ta tb
                    rect $diff [expr {$xa + [$R Gat.d]}] $ta $xb $tb
                }
                set wj $wc
                if {!$contacted} { continue }
                if {$wj < $need - 1e-9} {
                    # dogbone: contact diffusion Gat.d clear of the gates it does not belong to
                    set gd [$R Gat.d]
                    if {[string index $ref 1] eq "l"} {
                        set da $xa; set db [expr {$xb - $gd}]
                    } elseif {[dict get $e rkind] eq "end"} {
                        set da [expr {$xa + $gd}]; set db $xb
                    } else {
                        set da [expr {$xa + $gd}]; set db [expr {$xb - $gd}]
                    }
                    if {$db - $da < $need - 1e-9} { error "layout: no room for the dogbone contact at $ref" }
                    lassign [RowSpan $row $need] ya yb
                    rect $diff $da $ya $db $yb
                    set wj $need
                }
                set xc [XEx $ref]
                if {$row eq "n"} {
                    set yc [expr {min(($ya + $yb) / 2.0, [mezadd::template::get ncont_max])}]
                } else {
                    set yc [expr {max(($ya + $yb) / 2.0, [mezadd::template::get pcont_min])}]
                }
                if {$yc - $cs / 2.0 - $ce < $ya - 1e-9 || $yc + $cs / 2.0 + $ce > $yb + 1e-9} {
                    error "size vector: W=$wj um at $ref leaves no room for the contact"
                }
                set yc [snap $yc]
                dict set S cont $row,[snap $xc] $yc
                dict set S cnet $row,[snap $xc] $net
                square [expr {$row eq "n" ? "ndc" : "pdc"}] $xc $yc $cs
                set hy [expr {$cs / 2.0 + [$R M1.c1]}]
                set hx [expr {[$R M1.a] / 2.0}]
                rect metal1 [expr {$xc - $hx}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]
                if {$net ni {VDD VSS}} { ContactPad $row $xc $yc }
                if {$net eq "VSS"} {
                    rect metal1 [expr {$xc - $hx}] 0 [expr {$xc + $hx}] $yc
                } elseif {$net eq "VDD"} {
                    rect metal1 [expr {$xc - $hx}] $yc [expr {$xc + $hx}] [mezadd::template::get H]
                }
            }
        }
    }
    # poly: full height where both rows have a device, else from the row to the pad
    set gc [$R Gat.c]
    set ph [expr {([$R Cnt.a] + 2 * [$R Cnt.d]) / 2.0}]
    foreach col $cols {
        set x [dict get $col x]
        foreach pad [dict get $col pads] {
            lassign $pad net y rows
            set y0 [expr {[string match *n* $rows] ? $nb - $gc : $y - $ph}]
            set y1 [expr {[string match *p* $rows] ? $pt + $gc : $y + $ph}]
            rect poly $x $y0 [expr {$x + $L}] $y1
        }
    }
    dict set S xmax $xmax
}

# Metal1 landing of a row contact that is not on a rail: wide enough for a Via1 and
# long enough for the Metal1 minimum area, kept M1.b from the rail and the channel.
proc mezadd::layout::ContactPad {row xc yc} {
    set R mezadd::rule::get
    set w [expr {[$R V1.a] + 2 * 0.01}]
    set h [snap [expr {ceil(0.09 / $w / 0.005) * 0.005 + 0.01}]]
    if {$row eq "n"} {
        set lo [expr {[mezadd::template::get rail_hw] + [$R M1.b]}]
        set hi [expr {[mezadd::template::y t1] - $w / 2.0 - [$R M1.b]}]
    } else {
        set lo [expr {[mezadd::template::y t4] + $w / 2.0 + [$R M1.b]}]
        set hi [expr {[mezadd::template::get H] - [mezadd::template::get rail_hw] - [$R M1.b]}]
    }
    set y0 [expr {$yc - $h / 2.0}]
    if {$y0 + $h > $hi} { set y0 [expr {$hi - $h}] }
    if {$y0 < $lo} { set y0 $lo }
    rect metal1 [expr {$xc - $w / 2.0}] $y0 [expr {$xc + $w / 2.0}] [expr {min($y0 + $h, $hi)}]
}

# y span of a diffusion of width w in row n or p.
proc mezadd::layout::RowSpan {row w} {
    if {$row eq "n"} {
        set b [mezadd::template::get nrow_bot]
        return [list $b [expr {$b + $w}]]
    }
    set t [mezadd::template::get prow_top]
    return [list [expr {$t - $w}] $t]
}

# Poly contacts on each gate's track and the Metal1 track wires.
proc mezadd::layout::draw_tracks {} {
    variable S
    set R mezadd::rule::get
    set L [$R Lmin]
    set cs [$R Cnt.a]
    set pad [expr {$cs + 2 * [$R Cnt.d]}]
    set hx [expr {$cs / 2.0 + [$R M1.c1]}]
    foreach col [dict get $S cols] {
        set x [dict get $col x]
        set px0 [expr {$x - [dict get $col ol]}]
        set px1 [expr {$x + $L + [dict get $col or]}]
        set pcx [expr {($px0 + $px1) / 2.0}]
        foreach p [dict get $col pads] {
            lassign $p net y - tag
            rect poly $px0 [expr {$y - $pad / 2.0}] $px1 [expr {$y + $pad / 2.0}]
            square pc $pcx $y $cs
            AddPoint $net $pcx $y $tag
        }
    }
    set hw [expr {[$R M1.a] / 2.0}]
    # raw extent of every (net, track, tag) group
    set raw [dict create]
    dict for {key pts} [dict get $S points] {
        dict set raw $key [list [tcl::mathfunc::min {*}[lmap p $pts {expr {[lindex $p 0] - [lindex $p 1]}}]] \
            [tcl::mathfunc::max {*}[lmap p $pts {expr {[lindex $p 0] + [lindex $p 1]}}]]]
    }
    # a short group is stretched to the Metal1 minimum area, centred or to whichever side
    # stays M1.b clear of the other groups on its track
    set minl [expr {ceil(0.09 / [$R M1.a] / 0.01) * 0.01}]
    set spans {}
    dict for {key ext} $raw {
        lassign $key net y
        lassign $ext x0 x1
        if {$x1 - $x0 < $minl} {
            set c [expr {($x0 + $x1) / 2.0}]
            set cands [list [list [expr {$c - $minl / 2.0}] [expr {$c + $minl / 2.0}]] \
                [list $x0 [expr {$x0 + $minl}]] [list [expr {$x1 - $minl}] $x1]]
            set pick [lindex $cands 0]
            foreach cand $cands {
                lassign $cand a b
                set ok 1
                dict for {k2 e2} $raw {
                    if {$k2 eq $key || [lindex $k2 1] != $y} { continue }
                    lassign $e2 c0 c1
                    if {$a < $c1 + [$R M1.b] && $c0 < $b + [$R M1.b]} { set ok 0 }
                }
                if {$ok} { set pick $cand; break }
            }
            lassign $pick x0 x1
        }
        foreach o [dict keys $spans] {
            lassign [dict get $spans $o] ot ox0 ox1
            if {$ot != $y} { continue }
            if {$x0 < $ox1 + [$R M1.b] && $ox0 < $x1 + [$R M1.b]} {
                error "placement: nets [lindex $o 0] and $net overlap on the track at y=$y (x [format %.3f $ox0]-[format %.3f $ox1] and [format %.3f $x0]-[format %.3f $x1])"
            }
        }
        dict set spans $key [list $y $x0 $x1]
        rect metal1 $x0 [expr {$y - $hw}] $x1 [expr {$y + $hw}]
    }
}

# Via1 with its landings. On a track the Metal1 landing runs along the track.
proc mezadd::layout::via {net x y ontrack {m2dir v}} {
    set R mezadd::rule::get
    set v [expr {[$R V1.a] + 2 * 0.005}]
    square via1 $x $y $v
    set a [expr {$v / 2.0 + 0.005}]; set b [expr {$v / 2.0 + 0.045}]
    if {$ontrack} {
        rect metal1 [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
    } else {
        rect metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    }
    if {$m2dir eq "h"} {
        rect metal2 [expr {$x - $b}] [expr {$y - $v / 2.0}] [expr {$x + $b}] [expr {$y + $v / 2.0}]
    } else {
        rect metal2 [expr {$x - $v / 2.0}] [expr {$y - $b}] [expr {$x + $v / 2.0}] [expr {$y + $b}]
    }
}

# Via2 with its Metal2 and Metal3 landings (m2dir/m3dir: v or h = the long side).
proc mezadd::layout::via2 {net x y {m2dir v} {m3dir h}} {
    set v 0.20
    square via2 $x $y $v
    set a [expr {$v / 2.0}]; set b [expr {$v / 2.0 + 0.045}]
    foreach layer {metal2 metal3} dir [list $m2dir $m3dir] {
        if {$dir eq "h"} {
            rect $layer [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
        } else {
            rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
        }
    }
}

# A straight wire of the given layer and width from (x0,y0) to (x1,y1).
proc mezadd::layout::wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    if {$x0 != $x1 && $y0 != $y1} { error "placement: wire ($x0,$y0)-($x1,$y1) is not straight" }
    rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] \
        [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
}

# Remember an x where a net's track wire must reach (a poly contact or a via).
proc mezadd::layout::AddPoint {net x y {tag ""} {half 0.13}} {
    variable S
    set pts [dict get $S points]
    dict lappend pts [list $net [snap $y] $tag] [list $x $half]
    dict set S points $pts
}

# Is a y reference a channel track?
proc mezadd::layout::IsTrack {ref} {
    return [regexp {^t[1-4]$} $ref]
}

# Check that a via at a row contact lands on the contact of that net.
proc mezadd::layout::CheckContact {net x yref} {
    variable S
    if {$yref ni {n p}} { return }
    set key $yref,[snap $x]
    if {![dict exists $S cnet $key]} { error "placement: no $yref-row contact at x=$x for $net" }
    if {[dict get $S cnet $key] ne $net} {
        error "placement: via for $net lands on the [dict get $S cnet $key] contact at $yref-row x=$x"
    }
}

# Draw one route item (see the file header).
proc mezadd::layout::route {item} {
    variable S
    set R mezadd::rule::get
    set args [lassign $item kind net]
    switch -- $kind {
        via {
            lassign $args xr yr m2dir
            set tag [lindex [split $yr :] 1]; set yr [lindex [split $yr :] 0]
            # at a row contact the Metal2 landing runs along the row, keeping clear of the
            # rails' keep-out
            if {$m2dir eq ""} { set m2dir [expr {$yr in {n p} ? "h" : "v"}] }
            set x [X $xr]
            CheckContact $net $x $yr
            via $net $x [Y $yr $x] [IsTrack $yr] $m2dir
            if {[IsTrack $yr]} { AddPoint $net $x [Y $yr] $tag 0.145 }
        }
        via2 {
            lassign $args xr yr m2dir m3dir
            if {$m2dir eq ""} { set m2dir v }
            if {$m3dir eq ""} { set m3dir h }
            set yr [lindex [split $yr :] 0]
            set x [X $xr]
            via2 $net $x [Y $yr $x] $m2dir $m3dir
        }
        stack {
            # {stack NET x y1 y3}: Via1 at (x,y1) and Via2 at (x,y3) joined by a Metal2
            # piece of at least the Metal2 minimum area
            lassign $args xr y1r y3r
            set tag [lindex [split $y1r :] 1]; set y1r [lindex [split $y1r :] 0]
            set x [X $xr]; set y1 [Y $y1r $x]; set y3 [Y $y3r $x]
            via $net $x $y1 [IsTrack $y1r] v
            if {[IsTrack $y1r]} { AddPoint $net $x $y1 $tag 0.145 }
            via2 $net $x $y3 v h
            set lo [expr {min($y1, $y3) - 0.145}]; set hi [expr {max($y1, $y3) + 0.145}]
            set h [expr {max($hi - $lo, 0.48)}]
            set w [expr {max([$R M2.a], ceil(0.144 / $h / 0.01) * 0.01)}]
            # grown upward from the lower via, away from the keep-out over the VSS rail
            rect metal2 [expr {$x - $w / 2.0}] $lo [expr {$x + $w / 2.0}] [expr {$lo + $h}]
        }
        m1 - m2 - m3 {
            lassign $args xa ya xb yb
            set ya [lindex [split $ya :] 0]; set yb [lindex [split $yb :] 0]
            set x0 [X $xa]; set x1 [X $xb]
            set layer [dict get {m1 metal1 m2 metal2 m3 metal3} $kind]
            set w [expr {$kind eq "m1" ? [$R M1.a] : [$R M2.a]}]
            wire $layer $w $x0 [Y $ya $x0] $x1 [Y $yb $x1]
        }
        strap {
            lassign $args xr
            set x [X $xr]
            CheckContact $net $x n; CheckContact $net $x p
            set yn [Y n $x]; set yp [Y p $x]
            via $net $x $yn 0 h; via $net $x $yp 0 h
            wire metal2 [$R M2.a] $x $yn $x $yp
        }
        jumper {
            lassign $args row xa xb
            set x0 [X $xa]; set x1 [X $xb]
            CheckContact $net $x0 $row; CheckContact $net $x1 $row
            set y [Y $row $x0]
            if {[Y $row $x1] != $y} { error "placement: jumper $net ends at different heights" }
            via $net $x0 $y 0 h; via $net $x1 $y 0 h
            wire metal2 [$R M2.a] $x0 $y $x1 $y
        }
        default { error "placement: unknown route kind '$kind'" }
    }
}

# The carry track of one variant: routes and pins. CIN and COUT are two Metal2 stubs on the
# carry track, one in each half of the slice, kept clear of the rails' span (keep_lo/keep_hi):
# nothing a power grid drops on a rail, and nothing in the next row, can touch them. Each stub
# joins its net through a Metal3 carry lane (cl_lo for the lower stub, cl_hi for the upper).
# In a stack the router (or flow/stack.tcl) joins COUT to the next bit's CIN across the rail.
#   carry    dict track cout cin_low cin_high (x refs; cin_* are {x y}: the end of CIN's
#            riser, with a Via1 there when y is a track or a row contact)
#   variant  even: CIN stub low, COUT stub high; odd: the reverse
proc mezadd::layout::CarryRoutes {carry variant} {
    foreach k {track cout cin_low cin_high} {
        if {![dict exists $carry $k]} { error "placement: carry has no '$k'" }
    }
    set t [dict get $carry track]; set co [dict get $carry cout]
    # the carry's two nets: CIN and COUT, or a bit of an inverting chain's (CIN COUT_N, CIN_N COUT)
    lassign [expr {[dict exists $carry nets] ? [dict get $carry nets] : {CIN COUT}}] CIN COUT
    set cin [dict get $carry [expr {$variant eq "even" ? "cin_low" : "cin_high"}]]
    lassign $cin cx cy
    # the template's lanes, or the Metal3 tracks a topology names (carry: lanes {LO HI})
    lassign [expr {[dict exists $carry lanes] ? [dict get $carry lanes] : {cl_lo cl_hi}}] llo lhi
    foreach l [list $llo $lhi] {
        set y [Y $l]
        if {$y < [mezadd::template::get keep_lo] + 0.1 || $y > [mezadd::template::get keep_hi] - 0.1} {
            error "placement: carry lane at y=$y enters the rails' keep-out"
        }
    }
    set lane [expr {$variant eq "even" ? $llo : $lhi}]
    set olane [expr {$variant eq "even" ? $lhi : $llo}]
    set row [expr {$variant eq "even" ? "p" : "n"}]
    set routes [concat [Lane $CIN $t $cx $lane] [list [list m2 $CIN $cx $lane $cx $cy]] \
        [list [list m2 $COUT $co $row $co $olane]] [Lane $COUT $co $t $olane]]
    if {[IsTrack [lindex [split $cy :] 0]] || $cy in {n p}} { lappend routes [list via $CIN $cx $cy] }
    lassign [CarryStubs [Y $llo] [Y $lhi]] lo hi
    if {$variant eq "even"} {
        set pins [list [list $CIN $t {*}$lo input] [list $COUT $t {*}$hi output]]
    } else {
        set pins [list [list $COUT $t {*}$lo output] [list $CIN $t {*}$hi input]]
    }
    return [list $routes $pins]
}

# Routes of NET along Metal3 lane LANE from x ref XA to XB, with a Via2 at each end (none
# when both ends are the same x: the Metal2 then runs straight).
# A lane shorter than the Metal3 minimum area allows is lengthened to the right.
proc mezadd::layout::Lane {net xa xb lane} {
    set x0 [X $xa]; set x1 [X $xb]
    if {abs($x0 - $x1) < 1e-6} { return {} }
    set out [list [list via2 $net $xa $lane] [list m3 $net $xa $lane $xb $lane] [list via2 $net $xb $lane]]
    # the Metal3 reaches a Via2 landing (0.145) past each end: |dx| + 0.29 long; a shorter
    # lane runs on to the right, where the wire ends M3.a/2 past its end
    set minlen [expr {ceil(0.144 / [mezadd::rule::get M2.a] / 0.005) * 0.005}]
    if {abs($x0 - $x1) + 0.29 < $minlen} {
        set lo [expr {min($x0, $x1)}]
        lappend out [list m3 $net $lo $lane [snap [expr {$lo - 0.145 + $minlen - 0.1}]] $lane]
    }
    return $out
}

# y spans {y0 y1} of the lower and upper carry stubs: from the keep-out edge past the lanes'
# (at ylo, yhi) Via2 landings, at least the Metal2 minimum area long.
proc mezadd::layout::CarryStubs {ylo yhi} {
    set T mezadd::template::get
    set minlen [expr {ceil(0.144 / [mezadd::rule::get M2.a] / 0.005) * 0.005}]
    set lo [$T keep_lo]; set hi [$T keep_hi]
    set lo1 [snap [expr {max($ylo + 0.145, $lo + $minlen)}]]
    set hi0 [snap [expr {min($yhi - 0.145, $hi - $minlen)}]]
    return [list [list $lo $lo1] [list $hi0 $hi]]
}

# Rails, taps and well: the same in every slice.
proc mezadd::layout::draw_frame {W} {
    set R mezadd::rule::get
    set H [mezadd::template::get H]
    set rh [mezadd::template::get rail_hw]
    set th [mezadd::template::get tap_hw]
    set nx [mezadd::template::get nwell_x]
    rect metal1 0 [expr {-$rh}] $W $rh
    rect metal1 0 [expr {$H - $rh}] $W [expr {$H + $rh}]
    rect psd 0 [expr {-$th}] $W $th
    rect nsd 0 [expr {$H - $th}] $W [expr {$H + $th}]
    set sw [mezadd::template::get site_w]
    for {set x [expr {$sw / 2.0}]} {$x < $W} {set x [expr {$x + $sw}]} {
        square psc $x 0 [$R Cnt.a]
        square nsc $x $H [$R Cnt.a]
    }
    rect nwell [expr {-$nx}] [mezadd::template::get nwell_bot] [expr {$W + $nx}] [mezadd::template::get nwell_top]
}

# Metal2 pin stubs and their labels.
proc mezadd::layout::draw_pins {pins} {
    variable S
    set R mezadd::rule::get
    foreach p $pins {
        if {[lindex $p 1] eq "m3"} {
            # {NAME m3 x0 x1 y class}: a horizontal Metal3 pin (the domino clock)
            lassign $p name - xa xb yr class
            set x0 [X $xa]; set x1 [X $xb]; set y [Y $yr]
            set h [expr {[$R M2.a] / 2.0}]
            rect metal3 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
            dict lappend S pins [list $name $class metal3 [snap $x0] [snap [expr {$y - $h}]] [snap $x1] [snap [expr {$y + $h}]]]
            continue
        }
        lassign $p name xr ya yb class
        set x [X $xr]
        set y0 [Y $ya $x]; set y1 [Y $yb $x]
        set h [expr {[$R M2.a] / 2.0}]
        rect metal2 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
        dict lappend S pins [list $name $class metal2 [snap [expr {$x - $h}]] [snap $y0] [snap [expr {$x + $h}]] [snap $y1]]
    }
}

# The widest device one finger may be in each row (um): dict model -> limit.
proc mezadd::layout::row_limits {} {
    set t mezadd::template::get
    return [dict create sg13_lv_nmos [expr {[$t nrow_topmax] - [$t nrow_bot]}] \
                        sg13_lv_pmos [expr {[$t prow_top] - [$t prow_botmin]}]]
}

# The largest width a size vector may ask for (um): fingers times the larger row limit.
proc mezadd::layout::max_width {} {
    return [expr {$mezadd::netlist::max_fingers * [tcl::mathfunc::max {*}[dict values [row_limits]]]}]
}

# Build one slice.
#   cell     topology name (cells/<cell>/)
#   vector   size vector (see cells/<cell>/sizes.tcl)
#   variant  even or odd: which half of the carry track is CIN (see README)
# Returns dict: cell variant vector width sites rects pins xref.
proc mezadd::layout::build {cell vector {variant even}} {
    variable S
    if {$variant ni {even odd}} { error "variant must be even or odd, not '$variant'" }
    lassign [mezadd::netlist::sized $cell $vector [max_width] [row_limits]] sim
    set devs [read_devices $sim $cell]
    set place [read_place $cell [Fingers $devs]]
    set S [dict create rects {} pins {} points {} right_end {} snapped 0.0 tracks [dict get $place tracks]]
    place_columns $devs $place
    draw_rows
    set vroutes [dict get $place $variant]
    set vpins [dict get $place ${variant}_pins]
    if {[dict get $place carry] ne ""} {
        lassign [CarryRoutes [dict get $place carry] $variant] vroutes vpins
    }
    foreach item [concat [dict get $place routes] $vroutes [FingerJumpers]] { route $item }
    draw_tracks
    # the slice ends half a diffusion space past the last diffusion, and half a Metal2 (Metal3)
    # space past its last wire or pin (a carry track may stand right of the last column)
    set ext [expr {[dict get $S xmax] + [mezadd::template::get edge]}]
    foreach r [dict get $S rects] {
        if {[lindex $r 0] in {metal2 metal3}} { set ext [expr {max($ext, [lindex $r 3] + [mezadd::rule::get M2.b] / 2.0)}] }
    }
    foreach p [concat [dict get $place pins] $vpins] {
        if {[lindex $p 1] ne "m3" && ![catch {X [lindex $p 1]} x]} {
            set ext [expr {max($ext, $x + ([mezadd::rule::get M2.a] + [mezadd::rule::get M2.b]) / 2.0)}]
        }
    }
    lassign [mezadd::template::fit_width $ext] sites W
    dict set S width $W
    draw_pins [concat [dict get $place pins] $vpins]
    # Both outer diffusion ends sit half a diffusion spacing from the slice edge, so the
    # implant the kit derives around them reaches past the edge and merges with any
    # neighbour's instead of leaving a gap below pSD.b.
    foreach e [dict get $S right_end] {
        lassign $e diff x0 y0 y1
        rect $diff $x0 $y0 [expr {$W - [mezadd::template::get edge]}] $y1
    }
    draw_frame $W
    return [dict create cell $cell variant $variant vector $vector width $W sites $sites \
        rects [dict get $S rects] pins [dict get $S pins] xref [dict get $S xref] \
        xref_ex [expr {[dict exists $S xref_ex] ? [dict get $S xref_ex] : [dict get $S xref]}] \
        extent [dict get $S xmax] snapped [dict get $S snapped] \
        cols [lmap c [dict get $S cols] {dict filter $c key x P N gate}] rows [dict get $S rows]]
}
