# netlist.tcl -- schematic netlisting and size substitution for Mezadd cells.
#
#   mezadd::netlist::xschem cell            -> {sim lvs}  netlist the schematic twice
#   mezadd::netlist::read_sizes cell        -> dict groups {...} default {...}
#   mezadd::netlist::check_vector cell vector ?max?   -> vector (or error)
#   mezadd::netlist::sized cell vector ?max? ?limits? -> {sim_sized lvs_sized}
#   mezadd::netlist::fingers text limits    -> text with wide devices split into fingers
#
# Conventions
#   cells/<cell>/<cell>.sch   schematic; every transistor W is a size group, written W={group}
#   cells/<cell>/sizes.tcl    sets `groups` (names) and `default` (widths in um)
#   build/<cell>/netlist/     all outputs:
#       <cell>_sim.spice        X-cards (top_is_subckt 1), for ngspice and netgen
#       <cell>_lvs.spice        M-cards (lvs_netlist 1), for the KLayout LVS deck
#       <cell>_sim_sized.spice  the same with the groups replaced by numbers (um, suffix u)
#       <cell>_lvs_sized.spice

source [file join [file dirname [info script]] env.tcl]

namespace eval mezadd::netlist {
    variable min_w 0.15       ;# kit minimum W of sg13_lv_nmos / sg13_lv_pmos, um
    variable max_w_default 5.0 ;# sane upper bound for a bit-slice device, um
    # a plain decimal number: no hex, no Inf/NaN, no surrounding blanks
    variable number_re {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    # transistor count of every topology in cells/CIRCUITS.md: the schematic and both netlists
    # must have exactly this many (a cell not listed is checked against its own symbol count)
    variable device_counts {mirror28 28 domino27 27 serf10 10 gdi10 10 comp42 56}
    # most fingers a device may be drawn with (a width up to this many times its row's limit)
    variable max_fingers 4
    # the manufacturing grid a finger's width is rounded down to, um
    variable grid 0.005
}

# Fingers. A device wider than its row's limit (limits: dict sg13_lv_nmos W sg13_lv_pmos W,
# um) is drawn as n = ceil(W / limit) fingers of W / n each, rounded down to the grid: its
# card gets w = W / n and m = n x its own m, in both netlists, so the schematic LVS compares
# is the circuit drawn (n parallel devices; flow/layout.tcl lays the m copies side by side,
# sharing diffusion). A device within the limit is left as it is. Errors when more than
# max_fingers would be needed.
#   min_n  dict device-name -> fewest fingers (TiedFingers); a device listed there with n > 1
#          is split even when it fits its row (w / n must stay >= the kit minimum)
proc mezadd::netlist::fingers {text limits {min_n {}}} {
    variable max_fingers; variable grid; variable min_w
    set out {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^([XM]\S+)\s.*\s(sg13_lv_[np]mos)\s} $l -> name model]
            && [dict exists $limits $model] && [regexp -nocase {\mw=([0-9.eE+-]+)u} $l -> w]} {
            set lim [dict get $limits $model]
            set n [expr {int(ceil($w / $lim - 1e-9))}]
            if {[dict exists $min_n $name]} { set n [expr {max($n, [dict get $min_n $name])}] }
            if {$n > 1} {
                if {$w / $n < $min_w - 1e-9} {
                    error "device $name W=$w um in $n fingers (tied to its group's partner) would be [format %.3f [expr {$w / $n}]] um each, below the kit minimum $min_w"
                }
                if {$n > $max_fingers} {
                    error "device $name W=$w um needs $n fingers of its row's $lim um: at most $max_fingers"
                }
                set wf [expr {floor($w / $n / $grid + 1e-6) * $grid}]
                set m 1
                regexp -nocase {\mm=([0-9]+)} $l -> m
                regsub -nocase {\mw=[0-9.eE+-]+u} $l [format "w=%.3fu" $wf] l
                if {[regexp -nocase {\mm=[0-9]+} $l]} {
                    regsub -nocase {\mm=[0-9]+} $l "m=[expr {$m * $n}]" l
                } else { append l " m=[expr {$m * $n}]" }
            }
        }
        lappend out $l
    }
    return [join $out \n]
}

