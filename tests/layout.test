# layout.test -- the generator: bad size vectors are refused by name, and a built slice
# obeys the template (whole sites, pins on the Metal2 grid, carry pins stacked).
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow layout.tcl]

set default [dict get [mezadd::netlist::read_sizes mirror28] default]
proc build {v {variant even}} { mezadd::layout::build mirror28 $v $variant }
proc on_grid {x} {
    set p [mezadd::template::get m2_pitch]
    expr {abs($x / $p - round($x / $p)) < 1e-6}
}
proc pin {lay name} {
    foreach p [dict get $lay pins] { if {[lindex $p 0] eq $name} { return $p } }
    error "no pin $name"
}

set even [build $default even]
set odd  [build $default odd]

test layout-1 {non-numeric width is refused, naming group and value} -body {
    build {0.42 abc 0.42 0.84 0.42 0.84 0.42 0.84}
} -returnCodes error -match glob -result {*group wp*"abc"*}
test layout-2 {width below the kit minimum is refused, naming the value} -body {
    build {0.42 0.84 0.42 0.84 0.1 0.84 0.42 0.84}
} -returnCodes error -match glob -result {*wnco*0.1*}
test layout-3 {a vector of the wrong length is refused} -body {
    build {0.42 0.84 0.42}
} -returnCodes error -match glob -result {*mirror28 has 3 values*expected 8*}
test layout-4 {an empty vector is refused} -body {
    build {}
} -returnCodes error -match glob -result {*mirror28*}
test layout-5 {a width above four fingers of the row is refused, naming the value} -body {
    build {0.42 0.84 0.42 0.84 0.42 3.5 0.42 0.84}
} -returnCodes error -match glob -result {*wpco*3.5*above the maximum 3.4*}
test layout-5b {fingers only for devices with a rail terminal unless the placement folds them: the sum mirror's series devices are refused by name} -body {
    build {0.42 0.84 0.42 1.2 0.42 0.84 0.42 0.84}
} -returnCodes error -match glob -result {*MP11 is wider than its row allows*fingers of 0.600 um*terminal on VDD*}
test layout-5g {the carry mirror in two fingers is folded: its devices twice, in a second copy of the run in reverse order} {
    set f [build {0.84 1.70 0.42 0.84 0.42 0.83 0.42 0.83}]
    set cols [lmap c [dict get $f cols] {list [dict get $c P] [dict get $c N]}]
    list [llength $cols] [lmap c [lrange $cols 1 10] {lindex $c 0}] [lindex $cols 10 1] \
        [expr {[dict get $f sites] - [dict get $even sites]}]
} {19 {MP4.1 MP5.1 MP3.1 MP1.1 MP2.1 MP2.2 MP1.2 MP3.2 MP5.2 MP4.2} MN4.2 6}
test layout-5h {wnc and wpc are tied (sizes.tcl): N in two fingers makes P two fingers too, each half its W} {
    mezadd::netlist::sized mirror28 {0.60 0.84 0.42 0.84 0.42 0.84 0.42 0.84} 3.4 {sg13_lv_nmos 0.42 sg13_lv_pmos 0.85}
    set f [open [file join [mezadd::netlist::out_dir mirror28] mirror28_sim_sized.spice]]; set t [read $f]; close $f
    list [regexp -line {^XMP1 .* w=0.420u .*m=2$} $t] [regexp -line {^XMN1 .* w=0.300u .*m=2$} $t] [regexp -line {^XMP6 .* w=0.84u .*m=1$} $t]
} {1 1 1}
test layout-5i {a tie that would split a partner below the kit minimum is refused by name} -body {
    build {0.84 0.26 0.42 0.84 0.42 0.84 0.42 0.84}
} -returnCodes error -match glob -result {*MP* W=0.26 um in 2 fingers*below the kit minimum 0.15*}
test layout-5j {three fingers of the carry mirror: no placement folds it so, refused by name} -body {
    build {1.26 2.52 0.42 0.84 0.42 0.84 0.42 0.84}
} -returnCodes error -match glob -result {*no placement for the carry mirror in 3 finger(s)*}
test layout-5c {a wide device becomes n fingers of W/n (grid-rounded down) with m = n, in the netlist} {
    set t "XM1 y a VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1\nXM2 y a VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1\nXM3 y a VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=2"
    mezadd::netlist::fingers $t {sg13_lv_nmos 0.42 sg13_lv_pmos 0.85}
} "XM1 y a VSS VSS sg13_lv_nmos w=0.330u l=0.13u ng=1 m=3\nXM2 y a VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1\nXM3 y a VSS VSS sg13_lv_nmos w=0.420u l=0.13u ng=1 m=4"
test layout-5d {more than max_fingers fingers is an error naming the device} -body {
    mezadd::netlist::fingers "XMN7 y a VSS VSS sg13_lv_nmos w=2.0u l=0.13u" {sg13_lv_nmos 0.42}
} -returnCodes error -match glob -result {*MN7*2.0*5 fingers*at most 4*}
test layout-5e {output inverters in fingers: one column per finger, the COUT/SUM pins still on their net's contact} {
    set f [build {0.42 0.83 0.42 0.83 1.2 2.4 1.2 2.4}]
    set cols [lmap c [dict get $f cols] {dict get $c P}]
    set rows [dict get $f rows]
    # COUT strap (l1) and SUM pin (r14) land on a contact of that net in both rows
    set ok {}
    foreach {net ref} {COUT l1 SUM r14} {
        set x [dict get $f xref $ref]
        foreach row {p n} {
            set hit 0
            foreach e [dict get $rows $row] {
                set k [expr {[dict get $e k] + 1}]
                foreach side {l r} nn [list [dict get $e left] [dict get $e right]] {
                    if {$nn eq $net && abs([dict get $f xref_ex $row$side$k] - $x) < 1e-6} { set hit 1 }
                }
            }
            lappend ok $hit
        }
    }
    list [llength $cols] [lrange $cols 0 2] [lrange $cols end-2 end] $ok [expr {[dict get $f sites] > [dict get $even sites]}]
} {18 {MP13.1 MP13.2 MP13.3} {MP14.1 MP14.2 MP14.3} {1 1 1 1} 1}
test layout-5f {P in two fingers over an N that splits evenly (0.42 = 2 x 0.21): the N is drawn in two fingers too, SUM at one x} {
    set f [build {0.42 0.84 0.42 0.84 0.21 0.42 0.42 1.70}]
    set last [lrange [dict get $f cols] end-1 end]
    list [lmap c $last {dict get $c P}] [lmap c $last {dict get $c N}] [string is double -strict [dict get $f xref r14]]
} {{MP14.1 MP14.2} {MN14.1 MN14.2} 1}
test layout-6 {an unknown carry variant is refused} -body {
    build $default sideways
} -returnCodes error -match glob -result {*even or odd*sideways*}

