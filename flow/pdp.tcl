# pdp.tcl -- power-delay product (PDP = Pavg x delay) and a checker that re-derives
# the PDP table of a reference paper from its own power and delay tables.
#
# Usage: tclsh flow/pdp.tcl tests/fixtures/domino-vs-static-full-adder.txt
#
# Paper figures are context only (other process, other simulator); they are never
# pass marks for our SG13G2 cells.

namespace eval mezadd::pdp {
    namespace export pdp pdp_fJ read_paper_tables read_paper_quotes check_paper
}

# pdp -- energy per operation in joules.
#   power_W  average power, W
#   delay_s  delay, s
proc mezadd::pdp::pdp {power_W delay_s} {
    return [expr {double($power_W) * double($delay_s)}]
}

# pdp_fJ -- the same product in the units papers print.
#   power_uW  average power, uW
#   delay_ns  delay, ns
# uW x ns = 1e-6 W x 1e-9 s = 1e-15 J = 1 fJ, so the scale factors cancel and the
# plain product is already in fJ (no 1e-15 round trip to blur the last digit).
proc mezadd::pdp::pdp_fJ {power_uW delay_ns} {
    return [expr {double($power_uW) * double($delay_ns)}]
}

# decimals -- number of digits after the point in a number as printed ("19.87" -> 2).
#   num  the number as a string
proc mezadd::pdp::decimals {num} {
    set i [string first . $num]
    return [expr {$i < 0 ? 0 : [string length $num] - $i - 1}]
}

# to_places -- value rounded to the decimals of a printed reference.
#   value    number to round
#   printed  number as printed; its decimals set the precision
proc mezadd::pdp::to_places {value printed} {
    return [format %.*f [decimals $printed] $value]
}

# truncated -- printed number cut (not rounded) to n decimals, done on the string.
#   printed  number as printed
#   n        decimals to keep
proc mezadd::pdp::truncated {printed n} {
    if {[string first . $printed] < 0} { set printed $printed. }
    append printed [string repeat 0 $n]
    set i [string first . $printed]
    return [string trimright [string range $printed 0 [expr {$i + $n}]] .]
}

# volt_key -- canonical voltage text, so "1", "1.0" and "1.00" meet.
#   v  voltage as printed, in V
proc mezadd::pdp::volt_key {v} {
    return [format %g $v]
}

# read_text -- whole file as UTF-8; the error names the file.
#   path  file to read
proc mezadd::pdp::read_text {path} {
    if {![file isfile $path] || [catch {
        set f [open $path r]
        fconfigure $f -encoding utf-8
        set text [read $f]
        close $f
    } err]} {
        error "pdp: cannot read paper file '$path'" {} {MEZADD PDP NOFILE}
    }
    return $text
}

# parse_tables -- the "TABLE n" blocks whose title names power, delay or PDP.
#   text  paper text
# Returns dict kind (power|delay|pdp) -> dict "<adder>@<V>V" -> value as printed.
# Relies on: a line "TABLE n", the next non-blank line its title, header lines that
# name the adders as "<n>T ..." (column order), then rows "S.No  V  v1 v2 ...".
proc mezadd::pdp::parse_tables {text} {
    set lines [split $text \n]
    set n [llength $lines]
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} {
        if {![regexp {^\s*TABLE\s+\d+\s*$} [lindex $lines $i]]} continue
        set j [expr {$i + 1}]
        while {$j < $n && [string trim [lindex $lines $j]] eq ""} { incr j }
        set title [lindex $lines $j]
        if {[regexp -nocase {\mPDP\M|POWER\s+DELAY} $title]} {
            set kind pdp
        } elseif {[regexp -nocase {\mDELAY\M} $title]} {
            set kind delay
        } elseif {[regexp -nocase {\mPOWER\M} $title]} {
            set kind power
        } else continue
        set adders {}
        set rows [dict create]
        for {incr j} {$j < $n} {incr j} {
            set line [string trim [lindex $lines $j]]
            if {$line eq ""} continue
            if {[regexp {^\d+\s+[0-9.]+(\s+[0-9.]+)+$} $line]} {
                set f [regexp -all -inline {\S+} $line]
                set vals [lrange $f 2 end]
                if {[llength $vals] != [llength $adders]} {
                    error "table row '$line' has [llength $vals] values for [llength $adders] adders"
                }
                foreach a $adders v $vals {
                    if {![string is double -strict $v]} { error "bad number '$v' in row '$line'" }
                    dict set rows "$a@[volt_key [lindex $f 1]]V" $v
                }
            } elseif {[dict size $rows]} {
                break
            } else {
                lappend adders {*}[regexp -all -inline {\m\d+T\M} $line]
            }
        }
        if {[dict size $rows] == 0} { error "$kind table '$title' has no rows" }
        dict set out $kind $rows
    }
    return $out
}

