# netlist.test -- xschem netlisting, size groups and sized netlists of mirror28.
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. flow netlist.tcl]

set cell mirror28
set ndev 28
set tmp [mezadd::build_dir tests netlist]

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
# device cards of the subckt, as {name n1 n2 ... model params...}
proc cards {file cell} {
    set out {}
    set in 0
    foreach l [split [slurp $file] \n] {
        if {[regexp -nocase "^\\.subckt $cell\\M" $l]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in 0 }
        if {$in && [regexp {^[XM]} $l]} { lappend out $l }
    }
    return $out
}

lassign [mezadd::netlist::xschem $cell] sim lvs

test netlist-1.1 {schematic has 28 transistor symbols} -body {
    mezadd::netlist::sch_device_count [mezadd::netlist::sch_path $cell]
} -result $ndev

test netlist-1.2 {sim netlist: real .subckt, 28 X-cards with kit models} -body {
    set c [cards $sim $cell]
    list [regexp -line "^\\.subckt $cell A B CIN SUM COUT VDD VSS\$" [slurp $sim]] [llength $c] \
        [llength [lsearch -all -regexp $c {^X\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos }]]
} -result [list 1 $ndev $ndev]

test netlist-1.3 {lvs netlist: real .subckt, 28 M-cards} -body {
    set c [cards $lvs $cell]
    list [regexp -line "^\\.subckt $cell " [slurp $lvs]] [llength $c] \
        [llength [lsearch -all -regexp $c {^M\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos }]]
} -result [list 1 $ndev $ndev]

test netlist-1.4 {group names survive netlisting as W={group}} -body {
    set c [cards $sim $cell]
    lmap g {wnc wpc wns wps wnco wpco wnso wpso} {llength [lsearch -all $c "* w=\{$g\} *"]}
} -result {5 5 7 7 1 1 1 1}

test netlist-1.5 {device connections as specified (D G S B)} -body {
    set c [cards $sim $cell]
    set got {}
    foreach d {XMP3 XMP9 XMP12 XMN3 XMN11 XMN12 XMP13 XMN14} {
        set l [lsearch -inline $c "$d *"]
        lappend got [lrange $l 0 5]
    }
    set got
} -result {{XMP3 cob CIN x1 VDD sg13_lv_pmos} {XMP9 sumb cob x3 VDD sg13_lv_pmos} {XMP12 sumb CIN x5 VDD sg13_lv_pmos} {XMN3 cob CIN y1 VSS sg13_lv_nmos} {XMN11 y5 B y4 VSS sg13_lv_nmos} {XMN12 sumb CIN y5 VSS sg13_lv_nmos} {XMP13 COUT cob VDD VDD sg13_lv_pmos} {XMN14 SUM sumb VSS VSS sg13_lv_nmos}}

test netlist-1.6 {a commented .subckt line is an error naming the file} -body {
    set f [file join $tmp commented.spice]
    spit $f [string map [list ".subckt $cell" "**.subckt $cell"] [slurp $sim]]
    mezadd::netlist::subckt_devices $f $cell
} -returnCodes error -match glob -result "netlist */commented.spice has no uncommented `.subckt mirror28` line"

test netlist-1.7 {a wrong device count is an error naming the file} -body {
    mezadd::netlist::xschem $cell 27
} -returnCodes error -match glob -result "netlist */mirror28_sim.spice has 28 devices, expected 27"

test netlist-2.1 {read_sizes: groups, default and the search ranges of every group} -body {
    set d [mezadd::netlist::read_sizes $cell]
    list [dict get $d groups] [dict get $d default] [dict keys [dict get $d ranges]] [dict get $d ranges wnco]
} -result {{wnc wpc wns wps wnco wpco wnso wpso} {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84} {wnc wpc wns wps wnco wpco wnso wpso} {0.21 0.30 0.42 0.84 1.26 1.68}}