test layout-7 {slice width is a whole number of sites, the same for both variants} {
    list [expr {abs([dict get $even width] - [dict get $even sites] * 0.48) < 1e-6}] \
         [expr {[dict get $even width] == [dict get $odd width]}]
} {1 1}
test layout-8 {A, B and SUM pins are Metal2 stubs centred on the 0.48 um grid} {
    lmap n {A B SUM} {
        lassign [pin $even $n] - - layer x0 - x1
        list $layer [on_grid [expr {($x0 + $x1) / 2}]]
    }
} {{metal2 1} {metal2 1} {metal2 1}}
test layout-9 {even slice: CIN stub in the lower half, COUT stub in the upper half, same x, clear of the rails' keep-out} {
    lassign [pin $even CIN] - - - cx0 cy0 cx1 cy1
    lassign [pin $even COUT] - - - ox0 oy0 ox1 oy1
    set H [mezadd::template::get H]
    list [expr {$cx0 == $ox0 && $cx1 == $ox1}] [expr {abs($cy0 - [mezadd::template::get keep_lo]) < 1e-6 && $cy1 < $H / 2}] \
         [expr {abs($oy1 - [mezadd::template::get keep_hi]) < 1e-6 && $oy0 > $H / 2}] [on_grid [expr {($cx0 + $cx1) / 2}]]
} {1 1 1 1}
test layout-10 {odd slice swaps the carry halves: COUT stub low, CIN stub high} {
    lassign [pin $odd COUT] - - - - oy0
    lassign [pin $odd CIN] - - - - - - cy1
    list [expr {abs($oy0 - [mezadd::template::get keep_lo]) < 1e-6}] [expr {abs($cy1 - [mezadd::template::get keep_hi]) < 1e-6}]
} {1 1}
# The rails' keep-out (rail half height + M2.b from each edge): no Metal2, Metal3 or via of ours
# lies there, so a power grid can drop a via stack anywhere on a rail. (Metal1 that reaches
# into a rail is the rail; other Metal1 keeps M1.b from it, which both DRCs check.)
proc keepout_intruders {lay} {
    set H [mezadd::template::get H]; set rh [mezadd::template::get rail_hw]
    set lo [mezadd::template::get keep_lo]; set hi [mezadd::template::get keep_hi]
    set out {}
    foreach r [dict get $lay rects] {
        lassign $r l x0 y0 x1 y1
        if {$l ni {metal2 metal3 via1 via2}} { continue }
        if {$y0 >= $lo - 1e-9 && $y1 <= $hi + 1e-9} { continue }
        lappend out $r
    }
    foreach p [dict get $lay pins] {
        lassign $p name - layer x0 y0 x1 y1
        if {$layer ne "metal1" && ($y0 < $lo - 1e-9 || $y1 > $hi + 1e-9)} { lappend out $p }
    }
    return $out
}
test layout-13 {no metal but the rails in the rails' keep-out, both variants (every topology)} {
    set bad {}
    foreach c {mirror28 domino27 serf10 gdi10} {
        set v [dict get [mezadd::netlist::read_sizes $c] default]
        foreach var {even odd} { lappend bad {*}[keepout_intruders [mezadd::layout::build $c $v $var]] }
    }
    set bad
} {}
test layout-14 {planted fault: a carry stub reaching the edge (the old pins) is caught by the keep-out check} {
    set lay $even
    set pins [lmap p [dict get $lay pins] {
        if {[lindex $p 0] eq "CIN"} { lset p 4 0.0 }
        set p
    }]
    dict set lay pins $pins
    llength [keepout_intruders $lay]
} 1
test layout-11 {every drawn shape but rails, taps and well stays inside the slice} {
    set W [dict get $even width]; set H [mezadd::template::get H]
    set out {}
    foreach r [dict get $even rects] {
        lassign $r l x0 y0 x1 y1
        if {$l in {nwell psd nsd psc nsc}} { continue }
        if {$l eq "metal1" && ($y1 <= [mezadd::template::get rail_hw] + 1e-9 || $y0 >= $H - [mezadd::template::get rail_hw] - 1e-9)} { continue }
        if {$x0 < -1e-9 || $x1 > $W + 1e-9 || $y0 < -1e-9 || $y1 > $H + 1e-9} { lappend out $r }
    }
    set out
} {}
test layout-12 {28 gates drawn: 14 nfet and 14 pfet rectangles} {
    set n 0; set p 0
    foreach r [dict get $even rects] {
        if {[lindex $r 0] eq "nfet"} { incr n }
        if {[lindex $r 0] eq "pfet"} { incr p }
    }
    list $n $p
} {14 14}

cleanupTests
