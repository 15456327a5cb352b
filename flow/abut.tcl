# abut.tcl -- exhaustive abutment of the library macros: flow/abut.py writes the placements,
# the kit's run_drc.py (full set, no density) and a short check judge them; reports/abut.md
# records the verdict and a digest of every input of it. It checks the library as it is: no
# fault is planted here (tests/abut.test plants them on copies and runs these procs on them).
#
#   tclsh flow/abut.tcl ?--images 0|1? ?REPORT?   views, GDS, DRC, shorts, live rows, digest;
#                                     write REPORT (default reports/abut.md, images 1); exit 1
#                                     unless clean
#
# Parameters
#   macros     every macro of lib/cells.tcl, both carry variants (mezadd::views::build)
#   kit cells  the CORE macros of the kit's stdcell LEF (all 84, read at run time; each must be
#              in the kit GDS); row ends filled with its SPACER cells named *fill*
#   parts      abut_0 and abut_1 (macros unmirrored / mirrored in the block B: beside, pairs,
#              stacked) and, with kit_stacked 1, abut_ks_<i>: per macro, rows M K M K ... M (the
#              macro unmirrored at its own pitch; K: kit cells, both X-mirrors, each at every
#              site residue mod the macro's width), ks_rows K rows of about ks_length sites a part
#   images     1 (make abut): abut_0/1 hold B and its MX, MY, R180 images (every literal
#              placement); 0: B alone (every class). abut_ks parts have no images (every class)
#   kit_stacked  1: the abut_ks parts (every kit cell above and below every macro at every
#              site offset, both rails); 0: left out (kit_stacked is then sampled, INCOMPLETE)
#   jobs       DRC runs at once (default: nproc, the cores this process may use; the deck's
#              deep mode is single-threaded, one part per core); the short check runs with it
#   rail_hw    the rails' half height (tech/template.tcl): Metal1 within rail_hw of a row
#              edge is the shared rail and not a short
#   live       two small parts, run_drc.py and the short check at once (also tests/abut.test):
#              live_rows, rows of live_kits with every macro (beside, above, below, both
#              X-mirrors; the first macro unmirrored between side_kits); live_stacked, the
#              even macro stacked with itself and the other macros above and below (Metal2
#              shorts of it counted apart). Both must be 0 items, 0 shorts
#   side_kits  the kit cells placed either side of the first macro in the live rows
#   digest     SHA-256 of every input of the verdict (inputs): each macro's geometry (merged
#              shapes per layer and texts, not the GDS bytes), the kit stdcell GDS and LEF,
#              flow/abut.tcl, abut.py, abut_checks.py, the procs of flow/drc.tcl that run the
#              deck and count its items (not the whole file: it holds other procs), run_drc.py
#              and the deck folder; and as they are the klayout version and rail_hw

source [file join [file dirname [info script]] views.tcl]
source [file join [file dirname [info script]] drc.tcl]