# Paths of a cell's schematic and its netlist folder.
proc mezadd::netlist::sch_path {cell} {
    return [mezadd::path cells $cell $cell.sch]
}
proc mezadd::netlist::out_dir {cell} {
    return [mezadd::build_dir $cell netlist]
}

# Our cells a schematic places (`C {<cell>/<cell>.sym} ...`, as cells/comp42 places two mirror28
# adders): one entry per instance.
proc mezadd::netlist::Placed {sch} {
    set f [open $sch r]; set txt [read $f]; close $f
    return [lmap {- sub} [regexp -all -line -inline {^C \{([A-Za-z0-9_]+)/\1\.sym\}} $txt] {set sub}]
}

# Number of transistor symbols placed in a schematic (lines `C {sg13g2_pr/sg13_*mos*.sym} ...`),
# counting through our cells it places (Placed): each instance counts its own schematic's.
#   sch  path of the .sch file
proc mezadd::netlist::sch_device_count {sch} {
    set f [open $sch r]; set txt [read $f]; close $f
    set n [regexp -all -line {^C \{[^\}]*sg13_(lv|hv)_(n|p)mos\.sym\}} $txt]
    foreach sub [Placed $sch] {
        set p [sch_path $sub]
        if {![file exists $p]} { error "schematic $sch places $sub/$sub.sym, but $p does not exist" }
        incr n [sch_device_count $p]
    }
    return $n
}

# A schematic and every schematic of our cells it places, with their symbols, nested: what its
# netlist is made from.
proc mezadd::netlist::SchFiles {sch} {
    set out [list $sch]
    foreach sub [lsort -unique [Placed $sch]] {
        lappend out {*}[SchFiles [sch_path $sub]] [mezadd::path cells $sub $sub.sym]
    }
    return [lsort -unique $out]
}

# The lines of every `.subckt NAME` of a netlist (continuation lines joined): dict NAME ->
# {ports lines}, lines the trimmed card lines between `.subckt` and `.ends`.
proc mezadd::netlist::Subckts {text} {
    regsub -all {\n[ \t]*\+} $text " " text
    set out [dict create]; set cur ""
    foreach l [split $text \n] {
        set t [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $t -> name ports]} {
            set cur $name; dict set out $cur [list [lmap p $ports {if {[string first = $p] >= 0} continue; set p}] {}]
            continue
        }
        if {$cur eq ""} continue
        if {[regexp -nocase {^\.ends} $t]} { set cur ""; continue }
        if {$t ne "" && ![string match {[*.]*} $t]} { dict set out $cur [list [lindex [dict get $out $cur] 0] [concat [lindex [dict get $out $cur] 1] [list $t]]] }
    }
    return $out
}

# The device cards of `.subckt TOP`, flat: an instance (X-card) of another subcircuit of the same
# file is expanded in place, its devices named <instance>_<device> (XFA1 + XMP1 -> XFA1_MP1, the
# card letter kept in front) and its inner nets <instance>_<net> (without the X), its ports
# replaced by the instance's nets. Returns the card lines.
#   text  netlist text;  top  subcircuit name
proc mezadd::netlist::flat_cards {text top} {
    set subs [Subckts $text]
    set key [lsearch -inline -exact -nocase [dict keys $subs] $top]
    if {$key eq ""} { error "netlist has no uncommented `.subckt $top` line" }
    return [FlatLines $subs $key]
}

proc mezadd::netlist::FlatLines {subs name} {
    set out {}
    foreach l [lindex [dict get $subs $name] 1] {
        set w [regexp -all -inline {\S+} $l]
        set sub [lsearch -inline -exact -nocase [dict keys $subs] [lindex $w end]]
        if {![string match -nocase x* $l] || $sub eq "" || [string first = [lindex $w end]] >= 0} { lappend out $l; continue }
        set inst [lindex $w 0]
        set pfx [string range $inst 1 end]_
        set ports [lindex [dict get $subs $sub] 0]
        set nets [lrange $w 1 end-1]
        if {[llength $nets] != [llength $ports]} { error "instance $inst of $sub has [llength $nets] nets for [llength $ports] ports" }
        # SPICE names are case-blind: the map is keyed upper-case; node 0 is ground everywhere
        set map [dict create 0 0]
        foreach p $ports n $nets { dict set map [string toupper $p] $n }
        foreach c [FlatLines $subs $sub] {
            set cw [regexp -all -inline {\S+} $c]
            # nets up to the model name (X: the last word without =; M: four terminals)
            set nn [expr {[string match -nocase m* $c] ? 4 : [llength [lmap x [lrange $cw 1 end] {if {[string first = $x] >= 0} continue; set x}]] - 1}]
            set new [list "[string index [lindex $cw 0] 0]$pfx[string range [lindex $cw 0] 1 end]"]
            foreach n [lrange $cw 1 $nn] { lappend new [expr {[dict exists $map [string toupper $n]] ? [dict get $map [string toupper $n]] : "$pfx$n"}] }
            lappend out [join [concat $new [lrange $cw [expr {$nn + 1}] end]] " "]
        }
    }
    return $out
}

