# abut.tcl -- exhaustive abutment of the library macros (issue 11): flow/abut.py writes the
# placements, the kit's run_drc.py (full set, no density) and a short check judge them.
#
#   tclsh flow/abut.tcl ?--images 0|1? ?REPORT?   views, GDS, DRC, shorts, faults; write REPORT
#                                     (default reports/abut.md, images 1); exit 1 unless clean
#
# Parameters
#   macros     every macro of lib/cells.tcl, both carry variants (mezadd::views::build)
#   kit cells  the CORE macros of the kit's stdcell LEF (all 84, read at run time; each must be
#              in the kit GDS); row ends filled with its SPACER cells named *fill*
#   parts      two GDS, abut_0 and abut_1 (macros unmirrored / mirrored in the block B)
#   images     0 (tests/abut.test): each part is B: every placement up to its MX/MY image
#              (a class), ~5 min of the deck on 2 cores; 1 (make abut): B and its MX, MY,
#              R180 images, every literal placement, ~2.5 x longer (the deck's deep mode makes
#              orientation variants of B, so the images are not free)
#   jobs       DRC runs at once (default 2: the two parts, one core each; the deck's deep
#              mode is single-threaded, and --mp splits it into slower per-table runs)
#   rail_hw    the rails' half height (tech/template.tcl): Metal1 within rail_hw of a row
#              edge is the shared rail and not a short
#   coverage   exhaustive: every macro beside every kit cell (both sides, both row orientations,
#              both X-mirrors of each), every ordered macro pair side by side, every macro over
#              every macro at every site offset. Kit cells above and below macros are sampled
#              where the beside rows meet (counted in the report): all of them at every offset
#              are 63984 classes, some 250 rows of the 84 kit cells over macro rows; a beside
#              row costs the deck ~30 s on one core, so that would be about 2 hours.
#   faults     (1) a macro copy with its NWell bottom at nwell_fault um (NW.d/NW.b beside
#              kit cells, run_drc.py); (2) an even macro copy whose carry stubs run to both
#              edges, stacked with itself and with macros above and below (short check)

source [file join [file dirname [info script]] views.tcl]
source [file join [file dirname [info script]] drc.tcl]

namespace eval mezadd::abut {
    variable self [file normalize [info script]]
    variable jobs 2
    variable images 0
    variable nwell_fault 1.675
    variable fault_kits {sg13g2_xor2_1 sg13g2_a21oi_1 sg13g2_and2_1}
}

proc mezadd::abut::kit {what} {
    set ext [dict get {gds gds lef lef} $what]
    return [mezadd::kit_path libs.ref sg13g2_stdcell $ext sg13g2_stdcell.$ext]
}

proc mezadd::abut::py {args} {
    lassign [mezadd::run [list $mezadd::python [mezadd::path flow abut.py] {*}$args]] code log
    if {$code != 0} { error "abut.py [lindex $args 0] failed (exit $code): $log" }
    return $log
}

# The placements: dict parts {top gds ...} cover {key {n m}} lines (abut.py's summary).
proc mezadd::abut::generate {dir macros} {
    set args {}
    dict for {m d} $macros { lappend args $m=[dict get $d gds] }
    variable images
    set log [py build $dir [kit gds] [kit lef] $images {*}$args]
    set out [dict create lines {}]
    foreach l [split $log \n] {
        if {[regexp {^part (\S+):} $l -> top]} { dict set out parts $top [file join $dir $top.gds] }
        if {[regexp {^cover (\S+) (\d+) of (\d+) classes (\d+) of (\d+)} $l -> k n m cn cm]} {
            dict set out cover $k [list $n $m $cn $cm]
        }
        if {[regexp {^(part|kit cells) } $l]} { dict lappend out lines $l }
    }
    return $out
}

# run_drc.py on each part, `jobs` at once (each in its own tclsh via `abut.tcl drc`).
# Returns dict top -> mezadd::drc::klayout result.
proc mezadd::abut::drc {parts dir} {
    variable jobs; variable self
    set queue [dict keys $parts]; set running {}; set out [dict create]
    set i 0; set n [llength $queue]
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set queue [lassign $queue top]
            puts "\[abut drc [incr i] of $n\] $top"; flush stdout
            set ch [open |[list [info nameofexecutable] $self drc [dict get $parts $top] $top [file join $dir drc_$top]] r]
            lappend running [list $ch $top]
        }
        set running [lassign $running first]
        lassign $first ch top
        set text [read $ch]
        if {[catch {close $ch} err]} { error "abut: DRC of $top failed: $err" }
        dict set out $top [lindex [split [string trim $text] \n] end]
    }
    return $out
}