# read_paper_tables -- rows of the power, delay and PDP tables of a paper.
#   path  paper text file
# Returns dict "<adder>@<V>V" -> {power_uW p delay_ns d pdp_table_fJ e}, values as
# printed. Errors (naming the file) if a table is missing or the tables disagree on rows.
proc mezadd::pdp::read_paper_tables {path} {
    set text [read_text $path]
    if {[catch {parse_tables $text} t]} { error "pdp: $path: $t" {} {MEZADD PDP BADTABLE} }
    foreach kind {power delay pdp} {
        if {![dict exists $t $kind]} {
            error "pdp: $path: no $kind table found" {} {MEZADD PDP NOTABLE}
        }
    }
    set keys [lsort [dict keys [dict get $t pdp]]]
    foreach kind {power delay} {
        if {[lsort [dict keys [dict get $t $kind]]] ne $keys} {
            error "pdp: $path: $kind and pdp tables list different rows" {} {MEZADD PDP BADTABLE}
        }
    }
    set rows [dict create]
    foreach k [dict keys [dict get $t pdp]] {
        dict set rows $k [dict create power_uW [dict get $t power $k] \
            delay_ns [dict get $t delay $k] pdp_table_fJ [dict get $t pdp $k]]
    }
    return $rows
}

# read_paper_quotes -- figures quoted in the prose, tied to rows.
#   path  paper text file
# Returns a list of dicts {qty power_uW|delay_ns|pdp_fJ|pdp_min_fJ|pdp_max_fJ
#   adder A row "<A>@<V>V" (or "" when the sentence does not fix one voltage) quoted q}.
# Relies on: sentences end in ". "; a figure's adder is the last "<n>T" before it in
# its sentence; its voltage is the single "<v>V" of that sentence (before or after,
# which covers "... at this voltage"); units "uW"/"μW"/"\mu\text{W}" and "ns";
# PDP as "PDP of <x>" or "PDP in a range of <x> to <y>".
proc mezadd::pdp::read_paper_quotes {path} {
    set text [regsub -all {\s+} [read_text $path] " "]
    set num {(\d+(?:\.\d+)?)}
    set pats [list \
        power_uW "${num}\\s*(?:μ|u|\\\\mu)\\s*(?:\\\\text\\{W\\}|W)" \
        delay_ns "${num}\\s*ns\\M" \
        pdp_fJ   "PDP\\s+of\\s+$num" \
        pdp_range "PDP\\s+in\\s+a\\s+range\\s+of\\s+$num\\s+to\\s+$num"]
    set quotes {}
    foreach s [split [regsub -all {\.\s+} $text \x01] \x01] {
        set volts [lsort -unique [lmap {- v} [regexp -all -inline {(\d+(?:\.\d+)?)\s*V\M} $s] {volt_key $v}]]
        foreach {qty re} $pats {
            set vars [expr {$qty eq "pdp_range" ? {m g1 g2} : {m g1}}]
            foreach $vars [regexp -all -inline -indices $re $s] {
                set before [string range $s 0 [lindex $m 0]]
                set adder [lindex [regexp -all -inline {\m\d+T\M} $before] end]
                if {$adder eq ""} continue
                set q1 [string range $s {*}$g1]
                if {$qty eq "pdp_range"} {
                    lappend quotes [dict create qty pdp_min_fJ adder $adder row "" quoted $q1] \
                        [dict create qty pdp_max_fJ adder $adder row "" quoted [string range $s {*}$g2]]
                    continue
                }
                set row [expr {[llength $volts] == 1 ? "$adder@[lindex $volts 0]V" : ""}]
                lappend quotes [dict create qty $qty adder $adder row $row quoted $q1]
            }
        }
    }
    return $quotes
}