test netlist-2.1b {read_sizes: the output stages (a drive's floor) must be size groups; mirror28 names its two inverters} -body {
    set t [file join [mezadd::path build] netlist_outputs]
    file delete -force $t; file mkdir [file join $t cells bad]
    set f [open [file join $t cells bad sizes.tcl] w]
    puts $f "set groups {wn wp}\nset default {0.42 0.84}\nset outputs {wn wq}"
    close $f
    set keep $mezadd::root
    set mezadd::root $t
    set rc [catch {mezadd::netlist::read_sizes bad} m]
    set mezadd::root $keep
    list $rc [string match "*sizes.tcl: outputs names 'wq', which is not a size group" $m] [dict get [mezadd::netlist::read_sizes $cell] outputs]
} -result {1 1 {wnco wpco wnso wpso}}

test netlist-2.2 {default vector passes} -body {
    mezadd::netlist::check_vector $cell {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}
} -result {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}

test netlist-2.3 {wrong length} -body {
    mezadd::netlist::check_vector $cell {0.42 0.84 0.42}
} -returnCodes error -result {size vector for mirror28 has 3 values "0.42 0.84 0.42": expected 8 for groups wnc wpc wns wps wnco wpco wnso wpso}

test netlist-2.4 {non-numeric value names group and value} -body {
    mezadd::netlist::check_vector $cell {0.42 abc 0.42 abc 0.42 0.84 0.42 0.84}
} -returnCodes error -result {size vector for mirror28: group wpc value "abc" is not a number}

test netlist-2.5 {below the kit minimum} -body {
    mezadd::netlist::check_vector $cell {0.42 0.84 0.42 0.84 0.1 0.84 0.1 0.84}
} -returnCodes error -result {size vector for mirror28: group wnco value "0.1" is below the kit minimum W 0.15 um}

test netlist-2.6 {empty vector} -body {
    mezadd::netlist::check_vector $cell {}
} -returnCodes error -result {size vector for mirror28 is empty: expected 8 values for groups wnc wpc wns wps wnco wpco wnso wpso}

test netlist-2.7 {above the maximum, given and default} -body {
    list [catch {mezadd::netlist::check_vector $cell {0.42 0.84 0.42 0.84 0.42 2.5 0.42 2.5} 2.0} m1] $m1 \
         [catch {mezadd::netlist::check_vector $cell {0.42 6 0.42 6 0.42 0.84 0.42 0.84}} m2] $m2
} -result {1 {size vector for mirror28: group wpco value "2.5" is above the maximum 2.0 um} 1 {size vector for mirror28: group wpc value "6" is above the maximum 5.0 um}}

test netlist-2.8 {Inf and hex are not numbers} -body {
    list [catch {mezadd::netlist::check_vector $cell {Inf 0.84 Inf 0.84 0.42 0.84 0.42 0.84}} m1] $m1 \
         [catch {mezadd::netlist::check_vector $cell {0.42 0.84 0.42 0.84 0x1 0.84 0x1 0.84}} m2] $m2
} -result {1 {size vector for mirror28: group wnc value "Inf" is not a number} 1 {size vector for mirror28: group wnco value "0x1" is not a number}}

test netlist-2.9 {sized refuses a bad vector before writing} -body {
    mezadd::netlist::sized $cell {0.42 0.84 0.42 0.84 0.42 -1 0.42 -1}
} -returnCodes error -match glob -result {*group wpco value "-1" is below*}

test netlist-3.1 {sized netlists carry the numbers of the right groups} -body {
    # distinct values so a swapped group shows
    lassign [mezadd::netlist::sized $cell {0.5 1.1 0.5 1.1 0.65 1.3 0.65 1.3}] ssim slvs
    set res {}
    foreach f [list $ssim $slvs] {
        set c [cards $f $cell]
        lappend res [llength $c] \
            [llength [lsearch -all $c "*MN1 * w=0.5u l=0.13u *"]] \
            [llength [lsearch -all $c "*MP12 * w=1.1u l=0.13u *"]] \
            [llength [lsearch -all $c "*MN13 * w=0.65u l=0.13u *"]] \
            [llength [lsearch -all $c "*MP14 * w=1.3u l=0.13u *"]] \
            [llength [lsearch -all -regexp $c {w=[0-9.]+u l=0.13u}]] \
            [regexp -nocase {\{w[np]o?\}|=w[np]o?\M} [join $c \n]]
    }
    set res
} -result {28 1 1 1 1 28 0 28 1 1 1 1 28 0}

test netlist-3.2 {sized files are named as specified} -body {
    lmap f [mezadd::netlist::sized $cell {0.42 0.84 0.42 0.84 0.42 0.84 0.42 0.84}] {file tail $f}
} -result {mirror28_sim_sized.spice mirror28_lvs_sized.spice}

test netlist-3.3 {substitution does not confuse wn with wno} -body {
    mezadd::netlist::substitute "X1 a b c d m w={wn} l=1\nX2 a b c d m w={wno} l=1\nX3 a b c d m w=wno l=1" \
        {wn wp wno wpo} {0.3 0.6 0.9 1.2}
} -result "X1 a b c d m w=0.3u l=1\nX2 a b c d m w=0.9u l=1\nX3 a b c d m w=0.9u l=1"

# ---- the three other topologies of cells/CIRCUITS.md
# Device table copied from cells/CIRCUITS.md: name gate net1 net2 size-group (the bulk is VSS for
# every NMOS and VDD for every PMOS). Compared with each sim netlist card: model, gate, bulk, W group
# and the source/drain pair (as a set: a MOS is symmetric; series order shows in the shared nets).
set spec(domino27) {
    {MP1 CIN VDD cb wpx} {MN1 CIN VSS cb wnx} {MN2 CIN B K wnx} {MN3 B CIN K wnx} {MP2 B cb K wpx}
    {MP11 cb B K wr}
    {MP3 K VDD kb wpx} {MN4 K VSS kb wnx} {MP4 A VDD ab wpx} {MN5 A VSS ab wnx}
    {MN10 CLK f VSS wf}
    {MP5 CLK VDD xc wpc} {MP6 COUT VDD xc wk}
    {MN6 K xc c1 wn} {MN7 CIN c1 f wn} {MN8 kb xc c2 wn} {MN9 A c2 f wn}
    {MP7 xc VDD COUT wpo} {MN11 xc VSS COUT wno}
    {MP8 CLK VDD xs wpc} {MP9 SUM VDD xs wk}
    {MN12 K xs s1 wn} {MN13 A s1 f wn} {MN14 kb xs s2 wn} {MN15 ab s2 f wn}
    {MP10 xs VDD SUM wpo} {MN16 xs VSS SUM wno}
}
set spec(serf10) {
    {MP1 A VDD p1 wp} {MP2 B p1 X wp} {MN1 A B X wn} {MN2 B A X wn}
    {MP3 X VDD p2 wp} {MP4 CIN p2 SUM wp} {MN3 X CIN SUM wn} {MN4 CIN X SUM wn}
    {MN5 X A COUT wnc} {MP5 X CIN COUT wpc}
}
set spec(gdi10) {
    {MP1 A B H wp} {MN1 A H n1 wn} {MP2 B A H wp} {MN2 B n1 VSS wn}
    {MP3 H CIN SUM wp} {MN3 H SUM n2 wn} {MP4 CIN H SUM wp} {MN4 CIN n2 VSS wn}
    {MN5 H CIN COUT wnc} {MP5 H A COUT wpc}
}
set ports(domino27) {A B CIN CLK SUM COUT VDD VSS}
set ports(serf10) {A B CIN SUM COUT VDD VSS}
set ports(gdi10) {A B CIN SUM COUT VDD VSS}
set groups(domino27) {wn wf wpc wk wr wnx wpx wno wpo}
set groups(serf10) {wn wp wnc wpc}
set groups(gdi10) {wn wp wnc wpc}
set defaults(domino27) {0.42 0.42 0.30 0.15 0.15 0.30 0.42 0.42 0.84}
set defaults(serf10) {0.42 0.84 0.42 0.84}
set defaults(gdi10) {0.42 0.84 0.42 0.84}

# "name model gate bulk W-group {sorted D S}" of each card, sorted by name
proc card_keys {file cell} {
    set out {}
    foreach l [cards $file $cell] {
        lassign $l name d g s b model
        regexp {w=\{([^\}]+)\}} $l -> w
        lappend out [list [string range $name 1 end] $model $g $b $w [lsort [list $d $s]]]
    }
    return [lsort -index 0 $out]
}
proc spec_keys {spec} {
    lsort -index 0 [lmap d $spec {
        lassign $d name g n1 n2 w
        set p [string match MP* $name]
        list $name [expr {$p ? "sg13_lv_pmos" : "sg13_lv_nmos"}] $g [expr {$p ? "VDD" : "VSS"}] $w [lsort [list $n1 $n2]]
    }]
}

