# views.tcl -- the library views of the cells listed in lib/cells.tcl:
#   lib/mezadd.lef   LEF abstracts (both carry variants of every cell; Magic's pins and SIZE, the
#                    layouts' exact Metal2/Metal3 blockages by flow/abstract.py), checked against layout
#   lib/mezadd.v     Verilog models named after the macros (from cells/<topology>/<topology>.v)
#   build/views/     the layouts (.mag, GDS per macro, and mezadd.gds with all of them)
#
#   tclsh flow/views.tcl ?OUTDIR?     (default lib/; the tests write to build/ and compare)

source [file join [file dirname [info script]] layout.tcl]
source [file join [file dirname [info script]] lef.tcl]
source [file join [file dirname [info script]] liberty.tcl]

namespace eval mezadd::views {}

# The library cells: list of {name topology vector}.
proc mezadd::views::cells {} {
    set i [interp create -safe]
    set f [open [mezadd::path lib cells.tcl]]; set text [::read $f]; close $f
    $i eval $text
    set c [$i eval {set cells}]
    interp delete $i
    set out {}
    foreach {name topo vec} $c {
        if {![file isdirectory [mezadd::path cells $topo]]} { error "lib/cells.tcl: $name uses unknown topology $topo" }
        lappend out [list $name $topo $vec]
    }
    return $out
}

# The library's full adders: its cells but the composites (sizes.tcl `role composite`, comp42),
# which the ripple stacks leave out.
proc mezadd::views::adders {} {
    return [lmap c [cells] {
        set s [mezadd::netlist::read_sizes [lindex $c 1]]
        if {[dict exists $s role] && [dict get $s role] eq "composite"} continue
        set c
    }]
}

# Build every macro (both variants), write and check its LEF, assemble the library files.
#   outdir  where mezadd.lef and mezadd.v go
# Returns dict macro -> {lef gds layout}. Raises when a LEF disagrees with its layout.
proc mezadd::views::build {outdir} {
    file mkdir $outdir
    set dir [mezadd::build_dir views]
    set macros [dict create]
    set lefs {}
    set n [llength [cells]]; set i 0
    foreach c [cells] {
        lassign $c name topo vec
        incr i
        foreach v {even odd} {
            set macro ${name}_$v
            puts "\[views $i/$n\] $macro: layout, LEF"; flush stdout
            set lay [mezadd::layout::build $topo $vec $v]
            set w [mezadd::magic::write_cell $lay $dir $macro]
            if {[dict get $w drc_count] != 0} { error "views: $macro has [dict get $w drc_count] Magic DRC errors" }
            set lef [mezadd::lef::write $dir $macro]
            set bad [mezadd::lef::check $lef $macro $lay]
            if {[llength $bad]} { error "views: LEF of $macro disagrees with its layout: [join $bad {; }]" }
            dict set macros $macro [dict create lef $lef gds [dict get $w gds] layout $lay topology $topo]
            lappend lefs $lef
        }
    }
    # Magic's LEF of every macro, then the routing abstract (flow/abstract.py): the same pins and
    # SIZE, with exact Metal2/Metal3/Via1/Via2 blockages from the layouts (Magic's merged OBS
    # left no access point for the router on the 0.20 um Metal2 pins: DRT-0073 in block/)
    set mlef [file join $dir mezadd_magic.lef]
    set f [open $mlef w]
    puts -nonewline $f [merge_lef $lefs]
    close $f
    lassign [mezadd::run [list $mezadd::python [mezadd::path flow abstract.py] $mlef $dir [file join $outdir mezadd.lef]] \
        [file join $dir abstract.log]] code log
    if {$code != 0} { error "views: flow/abstract.py failed (exit $code): $log" }
    foreach m [dict keys $macros] {
        set bad [mezadd::lef::check [file join $outdir mezadd.lef] $m [dict get $macros $m layout]]
        if {[llength $bad]} { error "views: the routing abstract of $m disagrees with its layout: [join $bad {; }]" }
    }
    set f [open [file join $outdir mezadd.v] w]
    puts -nonewline $f [verilog $macros]
    close $f
    return $macros
}

# One LEF text from per-macro files: the header once, the MACROs in order, END LIBRARY.
proc mezadd::views::merge_lef {files} {
    set out "# Mezadd full-adder slices for IHP SG13G2 (written by flow/views.tcl from the layouts)\n"
    append out "VERSION 5.7 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n"
    foreach p $files {
        set f [open $p]; set text [::read $f]; close $f
        if {![regexp {(MACRO\s+(\S+)\s.*?\nEND\s+\2)} $text -> body]} { error "no MACRO in $p" }
        append out "\n$body\n"
    }
    append out "\nEND LIBRARY\n"
    return $out
}

