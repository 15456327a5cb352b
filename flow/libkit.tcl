# libkit.tcl -- the characterizer proves itself on the kit: flow/liberty.tcl re-characterizes
# sg13g2_inv_1 and sg13g2_xor2_1 from the kit's own (pre-layout) netlists at every Liberty corner
# of the library (typ, slow, fast) and compares every delay and transition entry with the kit's
# Liberty of that corner; reports/liberty_kit.md (make liberty) holds the comparison.
#
#   tclsh flow/libkit.tcl ?OUT?     write reports/liberty_kit.md (or OUT)
#
# Parameters
#   tolerance  fixed before the first run and never widened: every entry within 0.80-1.20 of
#              the kit's, each table's mean ratio within 0.90-1.10 (the kit's tables come from
#              extracted netlists and another tool's input waveform; ours are pre-layout here)
#   cells      the kit cells re-characterized, as liberty.tcl cell specs

source [file join [file dirname [info script]] liberty.tcl]

namespace eval mezadd::libkit {
    variable tolerance {lo 0.80 hi 1.20 mean_lo 0.90 mean_hi 1.10}
    variable keys {cell_rise cell_fall rise_transition fall_transition}
}

proc mezadd::libkit::specs {} {
    set kn [mezadd::kit_path libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return [dict create \
        sg13g2_inv_1  [dict create name sg13g2_inv_1  netlist $kn subckt sg13g2_inv_1  inputs {A}   outputs {{Y {!$A} {!A}}} area 5.4432] \
        sg13g2_xor2_1 [dict create name sg13g2_xor2_1 netlist $kn subckt sg13g2_xor2_1 inputs {A B} outputs {{X {$A ^ $B} {(A^B)}}} area 12.7008]]
}

# Ratios ours/kit of every entry of every delay/transition table of characterized DATA, read
# against LIBCELL of the kit's Liberty at CORNER: list of {table min max mean worst_point}
# (worst_point: {i j} of the entry farthest from 1), or {table missing}.
proc mezadd::libkit::compare {data corner libcell} {
    variable keys
    set out {}
    set kl [mezadd::liberty::kit_lib $corner]
    foreach a [dict get $data arcs] {
        dict for {pin tabs} [dict get $a tables] {
            foreach key $keys {
                set what "$pin [dict get $a input] [expr {[dict get $a when] eq "" ? "-" : [dict get $a when]}] $key"
                set kt [mezadd::liberty::read_table $kl $libcell $pin [dict get $a input] [dict get $a when] $key]
                if {$kt eq ""} { lappend out [list $what missing]; continue }
                set rs {}; set far 0; set wp {}
                dict for {pt v} [dict get $tabs $key] {
                    lassign $pt i j
                    set r [expr {$v / [lindex $kt 2 $i $j]}]
                    lappend rs $r
                    if {abs(log($r)) > $far} { set far [expr {abs(log($r))}]; set wp $pt }
                }
                lappend out [list $what [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs] \
                    [expr {[tcl::mathop::+ {*}$rs] / [llength $rs]}] $wp]
            }
        }
    }
    return $out
}

# Tables of a comparison outside the tolerance (or missing), as text lines.
proc mezadd::libkit::outside {cmp} {
    variable tolerance
    set bad {}
    foreach c $cmp {
        if {[llength $c] < 4} { lappend bad $c; continue }
        lassign $c what lo hi mean
        if {$lo < [dict get $tolerance lo] || $hi > [dict get $tolerance hi]
            || $mean < [dict get $tolerance mean_lo] || $mean > [dict get $tolerance mean_hi]} {
            lappend bad [format "%s: min %.3f max %.3f mean %.3f" $what $lo $hi $mean]
        }
    }
    return $bad
}

# Characterize every kit cell at every corner: dict corner -> cell -> data.
proc mezadd::libkit::characterize {{corners ""}} {
    if {$corners eq ""} { set corners [dict keys $mezadd::liberty::corners] }
    set out [dict create]
    foreach corner $corners {
        dict for {cell spec} [specs] { dict set out $corner $cell [mezadd::liberty::characterize $spec $corner] }
    }
    return $out
}

# The report's table rows: one per corner, cell and table (the figures of [compare]).
proc mezadd::libkit::rows {results} {
    lassign [mezadd::liberty::index] slews loads
    set out {}
    dict for {corner cells} $results {
        dict for {cell d} $cells {
            foreach c [compare $d $corner $cell] {
                if {[llength $c] < 4} { lappend out [list $corner $cell [lindex $c 0] missing "" "" "" outside]; continue }
                lassign $c what lo hi mean wp
                lassign $wp i j
                lappend out [list $corner $cell $what [format %.3f $lo] [format %.3f $hi] [format %.3f $mean] \
                    "[lindex $slews $i] ns, [lindex $loads $j] pF" [expr {[llength [outside [list $c]]] ? "outside" : "within"}]]
            }
        }
    }
    return $out
}

# reports/liberty_kit.md from the results of [characterize].
proc mezadd::libkit::report {results {path ""}} {
    variable tolerance
    set rows [rows $results]
    set out [list "# The characterizer against the kit's Liberty" "" \
        "Written by \`make liberty\` (flow/libkit.tcl): flow/liberty.tcl re-characterizes sg13g2_inv_1 and sg13g2_xor2_1 from the kit's own pre-layout netlists, as it characterizes our cells, at each Liberty corner of the library, and every delay and transition entry (7 x 7 table points) is divided by the kit's Liberty entry. Tolerance, fixed before the first run: every entry within [dict get $tolerance lo]-[dict get $tolerance hi], each table's mean within [dict get $tolerance mean_lo]-[dict get $tolerance mean_hi]. The worst point is the entry farthest from 1 (input slew, load)." ""]
    dict for {corner cells} $results {
        set n [llength [lsearch -all -index 7 [lsearch -all -inline -index 0 $rows $corner] outside]]
        lappend out "- $corner ([dict get $mezadd::liberty::corners $corner name]): $n of [llength [lsearch -all -index 0 $rows $corner]] tables outside the tolerance"
    }
    lappend out "" "| corner | cell | table (pin input when key) | min | max | mean | worst point | verdict |" "|---|---|---|---|---|---|---|---|"
    foreach r $rows { lappend out "| [join $r { | }] |" }
    set p [expr {$path eq "" ? [mezadd::path reports liberty_kit.md] : $path}]
    set f [open $p w]; puts $f [join $out \n]; close $f
    return $p
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mezadd::libkit::report [mezadd::libkit::characterize] [lindex $argv 0]} p]} { puts stderr "libkit: $p"; exit 2 }
    puts "libkit: wrote $p"
}