foreach c {domino27 serf10 gdi10} {
    set n [llength $spec($c)]
    lassign [mezadd::netlist::xschem $c] csim clvs

    test netlist-4.1-$c "$c: schematic has $n transistor symbols, device_counts agrees" -body {
        list [mezadd::netlist::sch_device_count [mezadd::netlist::sch_path $c]] \
             [dict get $mezadd::netlist::device_counts $c]
    } -result [list $n $n]

    test netlist-4.2-$c "$c: sim netlist has .subckt $c $ports($c) and $n X-cards" -body {
        set k [cards $csim $c]
        list [regexp -line "^\\.subckt $c [join $ports($c) { }]\$" [slurp $csim]] [llength $k] \
            [llength [lsearch -all -regexp $k {^X\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos .*l=0.13u ng=1 m=[12]$}]]
    } -result [list 1 $n $n]

    test netlist-4.3-$c "$c: lvs netlist has $n M-cards" -body {
        set k [cards $clvs $c]
        list [regexp -line "^\\.subckt $c " [slurp $clvs]] [llength $k] \
            [llength [lsearch -all -regexp $k {^M\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos }]]
    } -result [list 1 $n $n]

    test netlist-4.4-$c "$c: every device as in CIRCUITS.md (model, gate, bulk, W group, S/D nets)" -body {
        set got [card_keys $csim $c]; set want [spec_keys $spec($c)]
        set diff {}
        foreach g $got w $want { if {$g ne $w} { lappend diff "got {$g} want {$w}" } }
        set diff
    } -result {}

    test netlist-4.5-$c "$c: sizes.tcl groups and defaults (the domino holds its keeper group in the sweep, lets its output inverters take two fingers and names them its output stages)" -body {
        mezadd::netlist::read_sizes $c
    } -result [concat [list groups $groups($c) default $defaults($c)] \
        [expr {$c eq "domino27" ? {hold wk ranges {wno {0.15 0.24 0.36 0.42 0.84} wpo {0.26 0.42 0.62 0.83 1.70}} outputs {wno wpo}} : {}}]]

    test netlist-4.6-$c "$c: bad size vectors are refused by group name" -body {
        set g $groups($c); set v $defaults($c)
        set short [lrange $v 0 end-1]
        list [catch {mezadd::netlist::check_vector $c $short} m1] $m1 \
             [catch {mezadd::netlist::check_vector $c [lreplace $v end end 0.1]} m2] $m2 \
             [catch {mezadd::netlist::check_vector $c [lreplace $v 1 1 x]} m3] $m3 \
             [catch {mezadd::netlist::sized $c [lreplace $v 0 0 6]} m4] $m4
    } -result [list 1 "size vector for $c has [expr {[llength $defaults($c)]-1}] values \"[lrange $defaults($c) 0 end-1]\": expected [llength $groups($c)] for groups $groups($c)" \
                    1 "size vector for $c: group [lindex $groups($c) end] value \"0.1\" is below the kit minimum W 0.15 um" \
                    1 "size vector for $c: group [lindex $groups($c) 1] value \"x\" is not a number" \
                    1 "size vector for $c: group [lindex $groups($c) 0] value \"6\" is above the maximum 5.0 um"]

    test netlist-4.7-$c "$c: sized netlists resolve every group to its own number" -body {
        # distinct values per group so a swapped group shows
        set v {}
        for {set i 0} {$i < [llength $groups($c)]} {incr i} { lappend v [format %.2f [expr {0.25 + 0.05*$i}]] }
        lassign [mezadd::netlist::sized $c $v] ssim slvs
        set bad {}
        foreach f [list $ssim $slvs] {
            foreach d $spec($c) {
                set w [lindex $v [lsearch -exact $groups($c) [lindex $d 4]]]
                set l [lsearch -inline -regexp [cards $f $c] "^\[XM\][lindex $d 0] "]
                if {![string match "* w=${w}u l=0.13u *" $l]} { lappend bad "$f: $l (want w=${w}u)" }
            }
        }
        set bad
    } -result {}
}

