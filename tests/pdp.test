# pdp.test -- flow/pdp.tcl against "Comparitive Analysis of New High Performance Domino Full
# Adder With Static Full Adder", section V: its power and delay tables (Tables 2 and 3) must give
# its PDP table (Table 4) to rounding (the 28T row at 1 V: 0.3922 uW x 50.654 ns = 19.87 fJ), and
# the 18.866 its text quotes for that row is flagged. The paper is a fixture
# (tests/fixtures/domino-vs-static-full-adder.txt, copied unchanged by tests/fixtures/fetch.sh).
# Run: tclsh tests/pdp.test
#
# The paper's figures are 90 nm simulations of another process. They are context for checking
# our PDP arithmetic and the paper's own consistency -- NEVER pass marks for the
# SG13G2 cells this project sizes.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow pdp.tcl]
namespace import mezadd::pdp::*

source [file join $here .. flow env.tcl]
# the domino paper, copied unchanged by tests/fixtures/fetch.sh under the name it carries in
# the shared references
set paper [file join $here fixtures domino-vs-static-full-adder.txt]
# damaged copies in this file's own build folder, never in the working folder
::tcltest::configure -tmpdir [file mkdir [mezadd::path build pdp]][mezadd::path build pdp]
set tmp [makeDirectory pdp_tmp]

# Write a copy of the paper with one regexp substitution (must hit exactly once).
proc damaged {name re sub} {
    set f [open $::paper r]; fconfigure $f -encoding utf-8; set t [read $f]; close $f
    if {[regsub -line $re $t $sub t] != 1} { error "damage '$re' did not apply" }
    set p [file join $::tmp $name]
    set f [open $p w]; fconfigure $f -encoding utf-8; puts -nonewline $f $t; close $f
    return $p
}
# Findings that are not ok, as {row check quoted} triples.
proc flagged {findings {status flag}} {
    set out {}
    foreach f $findings {
        if {[dict get $f status] eq $status} {
            lappend out [list [dict get $f row] [dict get $f check] [dict get $f quoted]]
        }
    }
    return [lsort $out]
}

test pdp-1.1 {SI product and uW x ns helper agree (fJ = 1e-15 J)} -body {
    set si [pdp 0.3922e-6 50.654e-9]
    expr {abs($si / ([pdp_fJ 0.3922 50.654] * 1e-15) - 1) < 1e-12}
} -result 1

test pdp-1.2 {rounding to printed decimals} -body {
    list [mezadd::pdp::to_places 19.8664988 19.87] [mezadd::pdp::compare_quote 15.41 15.405351] \
        [mezadd::pdp::compare_quote 15.40 15.405351] [mezadd::pdp::compare_quote 18.866 19.8664988]
} -result {19.87 ok truncated flag}

test pdp-2.1 {parsed 28T row at 1 V: 0.3922 uW x 50.654 ns rounds to 19.87 fJ} -body {
    set r [dict get [read_paper_tables $paper] 28T@1V]
    list [dict get $r power_uW] [dict get $r delay_ns] \
        [format %.2f [pdp_fJ [dict get $r power_uW] [dict get $r delay_ns]]]
} -result {0.3922 50.654 19.87}

test pdp-2.2 {all three tables parsed: 2 adders x 9 voltages} -body {
    set rows [read_paper_tables $paper]
    list [dict size $rows] [dict get $rows 27T@1.16V]
} -result {18 {power_uW 0.7962 delay_ns 30.66 pdp_table_fJ 24.411492}}

test pdp-2.3 {every row reproduces its table PDP to rounding} -body {
    set n 0
    foreach f [check_paper $paper] {
        if {[dict get $f check] ne "table_pdp"} continue
        incr n
        if {[dict get $f status] ne "ok"} { return [dict get $f msg] }
    }
    set n
} -result 18

test pdp-3.1 {all eleven prose figures found and tied to rows} -body {
    lmap q [read_paper_quotes $paper] { list [dict get $q row] [dict get $q qty] [dict get $q quoted] }
} -result {{27T@1.1V power_uW 0.7054} {28T@1.1V power_uW 0.4719} {27T@1.1V delay_ns 30.963} {28T@1.1V delay_ns 50.75} {27T@1.16V delay_ns 30.66} {27T@1V pdp_fJ 15.40} {28T@1V pdp_fJ 18.866} {{} pdp_min_fJ 15.40} {{} pdp_max_fJ 24.411} {{} pdp_min_fJ 19.866} {{} pdp_max_fJ 27.29}}

test pdp-3.2 {only 18.866 (PDP) and 30.963 (delay) disagree with the tables} -body {
    flagged [check_paper $paper]
} -result {{27T@1.1V text_delay_ns 30.963} {28T@1V text_pdp_fJ 18.866}}

test pdp-3.3 {18.866 is flagged against 19.8664988 (19.87 fJ)} -body {
    foreach f [check_paper $paper] {
        if {[dict get $f quoted] eq "18.866"} { return [list [dict get $f status] [dict get $f expected]] }
    }
} -result {flag 19.8664988}

test pdp-3.4 {15.40 is a truncation of 15.405351: a note, not a flag} -body {
    flagged [check_paper $paper] note
} -result {{27T@1V text_pdp_fJ 15.40} {{27T (min)} text_pdp_min_fJ 15.40}}

test pdp-4.1 {missing file: error names the file} -body {
    check_paper [file join $tmp nope.txt]
} -returnCodes error -match glob -result "*cannot read paper file '*nope.txt'"

test pdp-4.2 {damaged power table (0.3922 -> 0.3952) is caught on that row only} -body {
    set p [damaged power.txt {^1\t1\t0\.3922\t} "1\t1\t0.3952\t"]
    lsearch -all -inline -index 1 [flagged [check_paper $p]] table_pdp
} -result {{28T@1V table_pdp 19.8664988}}

test pdp-4.3 {damaged PDP table (15.405351 -> 15.415351) is caught} -body {
    set p [damaged pdptab.txt {\t15\.405351$} "\t15.415351"]
    lsearch -all -inline -index 1 [flagged [check_paper $p]] table_pdp
} -result {{27T@1V table_pdp 15.415351}}

test pdp-4.4 {PDP table missing: error names the file} -body {
    read_paper_tables [damaged notab.txt {^PDP Vs SUPPLY VOLTAGE$} "SOMETHING ELSE"]
} -returnCodes error -match glob -result "pdp: *notab.txt: no pdp table found"

test pdp-4.5 {row with a missing value: error names the file} -body {
    read_paper_tables [damaged short.txt {^3\t1\.04\t50\.503\t30\.71$} "3\t1.04\t50.503"]
} -returnCodes error -match glob -result "pdp: *short.txt: table row*"

test pdp-5.1 {command line prints the table and exits 1 on the flags} -body {
    set rc [catch {exec [info nameofexecutable] [file join $here .. flow pdp.tcl] $paper} out]
    list $rc [regexp {28T@1V\s+0\.3922\s+50\.654\s+19\.8664988\s+19\.8664988\s+ok} $out] \
        [regexp {FLAG: 28T@1V: text says pdp_fJ 18\.866} $out]
} -result {1 1 1}

cleanupTests
