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
    lmap g {wn wp wno wpo} {llength [lsearch -all $c "* w=\{$g\} *"]}
} -result {12 12 2 2}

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

test netlist-2.1 {read_sizes} -body {
    mezadd::netlist::read_sizes $cell
} -result {groups {wn wp wno wpo} default {0.42 0.84 0.42 0.84}}

test netlist-2.2 {default vector passes} -body {
    mezadd::netlist::check_vector $cell {0.42 0.84 0.42 0.84}
} -result {0.42 0.84 0.42 0.84}

test netlist-2.3 {wrong length} -body {
    mezadd::netlist::check_vector $cell {0.42 0.84 0.42}
} -returnCodes error -result {size vector for mirror28 has 3 values "0.42 0.84 0.42": expected 4 for groups wn wp wno wpo}

test netlist-2.4 {non-numeric value names group and value} -body {
    mezadd::netlist::check_vector $cell {0.42 abc 0.42 0.84}
} -returnCodes error -result {size vector for mirror28: group wp value "abc" is not a number}

test netlist-2.5 {below the kit minimum} -body {
    mezadd::netlist::check_vector $cell {0.42 0.84 0.1 0.84}
} -returnCodes error -result {size vector for mirror28: group wno value "0.1" is below the kit minimum W 0.15 um}

test netlist-2.6 {empty vector} -body {
    mezadd::netlist::check_vector $cell {}
} -returnCodes error -result {size vector for mirror28 is empty: expected 4 values for groups wn wp wno wpo}

test netlist-2.7 {above the maximum, given and default} -body {
    list [catch {mezadd::netlist::check_vector $cell {0.42 0.84 0.42 2.5} 2.0} m1] $m1 \
         [catch {mezadd::netlist::check_vector $cell {0.42 6 0.42 0.84}} m2] $m2
} -result {1 {size vector for mirror28: group wpo value "2.5" is above the maximum 2.0 um} 1 {size vector for mirror28: group wp value "6" is above the maximum 5.0 um}}

test netlist-2.8 {Inf and hex are not numbers} -body {
    list [catch {mezadd::netlist::check_vector $cell {Inf 0.84 0.42 0.84}} m1] $m1 \
         [catch {mezadd::netlist::check_vector $cell {0.42 0.84 0x1 0.84}} m2] $m2
} -result {1 {size vector for mirror28: group wn value "Inf" is not a number} 1 {size vector for mirror28: group wno value "0x1" is not a number}}

test netlist-2.9 {sized refuses a bad vector before writing} -body {
    mezadd::netlist::sized $cell {0.42 0.84 0.42 -1}
} -returnCodes error -match glob -result {*group wpo value "-1" is below*}

test netlist-3.1 {sized netlists carry the numbers of the right groups} -body {
    # distinct values so a swapped group shows
    lassign [mezadd::netlist::sized $cell {0.5 1.1 0.65 1.3}] ssim slvs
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
    lmap f [mezadd::netlist::sized $cell {0.42 0.84 0.42 0.84}] {file tail $f}
} -result {mirror28_sim_sized.spice mirror28_lvs_sized.spice}

test netlist-3.3 {substitution does not confuse wn with wno} -body {
    mezadd::netlist::substitute "X1 a b c d m w={wn} l=1\nX2 a b c d m w={wno} l=1\nX3 a b c d m w=wno l=1" \
        {wn wp wno wpo} {0.3 0.6 0.9 1.2}
} -result "X1 a b c d m w=0.3u l=1\nX2 a b c d m w=0.9u l=1\nX3 a b c d m w=0.9u l=1"

cleanupTests