test netlist-4.8 {the schematic notes the CIRCUITS.md caveats} -body {
    set g [slurp [mezadd::netlist::sch_path gdi10]]; set s [slurp [mezadd::netlist::sch_path serf10]]
    list [regexp {T \{[^\}]*Bulks on the rails} $g] [regexp {T \{[^\}]*body effect} $g] \
         [regexp {T \{[^\}]*ties each bulk to its P/N input} $g] \
         [regexp {T \{No device touches VSS except through its bulk} $s]
} -result {1 1 1 1}

test netlist-4.9 {serf10 has no source/drain on VSS, gdi10 none on VDD (as CIRCUITS.md draws them)} -body {
    set s [lmap l [cards [lindex [mezadd::netlist::xschem serf10] 0] serf10] {lsort [list [lindex $l 1] [lindex $l 3]]}]
    set g [lmap l [cards [lindex [mezadd::netlist::xschem gdi10] 0] gdi10] {lsort [list [lindex $l 1] [lindex $l 3]]}]
    list [llength [lsearch -all $s *VSS*]] [llength [lsearch -all $g *VDD*]] [llength [lsearch -all $g *VSS*]]
} -result {0 0 2}

test netlist-4.10 {a schematic with a device missing is refused against device_counts} -body {
    # damaged copy: drop MN16 (the SUM inverter pull-down) from domino27.sch
    set t [slurp [mezadd::netlist::sch_path domino27]]
    set n [regsub {C \{sg13g2_pr/sg13_lv_nmos.sym\} [-0-9]+ [-0-9]+ 0 0 \{name=MN16\n[^\}]*\}\n} $t {} t]
    if {$n != 1} { error "fault not planted" }
    set f [file join $tmp domino27_missing.sch]
    spit $f $t
    mezadd::netlist::expected_devices domino27 $f
} -returnCodes error -match glob -result "schematic */domino27_missing.sch has 26 transistor symbols, expected 27 for domino27"

