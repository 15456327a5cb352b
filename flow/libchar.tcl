# libchar.tcl -- the Liberty of the library (lib/cells.tcl), one file per corner:
#   lib/mezadd_typ.lib  (mos_tt 1.20 V 25 C)     lib/mezadd_slow.lib  (mos_ss 1.08 V 125 C)
#   lib/mezadd_fast.lib (mos_ff 1.32 V -40 C)    (the corners of flow/liberty.tcl)
#
#   tclsh flow/libchar.tcl ?OUTDIR? ?CELL ...?    (default lib/, every library cell)
#
# Each library cell is laid out (even and odd macros), extracted by Magic with coupling C, and
# its even macro characterized by flow/liberty.tcl from the extracted netlist; the odd macro
# (the same circuit with the carry stubs swapped end for end) is written with the even macro's
# tables and area, and tests/liberty.test re-simulates an arc of the odd macro's own extraction
# against them. Progress: which cell, which corner, n of m.
#
# Beside the two files it writes OUTDIR/mezadd_lib.sha256: the SHA-256 of every input the
# tables depend on (the characterizer's sources, lib/cells.tcl, the kit's Liberty, models and
# ngspice set-up, each cell's extracted netlist) and of the files written. The flow is
# deterministic (the files carry no date), so tests/liberty.test recomputes the inputs from a
# fresh extraction and needs not re-run the characterization: equal inputs, equal tables.

source [file join [file dirname [info script]] views.tcl]
source [file join [file dirname [info script]] liberty.tcl]

namespace eval mezadd::libchar {}

# The spec of a macro (see liberty.tcl): a full adder, clocked when the layout has a CLK pin,
# or a 4:2 compressor (fn comp42, flow/bench.tcl functions: two adders, X1 + X2 + X3 -> s1 and
# COUT, s1 + X4 + CIN -> SUM and CARRY; SUM first, as it toggles on every input edge; two adders
# deep, its edges get a longer window: settle_ns, flow/liberty.tcl Window).
proc mezadd::libchar::spec {name netlist area clocked {fn fa}} {
    if {$fn eq "comp42"} {
        set s1 {($X1 ^ $X2 ^ $X3)}
        return [dict create name $name netlist $netlist subckt $name area $area settle_ns 1.6 inputs {X1 X2 X3 X4 CIN} \
            outputs [list [list SUM {$X1 ^ $X2 ^ $X3 ^ $X4 ^ $CIN} {(((X1^X2)^X3)^X4)^CIN}] \
                [list CARRY "($s1 && \$X4) || ($s1 && \$CIN) || (\$X4 && \$CIN)" {(((X1^X2)^X3)&X4)|(((X1^X2)^X3)&CIN)|(X4&CIN)}] \
                [list COUT {($X1 && $X2) || ($X1 && $X3) || ($X2 && $X3)} {(X1&X2)|(X1&X3)|(X2&X3)}]]]
    }
    set s [dict create name $name netlist $netlist subckt $name area $area inputs {A B CIN}]
    set sum {$A ^ $B ^ $CIN}
    set maj {($A && $B) || ($A && $CIN) || ($B && $CIN)}
    if {$clocked} {
        dict set s inputs {A B CIN CLK}
        dict set s clock CLK
        set sum "\$CLK && ($sum)"; set maj "\$CLK && ($maj)"
    }
    dict set s outputs [list [list SUM $sum {(A^B)^CIN}] [list COUT $maj {(A&B)|(A&CIN)|(B&CIN)}]]
    return $s
}

# Lay out and extract one macro. Returns {spec layout}.
proc mezadd::libchar::extracted {name topo vec variant} {
    set dir [mezadd::build_dir liberty layout]
    set macro ${name}_$variant
    set lay [mezadd::layout::build $topo $vec $variant]
    set w [mezadd::magic::write_cell $lay $dir $macro]
    if {[dict get $w drc_count] != 0} { error "libchar: $macro has [dict get $w drc_count] Magic DRC errors" }
    set x [mezadd::magic::extract $dir $macro]
    set pins [lmap p [dict get $lay pins] {lindex $p 0}]
    set clocked [expr {"CLK" in $pins}]
    set area [expr {[dict get $lay width] * [mezadd::template::get H]}]
    return [list [spec $macro [dict get $x pex] $area $clocked [mezadd::bench::Function $pins]] $lay]
}

# Characterize one spec at a corner and return its cell text, renamed for `names`.
proc mezadd::libchar::cell_texts {spec corner names} {
    if {[dict exists $spec clock]} {
        set d [mezadd::liberty::characterize_clocked $spec $corner]
        set proc mezadd::liberty::clocked_text
    } else {
        set d [mezadd::liberty::characterize $spec $corner]
        set proc mezadd::liberty::cell_text
    }
    return [lmap n $names {$proc [dict replace $spec name $n] $d}]
}