# Device cards (lines starting with X or M) of `.subckt <cell>`, flat (see flat_cards): their names.
# Errors when the file has no uncommented `.subckt <cell>` line.
#   file  netlist path
#   cell  subcircuit name
proc mezadd::netlist::subckt_devices {file cell} {
    set f [open $file r]; set text [read $f]; close $f
    if {[lsearch -exact -nocase [dict keys [Subckts $text]] $cell] < 0} {
        error "netlist $file has no uncommented `.subckt $cell` line"
    }
    return [lmap c [flat_cards $text $cell] {if {![regexp -nocase {^[XM]} $c]} continue; lindex $c 0}]
}

# Device count a cell's netlists must have: its entry in device_counts, after checking that the
# schematic `sch` has that many transistor symbols (error naming both numbers otherwise); a cell
# not in device_counts gets its symbol count.
proc mezadd::netlist::expected_devices {cell sch} {
    variable device_counts
    set nsym [sch_device_count $sch]
    if {![dict exists $device_counts $cell]} { return $nsym }
    set expect [dict get $device_counts $cell]
    if {$nsym != $expect} {
        error "schematic $sch has $nsym transistor symbols, expected $expect for $cell"
    }
    return $expect
}

# Netlist cells/<cell>/<cell>.sch with xschem in batch, twice:
#   <cell>_sim.spice (X-cards, top_is_subckt 1) and <cell>_lvs.spice (M-cards, + lvs_netlist 1).
# Checks each output has a real `.subckt <cell>` and the expected number of devices.
# Returns {sim_path lvs_path}.
#   cell    cell name (folder under cells/)
#   expect  expected device count; "" = the cell's entry in device_counts (and then the schematic
#           must have that many transistor symbols too), else the symbols counted in the .sch
proc mezadd::netlist::xschem {cell {expect ""}} {
    set sch [sch_path $cell]
    if {![file exists $sch]} { error "schematic missing: $sch" }
    if {$expect eq ""} { set expect [expected_devices $cell $sch] }
    if {$expect == 0} { error "schematic $sch has no sg13 transistor symbols" }
    set rc [mezadd::kit_path libs.tech xschem xschemrc]
    set dir [out_dir $cell]
    set outs {}
    # our cells' folder is on the symbol path: a schematic may place another cell (cells/comp42)
    set lib "append XSCHEM_LIBRARY_PATH :[mezadd::path cells]"
    foreach {kind tcl card} [list \
        sim "set top_is_subckt 1; $lib" X \
        lvs "set top_is_subckt 1; set lvs_netlist 1; $lib" M \
    ] {
        set name ${cell}_$kind.spice
        set out [file join $dir $name]
        file delete $out
        lassign [mezadd::run [list xschem -n -s -q -x --rcfile $rc --tcl $tcl -o $dir -N $name $sch] \
                     [file join $dir ${cell}_$kind.log] $dir] code log
        if {![file exists $out]} {
            error "xschem wrote no netlist $out (exit $code); log [file join $dir ${cell}_$kind.log]"
        }
        set devs [subckt_devices $out $cell]
        if {[llength $devs] != $expect} {
            error "netlist $out has [llength $devs] devices, expected $expect"
        }
        foreach d $devs {
            if {[string toupper [string index $d 0]] ne $card} {
                error "netlist $out: device $d is not an $card-card"
            }
        }
        lappend outs $out
    }
    return $outs
}