# compare_quote -- status of a quoted figure against the printed reference value.
#   quoted  figure from the prose
#   ref     table value as printed
# ok: equals ref rounded to the quote's decimals; truncated: equals ref cut to them
# (a note, not a flag); flag: neither.
proc mezadd::pdp::compare_quote {quoted ref} {
    set d [decimals $quoted]
    if {[format %.*f $d $ref] eq $quoted} { return ok }
    if {[truncated $ref $d] eq $quoted} { return truncated }
    return flag
}

# check_paper -- findings for a paper: one per table row (computed vs table PDP) and
# one per figure quoted in the prose.
#   path  paper text file
# Returns a list of dicts {check C row R status ok|flag|note quoted Q expected E msg M}.
proc mezadd::pdp::check_paper {path} {
    set rows [read_paper_tables $path]
    set out {}
    dict for {k r} $rows {
        set tab [dict get $r pdp_table_fJ]
        set got [to_places [pdp_fJ [dict get $r power_uW] [dict get $r delay_ns]] $tab]
        set st [expr {$got eq $tab ? "ok" : "flag"}]
        lappend out [dict create check table_pdp row $k status $st quoted $tab expected $got \
            msg "$k: [dict get $r power_uW] uW x [dict get $r delay_ns] ns = $got fJ, table $tab"]
    }
    foreach q [read_paper_quotes $path] {
        dict with q {}
        if {$qty in {pdp_min_fJ pdp_max_fJ}} {
            set vals {}
            dict for {k r} $rows {
                if {[string match "$adder@*" $k]} { lappend vals [dict get $r pdp_table_fJ] }
            }
            set ref [lindex [lsort -real $vals] [expr {$qty eq "pdp_min_fJ" ? 0 : "end"}]]
            set row "$adder ([string range $qty 4 6])"
        } elseif {$row ne "" && [dict exists $rows $row]} {
            set ref [dict get $rows $row [expr {$qty eq "pdp_fJ" ? "pdp_table_fJ" : $qty}]]
        } else {
            lappend out [dict create check text_$qty row "$adder@?" status note quoted $quoted \
                expected "" msg "text quotes $qty $quoted for $adder with no single voltage"]
            continue
        }
        set st [compare_quote $quoted $ref]
        if {$st eq "ok" && $qty eq "pdp_fJ"} {
            # a quoted PDP must also match the product of the row's power and delay
            set st [compare_quote $quoted [pdp_fJ [dict get $rows $row power_uW] [dict get $rows $row delay_ns]]]
        }
        set msg "$row: text says $qty $quoted, table $ref"
        if {$st eq "truncated"} { set st note; append msg " (truncated, not rounded)" }
        lappend out [dict create check text_$qty row $row status $st quoted $quoted expected $ref msg $msg]
    }
    return $out
}

# main -- print the row table and the flags/notes; exit 1 if anything is flagged.
#   path  paper text file
proc mezadd::pdp::main {path} {
    set rows [read_paper_tables $path]
    set find [check_paper $path]
    puts [format "%-10s %10s %10s %14s %10s  %s" row P/uW D/ns PDP_table/fJ computed status]
    foreach f $find {
        if {[dict get $f check] ne "table_pdp"} continue
        set r [dict get $rows [dict get $f row]]
        puts [format "%-10s %10s %10s %14s %10s  %s" [dict get $f row] [dict get $r power_uW] \
            [dict get $r delay_ns] [dict get $r pdp_table_fJ] [dict get $f expected] [dict get $f status]]
    }
    set bad 0
    foreach f $find {
        if {[dict get $f status] eq "ok"} continue
        if {[dict get $f status] eq "flag"} { incr bad }
        puts "[string toupper [dict get $f status]]: [dict get $f msg]"
    }
    return $bad
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh [info script] paper.txt"
        exit 2
    }
    if {[catch {mezadd::pdp::main [lindex $::argv 0]} bad]} {
        puts stderr $bad
        exit 2
    }
    exit [expr {$bad > 0}]
}