# Verilog of every macro: its topology's model with the module renamed.
proc mezadd::views::verilog {macros} {
    set out "// Mezadd full-adder slices: functional models with specify blocks (flow/views.tcl)\n"
    dict for {macro d} $macros {
        set topo [dict get $d topology]
        set f [open [mezadd::path cells $topo $topo.v]]; set text [::read $f]; close $f
        if {![regsub "module\\s+$topo\\M" $text "module $macro" text]} { error "no module $topo in cells/$topo/$topo.v" }
        set text [timed $text $macro]
        append out "\n// $macro: cells/$topo/$topo.v, timing from lib/mezadd_typ.lib\n$text"
    }
    return $out
}

# The Verilog timing of a library macro, from the typ Liberty (lib/mezadd_typ.lib): its specify
# block is replaced by one path per Liberty arc, delays (rise, fall) = the Liberty's tables at the
# reference point (input/clock slew index_1[1] = 0.0966 ns, load index_2[1] = 0.0234 pF), worst
# over the arc's `when` conditions. Clocked macros: CLK edge paths, $setup of each data pin and
# edge against CLK rise and $hold against CLK fall (Liberty setup_rising / hold_falling; a
# negative limit, which Verilog timing checks do not take, is written as 0: stricter), and the
# model's behavioural setup check uses the worst setup. The topology models in cells/ keep
# their placeholders (they are not characterized; only library macros are).
proc mezadd::views::timed {text macro} {
    set lib [mezadd::path lib mezadd_typ.lib]
    if {![file exists $lib]} { error "views: $lib missing (make liberty writes it)" }
    set ref {1 1}
    set f [open $lib]; set lt [::read $f]; close $f
    set cs [string first "cell ($macro)" $lt]
    if {$cs < 0} { error "views: $lib has no cell $macro" }
    set body [string range $lt $cs [mezadd::liberty::Close $lt [string first "\{" $lt $cs]]]
    set clocked [regexp {clock : true;} $body]
    set sp {}; set paths {}
    if {$clocked} {
        foreach o {SUM COUT} {
            set r [Entry $lib $macro $o CLK "" cell_rise $ref]
            set fl [Entry $lib $macro $o CLK "" cell_fall $ref]
            lappend sp "specparam tCLK_${o}_rise = $r;" "specparam tCLK_${o}_fall = $fl;"
        }
        lappend paths "(posedge CLK => (SUM  : A ^ B ^ CIN)) = (tCLK_SUM_rise, tCLK_SUM_rise);" \
            "(posedge CLK => (COUT : A & B | A & CIN | B & CIN)) = (tCLK_COUT_rise, tCLK_COUT_rise);" \
            "(negedge CLK => (SUM  : 1'b0)) = (tCLK_SUM_fall, tCLK_SUM_fall);" \
            "(negedge CLK => (COUT : 1'b0)) = (tCLK_COUT_fall, tCLK_COUT_fall);"
        set worst 0.0
        foreach p {A B CIN} {
            foreach e {rise fall} ve {posedge negedge} {
                set su [Constraint $body $p setup_rising ${e}_constraint]
                set ho [Constraint $body $p hold_falling ${e}_constraint]
                set worst [expr {max($worst, $su)}]
                lappend sp "specparam tSU_${p}_$e = [format %.4f [expr {max(0.0, $su)}]];" "specparam tHO_${p}_$e = [format %.4f [expr {max(0.0, $ho)}]];"
                lappend paths "\$setup ($ve $p, posedge CLK, tSU_${p}_$e, notifier);" "\$hold (negedge CLK, $ve $p, tHO_${p}_$e, notifier);"
            }
        }
        # the behavioural setup check of the model: the worst setup of any pin and edge
        regsub -all {tSETUP_PLACEHOLDER} $text tSETUP text
        regsub -all {tHOLD_PLACEHOLDER} $text tHOLD text
        regsub {specparam tSETUP = [0-9.]+;} $text "specparam tSETUP = [format %.4f $worst];" text
        regsub {\s*specparam tHOLD\s*=\s*[0-9.]+;} $text "" text
        regsub {// PLACEHOLDER setup time \(ns\)} $text {// setup time (ns, worst of the Liberty's setup_rising)} text
    } else {
        # every input to every output it has arcs to (a compressor's COUT sees X1..X3 only)
        set ins [regexp -all -inline {pin \((\w+)\) \{\s*direction : "input";} $body]
        set outs [regexp -all -inline {pin \((\w+)\) \{\s*direction : "output";} $body]
        foreach {- i} $ins {
            foreach {- o} $outs {
                if {![Depends [lmap {- p} $ins {set p}] $i $o]} continue
                set ws [Whens $body $o $i]
                set r 0.0; set fl 0.0
                foreach w $ws {
                    set r [expr {max($r, [Entry $lib $macro $o $i $w cell_rise $ref])}]
                    set fl [expr {max($fl, [Entry $lib $macro $o $i $w cell_fall $ref])}]
                }
                lappend sp "specparam t${i}_${o}_rise = $r;" "specparam t${i}_${o}_fall = $fl;"
                lappend paths "($i => $o) = (t${i}_${o}_rise, t${i}_${o}_fall);"
            }
        }
    }
    set block "\n\tspecify\n\t\t// from lib/mezadd_typ.lib (typ 1.20 V 25 C) at input slew 0.0966 ns, load 0.0234 pF\n"
    foreach l $sp { append block "\t\t$l\n" }
    append block "\n"
    foreach l $paths { append block "\t\t$l\n" }
    append block "\tendspecify"
    if {![regsub {\n\s*specify\s*\n.*endspecify} $text [string map {\\ \\\\ & \\&} $block] text]} { error "views: no specify block for $macro" }
    regsub {// Timing: every (delay|number) in the specify block is a PLACEHOLDER[^\n]*\n//[^\n]*\n} $text \
        "// Timing: the specify block is written from the library's typ Liberty (flow/views.tcl).\n" text
    return $text
}

# Does output `out` of a cell with input pins `pins` depend on input `in` (its function in
# flow/bench.tcl functions: some row where toggling `in` flips `out`)? A compressor's COUT does
# not see X4 or CIN; a full adder's outputs see every input.
proc mezadd::views::Depends {pins in out} {
    set fn [mezadd::bench::Function $pins]
    set ins [dict get $mezadd::bench::functions $fn inputs]; set outs [dict get $mezadd::bench::functions $fn outputs]
    if {$in ni $ins || $out ni $outs} { error "views: the $fn function has no input $in or no output $out" }
    set k [lsearch -exact $ins $in]; set o [lsearch -exact $outs $out]
    foreach row [mezadd::bench::pattern gray [llength $ins]] {
        set flip [lreplace $row $k $k [expr {![lindex $row $k]}]]
        if {[lindex [mezadd::bench::expect $row $fn] $o] != [lindex [mezadd::bench::expect $flip $fn] $o]} { return 1 }
    }
    return 0
}

# A table entry of a Liberty arc at the reference point {i j}.
proc mezadd::views::Entry {lib cell pin rel when key ref} {
    set t [mezadd::liberty::read_table $lib $cell $pin $rel $when $key]
    if {$t eq ""} { error "views: $lib: $cell has no $key for $rel -> $pin when '$when'" }
    return [lindex $t 2 {*}$ref]
}

# The `when` conditions of the timing groups of pin `pin` related to `rel` in a cell body (an
# error when there is none: ask Depends first for a pin that may not see that input).
proc mezadd::views::Whens {body pin rel} {
    set ps [string first "pin ($pin)" $body]
    set pb [string range $body $ps [mezadd::liberty::Close $body [string first "\{" $body $ps]]]
    set out {}
    foreach {- w} [regexp -all -inline "related_pin : \"$rel\";\\s*timing_sense : \\w+;\\s*timing_type : combinational;\\s*when : \"(\[^\"\]*)\"" $pb] { lappend out $w }
    if {![llength $out]} { error "views: no arcs $rel -> $pin" }
    return $out
}

# A scalar constraint of data pin `pin`: type setup_rising|hold_falling, key rise_|fall_constraint.
proc mezadd::views::Constraint {body pin type key} {
    set ps [string first "pin ($pin)" $body]
    set pb [string range $body $ps [mezadd::liberty::Close $body [string first "\{" $body $ps]]]
    if {![regexp "timing_type : $type;\\s*rise_constraint \\(scalar\\) .\\s*values \\(\"(\[^\"\]*)\"\\);\\s*.\\s*fall_constraint \\(scalar\\) .\\s*values \\(\"(\[^\"\]*)\"\\);" $pb -> r f]} {
        error "views: no $type constraint on pin $pin"
    }
    return [expr {$key eq "rise_constraint" ? $r : $f}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set outdir [expr {[llength $argv] ? [lindex $argv 0] : [mezadd::path lib]}]
    if {[catch {mezadd::views::build $outdir} m]} { puts stderr "views: $m"; exit 2 }
    puts "views: [dict size $m] macros -> [file join $outdir mezadd.lef], [file join $outdir mezadd.v]"
}