# Size groups of a cell, read from cells/<cell>/sizes.tcl in a safe child interpreter
# (the file may only set variables; it cannot touch this interpreter or the disk).
# Returns dict: groups {names...} default {widths in um...}.
#   cell  cell name
proc mezadd::netlist::read_sizes {cell} {
    set file [mezadd::path cells $cell sizes.tcl]
    if {![file exists $file]} { error "size file missing: $file" }
    set i [interp create -safe]
    set rc [catch {
        interp invokehidden $i source $file
        set groups [$i eval {set groups}]
        set default [$i eval {set default}]
        set hold [expr {[$i eval {info exists hold}] ? [$i eval {set hold}] : {}}]
        set ranges [expr {[$i eval {info exists ranges}] ? [$i eval {set ranges}] : {}}]
        set tied [expr {[$i eval {info exists tied}] ? [$i eval {set tied}] : {}}]
        set role [expr {[$i eval {info exists role}] ? [$i eval {set role}] : ""}]
        set outputs [expr {[$i eval {info exists outputs}] ? [$i eval {set outputs}] : {}}]
    } msg]
    interp delete $i
    if {$rc} { error "cannot read $file: $msg" }
    if {[llength $groups] == 0 || [llength $groups] != [llength $default]} {
        error "$file: groups ($groups) and default ($default) differ in length"
    }
    set out [dict create groups [list {*}$groups] default [list {*}$default]]
    # optional: groups the sizing loop holds at their default (e.g. a domino keeper)
    foreach g $hold {
        if {$g ni $groups} { error "$file: hold names '$g', which is not a size group" }
    }
    if {[llength $hold]} { dict set out hold [list {*}$hold] }
    # optional: the widths the sizing loop's search may give each group (flow/sweep.tcl)
    if {[llength $ranges] % 2} { error "$file: ranges is not a list of group {widths ...} pairs" }
    foreach {g ws} $ranges {
        if {$g ni $groups} { error "$file: ranges names '$g', which is not a size group" }
        foreach w $ws {
            if {![string is double -strict $w] || $w < $::mezadd::netlist::min_w} {
                error "$file: ranges of $g: '$w' is not a width >= $::mezadd::netlist::min_w um"
            }
        }
    }
    if {[llength $ranges]} { dict set out ranges [dict create {*}$ranges] }
    # optional: sets of groups drawn in the same number of fingers (the most any of them needs)
    foreach set_ $tied {
        foreach g $set_ {
            if {$g ni $groups} { error "$file: tied names '$g', which is not a size group" }
        }
    }
    if {[llength $tied]} { dict set out tied [list {*}$tied] }
    # optional: stackbit (a bit of the inverting chain) or composite (a cell of adders, comp42)
    if {$role ni {"" stackbit composite}} { error "$file: role '$role' is not stackbit or composite" }
    if {$role ne ""} { dict set out role $role }
    # optional: the groups of the output stages (a larger drive never has them narrower)
    foreach g $outputs {
        if {$g ni $groups} { error "$file: outputs names '$g', which is not a size group" }
    }
    if {[llength $outputs]} { dict set out outputs [list {*}$outputs] }
    return $out
}

# Fingers each device must at least have because its group is tied to a wider one
# (sizes.tcl `tied`): dict device-name -> n, for the devices of the netlist text whose W is a
# tied group (W={g} or W=g), n the most ceil(W / limit) over the groups of its set.
#   text  netlist text before substitution;  groups, vector  the size vector;  tied  sets;
#   limits  dict model -> row limit (um)
proc mezadd::netlist::TiedFingers {text groups vector tied limits} {
    set wv [dict create {*}[concat {*}[lmap g $groups v $vector {list $g $v}]]]
    set dev_g [dict create]; set g_need [dict create]
    foreach l [split $text \n] {
        if {![regexp -nocase {^([XM]\S+)\s.*\s(sg13_lv_[np]mos)\s} $l -> name model]} continue
        if {![regexp -nocase {\mw=\{?(\w+)\}?} $l -> g] || ![dict exists $wv $g] || ![dict exists $limits $model]} continue
        dict set dev_g $name $g
        set n [expr {int(ceil([dict get $wv $g] / [dict get $limits $model] - 1e-9))}]
        if {![dict exists $g_need $g] || $n > [dict get $g_need $g]} { dict set g_need $g $n }
    }
    set out [dict create]
    foreach set_ $tied {
        set n 1
        foreach g $set_ { if {[dict exists $g_need $g]} { set n [expr {max($n, [dict get $g_need $g])}] } }
        dict for {d g} $dev_g { if {$g in $set_} { dict set out $d $n } }
    }
    return $out
}