# Short check of one part: dict shorts n kit_shorts n lines {...}.
proc mezadd::abut::shorts {gds top macros} {
    set log [py shorts $gds $top [mezadd::template::get rail_hw] {*}[dict keys $macros]]
    set out [dict create lines {}]
    foreach l [split $log \n] {
        if {[regexp {^(shorts|kit_shorts) (\d+)} $l -> k v]} { dict set out $k $v }
        if {[regexp {^(short|kit_short) } $l]} { dict lappend out lines $l }
    }
    return $out
}

# The neighbours beside which each rule fired: dict rule -> sorted list of cells.
proc mezadd::abut::where {lyrdb gds top} {
    set out [dict create]
    foreach l [split [py where $lyrdb $gds $top] \n] {
        if {[lindex $l 0] ne "item"} continue
        foreach c [lrange $l 2 end] {
            if {![dict exists $out [lindex $l 1]] || $c ni [dict get $out [lindex $l 1]]} { dict lappend out [lindex $l 1] $c }
        }
    }
    dict for {k v} $out { dict set out $k [lsort $v] }
    return $out
}

# The planted faults on small GDS: dict nwell {macro by_rule near} carry {macro fault control}
# (carry: Metal2 shorts of the even macro with its stubs run to the edges, and without).
proc mezadd::abut::faults {dir macros} {
    variable nwell_fault; variable fault_kits
    set dir [file normalize $dir]
    set m [lindex [dict keys $macros] 0]
    set f1 [file join $dir fault_nwell.gds]
    py nwell [dict get $macros $m gds] $m $nwell_fault $f1
    set row [join [concat {*}[lmap k $fault_kits {list $k $m}] [lindex $fault_kits 0]] ,]
    set g1 [file join $dir fault_nwell_rows.gds]
    py small $g1 fault_nwell [kit gds] [kit lef] $m=$f1 $row $row
    set d [mezadd::drc::klayout $g1 fault_nwell [file join $dir drc_fault_nwell]]
    set out [dict create nwell [dict create macro $m by_rule [dict get $d by_rule] \
        near [where [dict get $d lyrdb] $g1 fault_nwell]]]
    set e [lsearch -inline [dict keys $macros] *_even]
    set f2 [file join $dir fault_carry.gds]
    py carry [dict get $macros $e gds] $e [dict get $macros $e lef] $f2
    set others [lsearch -all -inline -not [dict keys $macros] $e]
    set rows [list $e,[join $others ,] $e,[join $others ,] $e,[join [lreverse $others] ,]]
    foreach kind {fault control} src [list $f2 [dict get $macros $e gds]] {
        set g [file join $dir carry_$kind.gds]
        set args [list $e=$src]
        foreach o $others { lappend args $o=[dict get $macros $o gds] }
        py small $g carry_$kind [kit gds] [kit lef] {*}$args {*}$rows
        set s [shorts $g carry_$kind $macros]
        # the shorts that count: Metal2 merges of the even macro (a domino's CLK merges elsewhere)
        set n [llength [lsearch -all -regexp [dict get $s lines] "^short Metal2 (\\S+ )?$e "]]
        dict set out carry $kind $n
    }
    dict set out carry macro $e
    return $out
}

# Everything: views, GDS, DRC, shorts, faults, report. Returns the result dict (see report).
proc mezadd::abut::run {dir {report ""}} {
    set t0 [clock seconds]
    set dir [file normalize $dir]
    set steps 5
    puts "\[abut 1 of $steps\] library views"; flush stdout
    set macros [mezadd::views::build [file join $dir views]]
    puts "\[abut 2 of $steps\] placements (flow/abut.py)"; flush stdout
    set res [generate $dir $macros]
    dict set res macros [dict keys $macros]
    puts "\[abut 3 of $steps\] run_drc.py on [dict size [dict get $res parts]] parts"; flush stdout
    set t1 [clock seconds]
    dict set res drc [drc [dict get $res parts] $dir]
    dict set res drc_seconds [expr {[clock seconds] - $t1}]
    puts "\[abut 4 of $steps\] short check"; flush stdout
    dict for {top gds} [dict get $res parts] {
        dict set res shorts $top [shorts $gds $top $macros]
        set d [dict get $res drc $top]
        if {[dict get $d errors]} { dict set res near $top [where [dict get $d lyrdb] $gds $top] }
    }
    puts "\[abut 5 of $steps\] planted faults"; flush stdout
    dict set res faults [faults $dir $macros]
    dict set res seconds [expr {[clock seconds] - $t0}]
    if {$report ne ""} { report $res $report }
    return $res
}