namespace eval mezadd::abut {
    variable self [file normalize [info script]]
    variable jobs [expr {[catch {exec nproc} n] ? 2 : $n}]
    variable images 0
    variable kit_stacked 1
    variable ks_rows 6
    variable ks_length 2000
    variable side_kits {sg13g2_xor2_1 sg13g2_a21oi_1 sg13g2_and2_1}
    variable live_kits {sg13g2_xor2_1 sg13g2_a21oi_1 sg13g2_and2_1 sg13g2_inv_1 sg13g2_dfrbp_1}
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

# The placements: dict parts {top gds ...} cover {key {n m cn cm}} lines {...} (abut.py's summary).
#   dir  output folder;  macros  dict macro -> {gds ...}
proc mezadd::abut::generate {dir macros} {
    variable images; variable kit_stacked; variable ks_rows; variable ks_length
    set args {}
    dict for {m d} $macros { lappend args $m=[dict get $d gds] }
    set ks [expr {$kit_stacked ? "$ks_rows,$ks_length" : 0}]
    set log [py build $dir [kit gds] [kit lef] $images $ks {*}$args]
    set out [dict create lines {}]
    foreach l [split $log \n] {
        if {[regexp {^part (\S+):} $l -> top]} { dict set out parts $top [file join $dir $top.gds] }
        if {[regexp {^cover (\S+) (\d+) of (\d+) classes (\d+) of (\d+)} $l -> k n m cn cm]} {
            dict set out cover $k [list $n $m $cn $cm]
        }
        if {[regexp {^(part abut_\d:|kit cells |kit_stacked )} $l]} { dict lappend out lines $l }
    }
    return $out
}

# run_drc.py and the short check on each part, `jobs` at once (each in its own tclsh via
# `abut.tcl drc`).
#   parts  dict top -> gds;  dir  run folders;  macros  macro names (for the short check)
# Returns dict top -> {drc <mezadd::drc::klayout result> shorts <shorts result>}.
proc mezadd::abut::drc {parts dir macros} {
    variable jobs; variable self; variable Done; variable Ended
    set queue [dict keys $parts]; set running 0; set out [dict create]
    set i 0; set n [llength $queue]; array unset Done; variable Ended {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue top]
            puts "\[abut drc [incr i] of $n\] $top"; flush stdout
            # stderr joins the output: a deck crash the child ran again (flow/drc.tcl) is said
            # there, and only the child's exit status and its verdict lines count
            set ch [open |[list [info nameofexecutable] $self drc [dict get $parts $top] $top \
                [file join $dir drc_$top] {*}$macros 2>@1] r]
            fconfigure $ch -blocking 0
            set Done($ch) ""
            fileevent $ch readable [list mezadd::abut::Collect $ch $top]
            incr running
        }
        # the first job to end, whichever it is
        if {![llength $Ended]} { vwait mezadd::abut::Ended }
        set Ended [lassign $Ended job]
        lassign $job ch top
        incr running -1
        set text $Done($ch); unset Done($ch)
        if {[catch {fconfigure $ch -blocking 1; close $ch} err]} { error "abut: DRC of $top failed: $err" }
        set r [dict create]
        foreach l [split $text \n] {
            if {[regexp {^(drc|shorts) (.*)$} $l -> k v]} { dict set r $k $v }
        }
        if {![dict exists $r drc] || ![dict exists $r shorts]} { error "abut: no verdict for $top: $text" }
        dict set out $top $r
    }
    return $out
}

# fileevent handler of drc: gathers a job's output; at its end appends {channel top} to Ended.
proc mezadd::abut::Collect {ch top} {
    variable Done
    append Done($ch) [read $ch]
    if {[eof $ch]} {
        fileevent $ch readable {}
        lappend mezadd::abut::Ended [list $ch $top]
    }
}