test netlist-4.11 {a cell not in device_counts is checked against its symbol count} -body {
    mezadd::netlist::expected_devices nosuchcell [mezadd::netlist::sch_path serf10]
} -result 10

# ---- a hierarchical schematic: comp42 places two mirror28 symbols
lassign [mezadd::netlist::xschem comp42] c42sim c42lvs
test netlist-5.1 {comp42: 56 transistors counted through its two mirror28 symbols; both netlists have 56 flat devices} -body {
    list [mezadd::netlist::sch_device_count [mezadd::netlist::sch_path comp42]] \
        [llength [mezadd::netlist::subckt_devices $c42sim comp42]] [llength [mezadd::netlist::subckt_devices $c42lvs comp42]]
} -result {56 56 56}
test netlist-5.2 {comp42 read flat: devices and inner nets named after the instance, ports mapped to the instance's nets} -body {
    set f [open $c42sim]; set t [read $f]; close $f
    set cards [mezadd::netlist::flat_cards $t comp42]
    lmap n {XFA1_MP13 XFA2_MP1 XFA2_MN14} { lrange [lsearch -inline -index 0 $cards $n] 0 5 }
} -result {{XFA1_MP13 COUT FA1_cob VDD VDD sg13_lv_pmos} {XFA2_MP1 FA2_x1 s1 VDD VDD sg13_lv_pmos} {XFA2_MN14 SUM FA2_sumb VSS VSS sg13_lv_nmos}}
test netlist-5.3 {an instance with the wrong number of nets is an error naming it} -body {
    mezadd::netlist::flat_cards ".subckt top a b\nX1 a b sub\n.ends\n.subckt sub p q r\nM1 p q r r nmos\n.ends\n" top
} -returnCodes error -result {instance X1 of sub has 2 nets for 3 ports}
test netlist-5.5 {flat reading is SPICE's: names case-blind, an exact subckt name (no pattern), node 0 global, indented + continuations} -body {
    mezadd::netlist::flat_cards ".subckt TOP a b\nXU1 a\n  + b s*\nXU2 a B sub\n.ends\n.subckt sub P q\nM1 p q 0 0 nmos\n.ends\n.subckt s* p q\nM9 p q 0 0 nmos\n.ends\n" top
} -result {{MU1_9 a b 0 0 nmos} {MU2_1 a B 0 0 nmos}}
test netlist-5.4 {a schematic placing a cell symbol whose schematic is missing is an error naming both} -body {
    set f [file join $tmp ghost.sch]
    spit $f "v {xschem version=3.4.7 file_version=1.2\n}\nC {ghost42/ghost42.sym} 0 0 0 0 {name=X1}\n"
    mezadd::netlist::sch_device_count $f
} -returnCodes error -match glob -result {schematic */ghost.sch places ghost42/ghost42.sym, but */cells/ghost42/ghost42.sch does not exist}

cleanupTests