# SHA-256 of a file's bytes.
proc mezadd::libchar::sha {file} {
    if {![file exists $file]} { error "libchar: cannot hash $file: no such file" }
    return [lindex [exec sha256sum $file] 0]
}

# SHA-256 of a SPICE netlist in a canonical form: Magic writes the same circuit with its
# elements in a varying order and a coupling capacitor's two nodes either way round, so each
# element line loses its name, a capacitor's nodes are sorted, and the lines are sorted.
proc mezadd::libchar::netlist_sha {file} {
    if {![file exists $file]} { error "libchar: cannot hash $file: no such file" }
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        switch -glob -- [string tolower [lindex $w 0]] {
            c* { set w [list C {*}[lsort [lrange $w 1 2]] {*}[lrange $w 3 end]] }
            x* - r* - m* { set w [list [string toupper [string index [lindex $w 0] 0]] {*}[lrange $w 1 end]] }
        }
        lappend out [join $w " "]
    }
    return [lindex [exec sha256sum << [join [lsort $out] \n]] 0]
}

# The inputs the tables depend on: list of {sha label}, in a fixed order. netlists: list of
# {macro file} (the extracted netlists characterized). The labels name repository files by
# their path in the repository and kit files by their path under the kit.
proc mezadd::libchar::inputs {netlists} {
    set out {}
    foreach f {flow/liberty.tcl flow/libchar.tcl flow/bench.tcl lib/cells.tcl} {
        lappend out [list [sha [mezadd::path {*}[split $f /]]] $f]
    }
    set kit {libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib
             libs.tech/ngspice/models/sg13g2_moslv_mod.lib libs.tech/ngspice/models/sg13g2_moslv_parm.lib
             libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice}
    foreach corner [dict keys $mezadd::liberty::corners] {
        lappend kit [string range [mezadd::liberty::kit_lib $corner] [string length $mezadd::kit]+1 end]
    }
    foreach f $kit { lappend out [list [sha [mezadd::kit_path {*}[split $f /]]] kit:$f] }
    foreach n $netlists { lappend out [list [netlist_sha [lindex $n 1]] extracted:[lindex $n 0]] }
    return $out
}

# Text of OUTDIR/mezadd_lib.sha256: the inputs, then the written Liberty files.
proc mezadd::libchar::digest_text {inputs outdir} {
    set t "# inputs and outputs of the Liberty (flow/libchar.tcl); tests/liberty.test recomputes the inputs\n"
    foreach i $inputs { append t "[lindex $i 0]  [lindex $i 1]\n" }
    foreach corner [dict keys $mezadd::liberty::corners] {
        append t "[sha [file join $outdir mezadd_$corner.lib]]  output:mezadd_$corner.lib\n"
    }
    return $t
}

proc mezadd::libchar::main {outdir only} {
    file mkdir $outdir
    set cells [mezadd::views::cells]
    if {[llength $only]} {
        foreach o $only { if {$o ni [lmap c $cells {lindex $c 0}]} { error "libchar: $o is not a cell of lib/cells.tcl" } }
        set cells [lmap c $cells {if {[lindex $c 0] ni $only} continue; set c}]
    }
    set corners [dict keys $mezadd::liberty::corners]
    set m [expr {[llength $cells] * [llength $corners]}]
    set k 0
    set texts [dict create]
    set netlists {}
    foreach c $cells {
        lassign $c name topo vec
        lassign [extracted $name $topo $vec even] spec
        lappend netlists [list ${name}_even [dict get $spec netlist]]
        foreach corner $corners {
            incr k
            puts "\[libchar $k/$m\] $name $corner"; flush stdout
            dict lappend texts $corner {*}[cell_texts $spec $corner [list ${name}_even ${name}_odd]]
        }
    }
    foreach corner $corners {
        set f [file join $outdir mezadd_$corner.lib]
        set fh [open $f.tmp w]
        puts -nonewline $fh [mezadd::liberty::library_text $corner [dict get $texts $corner]]
        close $fh
        file rename -force $f.tmp $f
        puts "\[libchar\] wrote $f"
    }
    set f [file join $outdir mezadd_lib.sha256]
    set fh [open $f.tmp w]
    puts -nonewline $fh [digest_text [inputs $netlists] $outdir]
    close $fh
    file rename -force $f.tmp $f
    puts "\[libchar\] wrote $f"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set outdir [expr {[llength $argv] ? [lindex $argv 0] : [mezadd::path lib]}]
    mezadd::libchar::main $outdir [lrange $argv 1 end]
}