# Short check of one part: dict shorts n kit_shorts n lines {...}.
proc mezadd::abut::shorts {gds top macros} {
    set log [py shorts $gds $top [mezadd::template::get rail_hw] {*}$macros]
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

# A GDS of rows (abut.py small): cells and macros by name, row ends filled.
#   dir  output folder;  top  its top cell (the GDS is dir/top.gds);  macros  dict macro ->
#   {gds ...} (the macros' GDS, a damaged copy as well);  rows  bottom up, "cell,cell:1,..."
#   (":1" mirrored). Returns the GDS path.
proc mezadd::abut::rows_gds {dir top macros rows} {
    file mkdir $dir
    set g [file join [file normalize $dir] $top.gds]
    set args [lmap m [dict keys $macros] { string cat $m = [dict get $macros $m gds] }]
    py small $g $top [kit gds] [kit lef] {*}$args {*}$rows
    return $g
}

# The live rows (bottom up): m unmirrored between side_kits; a kit row of live_kits both
# X-mirrors; the other macros between live_kits; m and the others mirrored between mirrored
# live_kits. Every macro meets kit cells beside it, above and below.
#   m  macro name;  others  the other macro names
proc mezadd::abut::live_rows {m others} {
    variable side_kits; variable live_kits
    set r0 [concat {*}[lmap k $side_kits {list $k $m}] [lindex $side_kits 0]]
    set r1 [concat $live_kits [lmap k $live_kits {string cat $k :1}]]
    set r2 {}; set i 0
    foreach o $others { lappend r2 [lindex $live_kits [expr {$i % [llength $live_kits]}]] $o; incr i }
    lappend r2 [lindex $live_kits [expr {$i % [llength $live_kits]}]]
    set r3 {}; set i 0
    foreach o [concat $m $others] { lappend r3 [lindex $live_kits [expr {$i % [llength $live_kits]}]]:1 $o:1; incr i }
    lappend r3 [lindex $live_kits 0]:1
    return [lmap r [list $r0 $r1 $r2 $r3] { join $r , }]
}

# The live rows GDS of a macros dict (the first macro is the one between side_kits).
#   dir  output folder;  top  top cell;  macros  dict macro -> {gds ...}
proc mezadd::abut::live_gds {dir top macros} {
    set names [dict keys $macros]
    return [rows_gds $dir $top $macros [live_rows [lindex $names 0] [lrange $names 1 end]]]
}

# The first even-bit macro (*_even) of a macros dict.
proc mezadd::abut::even {macros} {
    set e [lsearch -inline [dict keys $macros] *_even]
    if {$e eq ""} { error "abut: no *_even macro in [dict keys $macros]" }
    return $e
}

# The stacked rows GDS of a macros dict: three rows, each the even macro then the others (the
# top row in reverse order), so the even macro sits on itself and under and over the others.
#   dir  output folder;  top  top cell;  macros  dict macro -> {gds ...}
proc mezadd::abut::stacked_gds {dir top macros} {
    set e [even $macros]
    set others [lsearch -all -inline -not [dict keys $macros] $e]
    set rows [list $e,[join $others ,] $e,[join $others ,] $e,[join [lreverse $others] ,]]
    return [rows_gds $dir $top $macros $rows]
}

# The Metal2 shorts involving macro m in a short check result (Metal2: the carry stubs' layer).
#   s  shorts result (dict shorts kit_shorts lines);  m  macro name
proc mezadd::abut::metal2 {s m} {
    return [llength [lsearch -all -regexp [dict get $s lines] "^short Metal2 (\\S+ )?$m "]]
}

# The live parts of a macros dict: dict live_rows <gds> live_stacked <gds>.
#   dir  output folder;  macros  dict macro -> {gds ...}
proc mezadd::abut::live_parts {dir macros} {
    return [dict create live_rows [live_gds $dir live_rows $macros] \
        live_stacked [stacked_gds $dir live_stacked $macros]]
}

# The live verdicts from drc's result on live_parts: dict rows {items by_rule shorts} stacked
# {macro items by_rule shorts metal2}.
#   r  drc result (holding live_rows and live_stacked);  macros  dict macro -> {gds ...}
proc mezadd::abut::live_result {r macros} {
    set out [dict create]
    foreach k {rows stacked} {
        set d [dict get $r live_$k]
        dict set out $k [dict create items [dict get $d drc errors] by_rule [dict get $d drc by_rule] \
            shorts [dict get $d shorts shorts]]
    }
    set e [even $macros]
    dict set out stacked macro $e
    dict set out stacked metal2 [metal2 [dict get $r live_stacked shorts] $e]
    return $out
}

# The live checks: live_parts through run_drc.py and the short check (both at once).
#   dir  output folder;  macros  dict macro -> {gds ...}
proc mezadd::abut::live {dir macros} {
    set dir [file normalize $dir]
    return [live_result [drc [live_parts $dir $macros] $dir [dict keys $macros]] $macros]
}

# 1 when the live checks are clean: both parts 0 items and 0 shorts, no Metal2 short stacked.
proc mezadd::abut::live_ok {l} {
    expr {[dict get $l rows items] == 0 && [dict get $l rows shorts] == 0
        && [dict get $l stacked items] == 0 && [dict get $l stacked shorts] == 0
        && [dict get $l stacked metal2] == 0}
}

# The digest of every input of the verdict: dict name -> SHA-256 (abut_checks.py digest), and
# two values that are not files (klayout's version, rail_hw) as they are.
#   macros  dict macro -> {gds ...}
proc mezadd::abut::inputs {macros} {
    set args {}
    dict for {m d} $macros { lappend args macro:$m=$m@[dict get $d gds] }
    foreach w {gds lef} { lappend args kit:sg13g2_stdcell.$w=[kit $w] }
    foreach f {abut.tcl abut.py abut_checks.py} { lappend args flow:$f=[mezadd::path flow $f] }
    # of flow/drc.tcl only the procs that run the deck and count its items (the file has others)
    set t [file join [mezadd::build_dir abut] drc_procs.tcl]
    set fh [open $t w]; puts -nonewline $fh [procs {klayout KlayoutOnce count_lyrdb}]; close $fh
    lappend args flow:drc.tcl:klayout,KlayoutOnce,count_lyrdb=$t
    lappend args deck:run_drc.py=[mezadd::kit_path libs.tech klayout tech drc run_drc.py]
    lappend args deck:libs.tech/klayout/tech/drc=[mezadd::kit_path libs.tech klayout tech drc]
    set out [dict create]
    foreach l [split [py digest {*}$args] \n] {
        if {[regexp {^sha256 (\S+) ([0-9a-f]{64})$} $l -> k v]} { dict set out $k $v }
    }
    lassign [mezadd::run [list klayout -v]] code v
    # not files: the klayout that runs the deck, the short check's rail band
    dict set out tool:klayout [string map {" " _} [string trim $v]]
    dict set out value:rail_hw [mezadd::template::get rail_hw]
    return $out
}

# The source of procs of mezadd::drc as Tcl holds them (arguments with defaults, bodies).
#   names  proc names in mezadd::drc
proc mezadd::abut::procs {names} {
    set out ""
    foreach n $names {
        set p mezadd::drc::$n
        set a [lmap v [info args $p] { expr {[info default $p $v d] ? [list $v $d] : $v} }]
        append out [list proc $p $a [info body $p]] \n
    }
    return $out
}

# The digest recorded in a report: dict name -> value (lines "    sha256 NAME VALUE").
proc mezadd::abut::recorded {path} {
    set f [open $path]; set text [read $f]; close $f
    set out [dict create]
    foreach {- k v} [regexp -all -line -inline {^    sha256 (\S+) (\S+)$} $text] { dict set out $k $v }
    return $out
}

# What differs between two digests: list of "NAME changed|missing|new".
proc mezadd::abut::changed {rec now} {
    set out {}
    dict for {k v} $rec {
        if {![dict exists $now $k]} { lappend out "$k missing" } elseif {[dict get $now $k] ne $v} { lappend out "$k changed" }
    }
    dict for {k v} $now { if {![dict exists $rec $k]} { lappend out "$k new" } }
    return $out
}

# Everything: views, GDS, DRC, shorts, live checks, digest, report. Returns the result dict.
proc mezadd::abut::run {dir {report ""}} {
    set t0 [clock seconds]
    set dir [file normalize $dir]
    set steps 5
    puts "\[abut 1 of $steps\] library views"; flush stdout
    set macros [mezadd::views::build [file join $dir views]]
    puts "\[abut 2 of $steps\] placements (flow/abut.py)"; flush stdout
    set res [generate $dir $macros]
    dict set res macros [dict keys $macros]
    dict set res inputs [inputs $macros]
    puts "\[abut 3 of $steps\] run_drc.py and the short check on [dict size [dict get $res parts]] parts"; flush stdout
    set t1 [clock seconds]
    set r [drc [dict get $res parts] $dir [dict keys $macros]]
    dict set res drc_seconds [expr {[clock seconds] - $t1}]
    dict for {top d} $r {
        dict set res drc $top [dict get $d drc]
        dict set res shorts $top [dict get $d shorts]
    }
    puts "\[abut 4 of $steps\] where the items are"; flush stdout
    dict for {top gds} [dict get $res parts] {
        set d [dict get $res drc $top]
        if {[dict get $d errors]} { dict set res near $top [where [dict get $d lyrdb] $gds $top] }
    }
    puts "\[abut 5 of $steps\] live checks of the real macros"; flush stdout
    dict set res live [live [file join $dir live] $macros]
    dict set res seconds [expr {[clock seconds] - $t0}]
    set fh [open [file join $dir result.tcl] w]; puts $fh [list set res $res]; close $fh
    if {$report ne ""} { report $res $report }
    return $res
}

# Verdicts: clean (DRC 0 items, 0 shorts), cover (exhaustive sets complete), live (live_ok).
proc mezadd::abut::verdict {res} {
    set items 0; set sh 0
    dict for {top d} [dict get $res drc] { incr items [dict get $d errors] }
    dict for {top s} [dict get $res shorts] { incr sh [dict get $s shorts] }
    set cover 1
    # every class of every set; with images also every literal placement of beside, pairs, stacked
    foreach k {beside pairs stacked kit_stacked} {
        lassign [dict get $res cover $k] n m cn cm
        if {$cn != $cm || ($mezadd::abut::images && $k ne "kit_stacked" && $n != $m)} { set cover 0 }
    }
    set live [live_ok [dict get $res live]]
    set ok [expr {$items == 0 && $sh == 0 && $cover && $live}]
    return [dict create items $items shorts $sh cover $cover live $live pass $ok]
}

proc mezadd::abut::report {res path} {
    set v [verdict $res]
    set lv [dict get $res live]
    set o "# Abutment, exhaustively (flow/abut.tcl, \`make abut\`)\n\n"
    append o "Verdict: **[expr {[dict get $v pass] ? "PASS" : "FAIL"}]** -- run_drc.py items [dict get $v items],\
        shorts [dict get $v shorts], exhaustive sets [expr {[dict get $v cover] ? "complete" : "incomplete"}];\
        live check of the real macros: rows [dict get $lv rows items] items, [dict get $lv rows shorts] shorts;\
        stacked [dict get $lv stacked items] items, [dict get $lv stacked shorts] shorts, [dict get $lv stacked metal2] Metal2 shorts of the even macro.\
        Images: $mezadd::abut::images.\n\n"
    append o "This run checks the library as it is and plants no fault: tests/abut.test plants the faults\
        (NWell bottom moved, a P-row pSD cut, carry stubs run to the cell edges) on copies of a macro's\
        GDS and runs the same live checks on them.\n\n"
    append o "Macros: [join [dict get $res macros] {, }].\n\n"
    foreach l [dict get $res lines] { append o "- $l\n" }
    append o "\n| set | placements | of | classes | of |\n|---|---|---|---|---|\n"
    dict for {k c} [dict get $res cover] { append o "| $k | [join $c { | }] |\n" }
    append o "\nA class is a placement with its images (MX: rows flipped, MY: all mirrored in X), which the\
        deck's rules cannot tell apart. beside, pairs, stacked: every class, and with images 1 every literal\
        placement; kit_stacked (a kit cell, either X-mirror, above or below a macro at a site offset, either\
        rail): every class, the abut_ks parts (macros unmirrored); kit_pairs: (kit cell, macro, rail,\
        relative mirror) met at one offset or more.\n\n"
    append o "| parts | run_drc.py items | by rule | cells at the items | shorts | kit-kit merges |\n|---|---|---|---|---|---|\n"
    set rows [dict create]
    foreach top [dict keys [dict get $res parts]] {
        set d [dict get $res drc $top]
        # the abut_ks parts in one row: their sums
        set g [expr {[string match abut_ks_* $top] ? "abut_ks_*" : $top}]
        set s [dict get $res shorts $top]
        foreach {k n} [list n 1 items [dict get $d errors] shorts [dict get $s shorts] kit [dict get $s kit_shorts]] {
            dict set rows $g $k [expr {[dict exists $rows $g $k] ? [dict get $rows $g $k] + $n : $n}]
        }
        if {![dict exists $rows $g by]} { dict set rows $g by {} }
        dict for {rule n} [dict get $d by_rule] {
            set b [dict get $rows $g by]; dict incr b $rule $n; dict set rows $g by $b
        }
        if {[dict exists $res near $top]} {
            set nr [expr {[dict exists $rows $g near] ? [dict get $rows $g near] : {}}]
            dict set rows $g near [concat $nr [dict get $res near $top]]
        }
    }
    dict for {g r} $rows {
        set near [expr {[dict exists $r near] ? [dict get $r near] : ""}]
        append o "| $g ([dict get $r n]) | [dict get $r items] | [dict get $r by] | $near | [dict get $r shorts] | [dict get $r kit] |\n"
    }
    set sl {}
    dict for {top s} [dict get $res shorts] {
        foreach l [dict get $s lines] { dict incr sl [lrange $l 0 3] }
    }
    if {[dict size $sl]} {
        append o "\nShorts by layer and cell pair:\n\n"
        dict for {k n} $sl { append o "- $n x [lrange $k 1 end]\n" }
    }
    append o "\nLive (tests/abut.test runs them too): rows of [join $mezadd::abut::live_kits {, }] with every macro\
        beside, above and below ([lindex [dict get $res macros] 0] between [join $mezadd::abut::side_kits {, }]):\
        run_drc.py items [string trim "[dict get $lv rows items] [dict get $lv rows by_rule]"], shorts [dict get $lv rows shorts].\
        [dict get $lv stacked macro] stacked with itself and the other macros (three rows): run_drc.py items\
        [string trim "[dict get $lv stacked items] [dict get $lv stacked by_rule]"], shorts [dict get $lv stacked shorts],\
        Metal2 shorts of [dict get $lv stacked macro] [dict get $lv stacked metal2].\n"
    append o "\nRun time: [dict get $res seconds] s in all, run_drc.py and short check [dict get $res drc_seconds] s\
        ($mezadd::abut::jobs parts at once).\n"
    append o "\nInputs of this verdict (SHA-256; macros: their geometry; tests/abut.test recomputes them):\n\n"
    dict for {k h} [dict get $res inputs] { append o "    sha256 $k $h\n" }
    set fh [open $path w]; puts -nonewline $fh $o; close $fh
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "drc"} {
        set macros [lassign $argv - gds top dir]
        puts "drc [mezadd::drc::klayout $gds $top $dir]"
        puts "shorts [mezadd::abut::shorts $gds $top $macros]"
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