# Verdicts: clean (DRC 0 items, 0 shorts), cover (exhaustive sets complete), faults caught.
proc mezadd::abut::verdict {res} {
    set items 0; set sh 0
    dict for {top d} [dict get $res drc] { incr items [dict get $d errors] }
    dict for {top s} [dict get $res shorts] { incr sh [dict get $s shorts] }
    set cover 1
    # the exhaustive sets: every class; with images also every literal placement
    foreach k {beside pairs stacked} {
        lassign [dict get $res cover $k] n m cn cm
        if {$cn != $cm || ($mezadd::abut::images && $n != $m)} { set cover 0 }
    }
    set nw [dict get $res faults nwell by_rule]
    set f1 [expr {([dict exists $nw NW.d] && [dict get $nw NW.d] > 0) || ([dict exists $nw NW.b] && [dict get $nw NW.b] > 0)}]
    set f2 [expr {[dict get $res faults carry fault] > 0 && [dict get $res faults carry control] == 0}]
    return [dict create items $items shorts $sh cover $cover fault_nwell $f1 fault_carry $f2 \
        pass [expr {$items == 0 && $sh == 0 && $cover && $f1 && $f2}]]
}

proc mezadd::abut::report {res path} {
    set v [verdict $res]
    set o "# Abutment, exhaustively (flow/abut.tcl, \`make abut\`)\n\n"
    append o "Verdict: **[expr {[dict get $v pass] ? "PASS" : "FAIL"}]** -- run_drc.py items [dict get $v items],\
        shorts [dict get $v shorts], exhaustive sets [expr {[dict get $v cover] ? "complete" : "INCOMPLETE"}],\
        planted faults caught: NWell [dict get $v fault_nwell], carry [dict get $v fault_carry].\n\n"
    append o "Macros: [join [dict get $res macros] {, }].\n\n"
    foreach l [dict get $res lines] { append o "- $l\n" }
    append o "\n| set | placements | of | classes | of |\n|---|---|---|---|---|\n"
    dict for {k c} [dict get $res cover] { append o "| $k | [join $c { | }] |\n" }
    append o "\nPlacements are literal (cells, X-mirrors, side or site offset, row orientation); a class is a\
        placement together with its images (MX: rows flipped, MY: everything mirrored in X), which\
        the deck's rules cannot tell apart. beside, pairs, stacked are exhaustive (all classes;\
        all placements with images = 1, \`make abut\`). kit_stacked (a kit cell above or below a macro\
        at a site offset) is sampled where the rows meet; kit_pairs counts (kit cell, macro, shared\
        rail, relative mirror) met at one offset or more. Images: $mezadd::abut::images.\n\n"
    append o "| part | run_drc.py items | by rule | cells at the items | shorts | kit-kit merges |\n|---|---|---|---|---|---|\n"
    dict for {top d} [dict get $res drc] {
        set near [expr {[dict exists $res near $top] ? [dict get $res near $top] : ""}]
        set s [dict get $res shorts $top]
        append o "| $top | [dict get $d errors] | [dict get $d by_rule] | $near | [dict get $s shorts] | [dict get $s kit_shorts] |\n"
    }
    set sl {}
    dict for {top s} [dict get $res shorts] {
        foreach l [dict get $s lines] { dict incr sl [lrange $l 0 3] }
    }
    if {[dict size $sl]} {
        append o "\nShorts by layer and cell pair:\n\n"
        dict for {k n} $sl { append o "- $n x [lrange $k 1 end]\n" }
    }
    set nw [dict get $res faults nwell]
    append o "\nPlanted faults: (1) [dict get $nw macro] with its NWell bottom at $mezadd::abut::nwell_fault um beside\
        [join $mezadd::abut::fault_kits {, }]: [dict get $nw by_rule]; rules beside: [dict get $nw near].\
        (2) [dict get $res faults carry macro] with its carry stubs run to both edges, stacked with itself and other\
        macros: [dict get $res faults carry fault] Metal2 shorts of it (the same rows with the macro itself:\
        [dict get $res faults carry control]).\n"
    append o "\nRun time: [dict get $res seconds] s in all, run_drc.py [dict get $res drc_seconds] s\
        ($mezadd::abut::jobs parts at once).\n"
    set f [open $path w]; puts -nonewline $f $o; close $f
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "drc"} {
        lassign $argv - gds top dir
        puts [mezadd::drc::klayout $gds $top $dir]
        exit 0
    }
    set mezadd::abut::images 1
    if {[lindex $argv 0] eq "--images"} { set argv [lassign $argv - mezadd::abut::images] }
    set report [expr {[llength $argv] ? [lindex $argv 0] : [mezadd::path reports abut.md]}]
    set res [mezadd::abut::run [mezadd::build_dir abut] $report]
    set v [mezadd::abut::verdict $res]
    puts "abut: [expr {[dict get $v pass] ? "PASS" : "FAIL"}] ($v), report $report"
    exit [expr {[dict get $v pass] ? 0 : 1}]
}