# Validate a size vector (widths in um, one per group, in sizes.tcl order).
# Each entry must be a plain number, >= the kit minimum W (0.15) and <= max.
# Returns the vector; errors name the cell, the group and the bad value.
#   cell    cell name
#   vector  list of widths
#   max     upper bound in um ("" = max_w_default)
proc mezadd::netlist::check_vector {cell vector {max ""}} {
    variable min_w; variable max_w_default; variable number_re
    if {$max eq ""} { set max $max_w_default }
    set groups [dict get [read_sizes $cell] groups]
    set n [llength $groups]
    if {[llength $vector] == 0} {
        error "size vector for $cell is empty: expected $n values for groups $groups"
    }
    if {[llength $vector] != $n} {
        error "size vector for $cell has [llength $vector] values \"$vector\": expected $n for groups $groups"
    }
    foreach g $groups v $vector {
        if {![regexp $number_re $v]} {
            error "size vector for $cell: group $g value \"$v\" is not a number"
        }
        if {$v < $min_w} {
            error "size vector for $cell: group $g value \"$v\" is below the kit minimum W $min_w um"
        }
        if {$v > $max} {
            error "size vector for $cell: group $g value \"$v\" is above the maximum $max um"
        }
    }
    return $vector
}

# Replace the size groups in one netlist text by numbers in um.
# W={g} or W=g becomes W=<v>u; an existing `u` after the group is kept, not doubled.
#   text    netlist text
#   groups  group names
#   vector  widths in um
proc mezadd::netlist::substitute {text groups vector} {
    foreach g $groups v $vector {
        # longest names first would matter for prefixes (wn vs wno): match whole tokens only
        regsub -all -nocase "(=)\\{$g\\}(u?)(?=\\s|$)" $text "\\1${v}u" text
        regsub -all -nocase "(=)${g}(u?)(?=\\s|$)" $text "\\1${v}u" text
    }
    return $text
}

# Write sized copies of both netlists (netlisting first when missing or older than the .sch).
# Returns {sim_sized_path lvs_sized_path}. Errors if any group name is left in a device card.
#   cell    cell name
#   vector  widths in um, one per group (checked by check_vector)
#   max     upper bound in um ("" = default)
#   limits  dict model -> row limit in um: wider devices become fingers (see [fingers]);
#           "" = none (a netlist for simulation before any layout)
proc mezadd::netlist::sized {cell vector {max ""} {limits ""}} {
    check_vector $cell $vector $max
    set sizes [read_sizes $cell]
    set groups [dict get $sizes groups]
    set tied [expr {[dict exists $sizes tied] ? [dict get $sizes tied] : {}}]
    set dir [out_dir $cell]
    set sch [sch_path $cell]
    set sim [file join $dir ${cell}_sim.spice]
    set lvs [file join $dir ${cell}_lvs.spice]
    set newest [tcl::mathfunc::max {*}[lmap s [SchFiles $sch] {file mtime $s}]]
    if {![file exists $sim] || ![file exists $lvs] || [file mtime $sim] < $newest || [file mtime $lvs] < $newest} {
        xschem $cell
    }
    set outs {}
    foreach {src kind} [list $sim sim $lvs lvs] {
        set f [open $src r]; set txt [read $f]; close $f
        set new [substitute $txt $groups $vector]
        if {[llength $limits]} { set new [fingers $new $limits [TiedFingers $txt $groups $vector $tied $limits]] }
        set hdr "* sized by flow/netlist.tcl: [join [lmap g $groups v $vector {string cat $g=$v}] { }] (um)\n"
        foreach l [split $new \n] {
            if {[regexp {^\s*\*} $l]} continue
            foreach g $groups {
                if {[regexp -nocase "\[=\{\]$g\\M" $l]} {
                    error "sized netlist of $cell ($kind): group $g left unresolved in: $l"
                }
            }
        }
        set out [file join $dir ${cell}_${kind}_sized.spice]
        set f [open $out w]; puts -nonewline $f $hdr$new; close $f
        lappend outs $out
    }
    return $outs
}
