# views.tcl -- the library views of the cells listed in lib/cells.tcl:
#   lib/mezadd.lef   LEF abstracts (both carry variants of every cell), checked against layout
#   lib/mezadd.v     Verilog models named after the macros (from cells/<topology>/<topology>.v)
#   build/views/     the layouts (.mag, GDS per macro, and mezadd.gds with all of them)
#
#   tclsh flow/views.tcl ?OUTDIR?     (default lib/; the tests write to build/ and compare)

source [file join [file dirname [info script]] layout.tcl]
source [file join [file dirname [info script]] lef.tcl]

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
    set f [open [file join $outdir mezadd.lef] w]
    puts -nonewline $f [merge_lef $lefs]
    close $f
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
        append out "\n// $macro: cells/$topo/$topo.v\n$text"
    }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set outdir [expr {[llength $argv] ? [lindex $argv 0] : [mezadd::path lib]}]
    if {[catch {mezadd::views::build $outdir} m]} { puts stderr "views: $m"; exit 2 }
    puts "views: [dict size $m] macros -> [file join $outdir mezadd.lef], [file join $outdir mezadd.v]"
}
