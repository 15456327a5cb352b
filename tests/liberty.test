# liberty.test -- the NLDM Liberty characterizer (flow/liberty.tcl).
#
# 1. Conventions read from the kit's Liberty (index, units, thresholds, operating conditions).
# 2. Self-check: the kit's sg13g2_inv_1 and sg13g2_xor2_1, re-characterized from the kit's SPICE
#    netlist at typ on the full 7 x 7 grid, against the kit's typ Liberty:
#    every entry ours/kit in 0.80-1.20 and each table's mean ratio in 0.90-1.10 (the bands of
#    mezadd::liberty::band / mean_band, stated before the first run; the kit's tables are
#    post-layout, ours pre-layout, so ours run a little fast). Leakage per state within 0.80-1.20.
# 3. mirror28 (default size, extracted netlist with C) on a reduced 3 x 3 grid (index positions
#    0 3 6) at typ and slow: every table grows with the load, OpenSTA reads the .lib without an
#    error, one arc re-simulated by an independent deck lies within 10 % of its table entry.
# Every check is also given a damaged input that it must reject.
# The full 7 x 7 run of mirror28 is `tclsh flow/liberty.tcl mirror28` (not run here).
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow liberty.tcl]

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
set tmp [file join [mezadd::path build liberty] testfiles]
file mkdir $tmp

# ---------------------------------------------------------------- 1. conventions
test liberty-1.1 {kit index: 7 x 7, input slews up to the kit's default_max_transition, loads up to inv_1's max_capacitance} -body {
    set ix [mezadd::liberty::index typ]
    set h [mezadd::liberty::header typ]
    set inv [mezadd::liberty::cell_node [mezadd::liberty::kit_lib typ] sg13g2_inv_1]
    set y [lindex [mezadd::liberty::children $inv pin Y] 0]
    list [llength [dict get $ix index_1]] [llength [dict get $ix index_2]] \
        [expr {[lindex [dict get $ix index_1] end] == [dict get $h default_max_transition]}] \
        [expr {[lindex [dict get $ix index_2] end] == [mezadd::liberty::attr $y max_capacitance]}] \
        [expr {[lindex [dict get $ix index_2] 0] == [mezadd::liberty::attr $y min_capacitance]}] \
        [dict get $ix time_ns] [dict get $ix cap_pF]
} -result {7 7 1 1 1 1.0 1.0}

test liberty-1.2 {kit conventions: 50 % delay, 20-80 % slew, operating conditions named as the kit's files} -body {
    set out {}
    foreach c {typ slow} {
        set h [mezadd::liberty::header $c]
        set th [dict get $h thresholds]
        lappend out [dict get $h operating_conditions] \
            [lsort -unique [list [dict get $th input_threshold_pct_rise] [dict get $th output_threshold_pct_fall]]] \
            [list [dict get $th slew_lower_threshold_pct_rise] [dict get $th slew_upper_threshold_pct_fall]] \
            [dict get [mezadd::liberty::corner $c] vdd] [dict get [mezadd::liberty::corner $c] temp]
    }
    set out
} -result {sg13g2_stdcell_typ_1p20V_25C 50 {20 80} 1.2 25 sg13g2_stdcell_slow_1p08V_125C 50 {20 80} 1.08 125}

# damaged kit headers (copies in build/, read at run time): no delay template; an index out of order
set kithead [slurp [mezadd::liberty::kit_lib typ]]
set kithead [string range $kithead 0 [string first "\n  cell (" $kithead]]
test liberty-1.3 {damaged header: without the delay template the reader refuses} -body {
    set t [regsub {lu_table_template \(TIMING_DELAY[^\}]*\}} $kithead ""]
    set f [mezadd::liberty::spit [file join $tmp nodelay.lib] "$t\n\}\n"]
    mezadd::liberty::header_file $f
} -returnCodes error -match glob -result {*no lu_table_template over input_net_transition x total_output_net_capacitance}

test liberty-1.4 {damaged header: an index not increasing is refused} -body {
    set ix [mezadd::liberty::index typ]
    set i1 [join [dict get $ix index_1] {, }]
    set bad [join [lreplace [dict get $ix index_1] 2 3 [lindex [dict get $ix index_1] 3] [lindex [dict get $ix index_1] 2]] {, }]
    set s [string first "lu_table_template (TIMING_DELAY" $kithead]
    set e [string first "\}" $kithead $s]
    set t "[string range $kithead 0 [expr {$s-1}]][string map [list $i1 $bad] [string range $kithead $s $e]][string range $kithead [expr {$e+1}] end]"
    set f [mezadd::liberty::spit [file join $tmp badindex.lib] "$t\n\}\n"]
    mezadd::liberty::header_file $f
} -returnCodes error -match glob -result {*delay_index_1 of TIMING_DELAY_7x7ds1 not increasing*}

test liberty-1.5 {Liberty parser: groups, simple and complex attributes, tables} -body {
    set n [lindex [mezadd::liberty::parse {library (x) { /* c */ a : 1; cell (c) { pin (Y) { function : "(A^B)";
        timing () { cell_rise (t) { index_1 ("1, 2"); index_2 ("3, 4"); values ( \
        "5, 6", \
        "7, 8"); } } } } }}] 0]
    set t [lindex [mezadd::liberty::children [lindex [mezadd::liberty::children [lindex [mezadd::liberty::children $n cell] 0] pin] 0] timing] 0]
    list [mezadd::liberty::attr $n a] [mezadd::liberty::table [lindex [mezadd::liberty::children $t cell_rise] 0]]
} -result {1 {index_1 {1 2} index_2 {3 4} values {{5 6} {7 8}}}}

test liberty-1.6 {Liberty parser: an unclosed group is an error} -body {
    mezadd::liberty::parse "library (x) \{ cell (c) \{ area : 1; \}"
} -returnCodes error -result {Liberty parse: 1 group(s) not closed}

test liberty-1.7 {full-adder arcs: 12 SUM (6 positive, 6 negative unate) + 6 COUT (positive), every when names the two side inputs} -body {
    set a [mezadd::liberty::fa_arcs]
    set n {}
    foreach o {SUM COUT} s {positive_unate negative_unate} {
        lappend n [llength [lsearch -all -index 1 $a $o]] [llength [lsearch -all -index 2 $a $s]]
    }
    list $n [lsort -unique [lmap x $a {llength [split [lindex $x 3] &]}]]
} -result {{12 12 6 6} 2}

# ---------------------------------------------------------------- 2. kit self-check (typ, 7 x 7)
set t0 [clock seconds]
set self [mezadd::liberty::kit_selfcheck]
puts "kit self-check: [dict get $self secs] s (inv_1 + xor2_1, 5 arcs, 7 x 7)"
set kl [mezadd::liberty::kit_lib typ]
foreach s [dict get $self stats] {
    lassign $s cell arc tb st
    puts [format "  %-14s %-8s %-16s n %d min %.3f max %.3f mean %.3f worst %s" $cell $arc $tb \
        [dict get $st n] [dict get $st min] [dict get $st max] [dict get $st mean] [dict get $st worst]]
    test liberty-2.1-$cell-[string map {" " _ > "" ! n} $arc]-$tb "$cell $arc $tb: every ours/kit in 0.80-1.20, mean in 0.90-1.10" -body {
        list [dict get $st n] [dict get $st ok]
    } -result {49 1}
}
test liberty-2.2 {self-check covered 5 arcs x 4 tables} -body { llength [dict get $self stats] } -result 20

test liberty-2.3 {damaged kit table (one entry halved) fails the comparison, both ways} -body {
    set c [dict get $self cells sg13g2_xor2_1]
    set a [lindex [dict get $c arcs] 0]
    set kt [mezadd::liberty::find_timing [mezadd::liberty::cell_node $kl sg13g2_xor2_1] X A positive_unate !B]
    set k [dict get $kt tables cell_rise values]
    set dmg [lset k 3 4 [expr {[lindex $k 3 4] / 2.0}]]
    set k [dict get $kt tables cell_rise values]
    list [dict get [mezadd::liberty::compare [dict get $a tables cell_rise] $k] ok] \
         [dict get [mezadd::liberty::compare [dict get $a tables cell_rise] $dmg] ok] \
         [dict get [mezadd::liberty::compare $dmg $k] ok] \
         [lrange [dict get [mezadd::liberty::compare [dict get $a tables cell_rise] $dmg] worst] 0 1]
} -result {1 0 0 {3 4}}

# leakage: the kit's when strings name the outputs too ("A&!Y"): match on the input literals
proc kit_leakage {cell inputs} {
    set n [mezadd::liberty::cell_node [mezadd::liberty::kit_lib typ] $cell]
    set out {}
    foreach g [mezadd::liberty::children $n leakage_power] {
        set wd [mezadd::liberty::when_dict [mezadd::liberty::attr $g when]]
        set w [mezadd::liberty::when_string [dict filter $wd script {k v} {expr {$k in $inputs}}] $inputs]
        dict set out $w [mezadd::liberty::attr $g value]
    }
    return $out
}
proc leak_ratios {ours kit} {
    lmap {w v} $ours { expr {$v / [dict get $kit $w]} }
}
proc in_band {rs} {
    lassign $mezadd::liberty::band lo hi
    expr {[llength $rs] > 0 && [tcl::mathfunc::min {*}$rs] >= $lo && [tcl::mathfunc::max {*}$rs] <= $hi}
}
foreach cell {sg13g2_inv_1 sg13g2_xor2_1} {
    set c [dict get $self cells $cell]
    set kleak [kit_leakage $cell [dict get $c inputs]]
    set rs [leak_ratios [dict get $c leakage] $kleak]
    puts "  $cell leakage ours/kit per state: [lmap r $rs {format %.3f $r}]"
    foreach p [dict get $c inputs] {
        set kp [lindex [mezadd::liberty::children [mezadd::liberty::cell_node $kl $cell] pin $p] 0]
        puts [format "  %s pin %s capacitance ours %.5f kit %s pF (ratio %.3f; reported, not asserted)" $cell $p \
            [dict get $c caps $p capacitance] [mezadd::liberty::attr $kp capacitance] \
            [expr {[dict get $c caps $p capacitance] / [mezadd::liberty::attr $kp capacitance]}]]
    }
    test liberty-2.4-$cell "$cell leakage of every input state within 0.80-1.20 of the kit's" -body {
        list [llength $rs] [in_band $rs]
    } -result [list [expr {1 << [llength [dict get $c inputs]]}] 1]
    test liberty-2.5-$cell "$cell damaged kit leakage (one state halved) fails" -body {
        set w [lindex [dict keys $kleak] 0]
        set d $kleak; dict set d $w [expr {[dict get $kleak $w] / 2.0}]
        in_band [leak_ratios [dict get $c leakage] $d]
    } -result 0
}

# internal power against the kit: the convention is ours (cycle VDD energy - C V^2, split evenly),
# so only a sanity band: each table's mean ratio in 0.5-2 (catches a sign, unit or load-term error)
foreach s [dict get $self power_stats] {
    lassign $s cell arc tb st
    puts [format "  %-14s %-8s %-11s ours/kit min %.3f max %.3f mean %.3f" $cell $arc $tb [dict get $st min] [dict get $st max] [dict get $st mean]]
}
test liberty-2.7 {internal power: every table's mean ratio ours/kit within the sanity band 0.5-2} -body {
    set out {}
    foreach s [dict get $self power_stats] {
        lassign $s cell arc tb st
        if {!([dict get $st mean] > 0.5 && [dict get $st mean] < 2.0)} { lappend out "$cell $arc $tb [dict get $st mean]" }
    }
    list [llength [dict get $self power_stats]] $out
} -result {10 {}}
test liberty-2.8 {internal power sanity band: our table times 3 (e.g. a missing 1/2) is caught} -body {
    set a [lindex [dict get $self cells sg13g2_inv_1 arcs] 0]
    set k [dict get [mezadd::liberty::find_power [mezadd::liberty::cell_node $kl sg13g2_inv_1] Y A ""] rise_power values]
    set m [dict get [mezadd::liberty::compare [lmap r [dict get $a tables rise_power] {lmap x $r {expr {3*$x}}}] $k] mean]
    expr {$m > 0.5 && $m < 2.0}
} -result 0

test liberty-2.6 {internal energy (rise_power, fall_power) positive everywhere on the kit cells} -body {
    set neg 0
    foreach cell {sg13g2_inv_1 sg13g2_xor2_1} {
        foreach a [dict get $self cells $cell arcs] {
            foreach tb {rise_power fall_power} { foreach r [dict get $a tables $tb] { foreach x $r { if {$x <= 0} { incr neg } } } }
        }
    }
    set neg
} -result 0

# ---------------------------------------------------------------- 3. mirror28, 3 x 3, typ and slow
set grid {0 3 6}
set t1 [clock seconds]
set spec [mezadd::liberty::mirror28_spec]
set m28 {}
foreach c {typ slow} {
    set r [mezadd::liberty::characterize $spec $c -grid $grid]
    dict set m28 $c $r
    set lib [mezadd::liberty::spit [mezadd::path build liberty mirror28_$c.lib] [mezadd::liberty::write_lib [list $r] $c]]
    dict set m28 $c lib $lib
    puts "mirror28 $c: [llength [dict get $r arcs]] arcs 3 x 3 in [dict get $r secs] s, $lib"
}
puts "mirror28 (build + 2 corners, 3 x 3): [expr {[clock seconds] - $t1}] s"
foreach c {typ slow} {
    set r [dict get $m28 $c]
    foreach a [dict get $r arcs] {
        if {[dict get $a related] eq "A" && [dict get $a when] in {"!B&!CIN" "!B&CIN"}} {
            puts [format "  %s A->%s %s cell_rise %s cell_fall %s ns" $c [dict get $a out] [dict get $a when] \
                [lmap x [lindex [dict get $a tables cell_rise] 1] {format %.3f $x}] [lmap x [lindex [dict get $a tables cell_fall] 1] {format %.3f $x}]]
        }
    }
    puts "  $c caps: [dict map {p v} [dict get $r caps] {format %.5f [dict get $v capacitance]}] pF; leakage: [dict map {w v} [dict get $r leakage] {format %.1f $v}] pW"
}

foreach c {typ slow} {
    test liberty-3.1-$c "mirror28 $c: 18 arcs, every delay and transition table grows with the load" -body {
        set bad {}
        foreach a [dict get $m28 $c arcs] {
            foreach tb {cell_rise cell_fall rise_transition fall_transition} {
                set b [mezadd::liberty::not_increasing [dict get $a tables $tb]]
                if {[llength $b]} { lappend bad "[dict get $a related]->[dict get $a out] [dict get $a when] $tb $b" }
            }
        }
        list [llength [dict get $m28 $c arcs]] $bad
    } -result {18 {}}
    test liberty-3.2-$c "mirror28 $c: 8 leakage states, all positive; input capacitances 1-20 fF" -body {
        set lk [dict values [dict get $m28 $c leakage]]
        set cp [dict values [dict map {p v} [dict get $m28 $c caps] {dict get $v capacitance}]]
        list [llength $lk] [expr {[tcl::mathfunc::min {*}$lk] > 0}] \
             [expr {[tcl::mathfunc::min {*}$cp] > 0.001 && [tcl::mathfunc::max {*}$cp] < 0.020}]
    } -result {8 1 1}
}
test liberty-3.3 {the slow corner is slower: every cell_rise/cell_fall entry of every arc} -body {
    set n 0; set faster 0
    foreach at [dict get $m28 typ arcs] as [dict get $m28 slow arcs] {
        foreach tb {cell_rise cell_fall} {
            foreach rt [dict get $at tables $tb] rs [dict get $as tables $tb] {
                foreach x $rt y $rs { incr n; if {!($y > $x)} { incr faster } }
            }
        }
    }
    list $n $faster
} -result {324 0}
test liberty-3.4 {table check: a row with two entries swapped is caught} -body {
    set t [dict get [lindex [dict get $m28 typ arcs] 0] tables cell_rise]
    set r [lindex $t 1]
    lset t 1 [list [lindex $r 0] [lindex $r 2] [lindex $r 1]]
    mezadd::liberty::not_increasing $t
} -result {{1 2}}

test liberty-3.5 {write_lib is deterministic (no date) and carries the kit's conventions} -body {
    set r [dict get $m28 typ]
    set a [mezadd::liberty::write_lib [list $r] typ]
    set b [mezadd::liberty::write_lib [list $r] typ]
    list [string equal $a $b] [regexp -nocase {date} $a] \
        [regexp {operating_conditions \(sg13g2_stdcell_typ_1p20V_25C\)} $a] \
        [regexp {function : "\(A\^B\^CIN\)";} $a] [regexp {function : "\(\(A&B\)\|\(A&CIN\)\|\(B&CIN\)\)";} $a] \
        [regexp -all {timing \(\)} $a] [regexp -all {leakage_power \(\)} $a] [regexp -all {internal_power \(\)} $a]
} -result {1 0 1 1 1 18 8 18}

foreach c {typ slow} {
    test liberty-3.6-$c "OpenSTA reads the kit's and our $c Liberty without an error and finds mirror28_even" -body {
        set s [mezadd::liberty::sta_check [list [dict get $m28 $c lib]] mirror28_even [file join $tmp sta_$c]]
        if {![dict get $s ok]} { puts [dict get $s log] }
        dict get $s ok
    } -result 1
}
test liberty-3.7 {OpenSTA check: a damaged .lib (last closing brace removed) is caught} -body {
    set t [slurp [dict get $m28 typ lib]]
    set f [mezadd::liberty::spit [file join $tmp broken.lib] [string range $t 0 [string last "\}" $t]-1]]
    dict get [mezadd::liberty::sta_check [list $f] mirror28_even [file join $tmp sta_broken]] ok
} -result 0

# re-simulation: A->SUM, positive_unate when !B&!CIN, cell_rise at the middle point of the 3 x 3
set nl [dict get $spec netlist]
set pins {A B CIN SUM COUT}
set slew [lindex [mezadd::liberty::index typ] 1 3]
set load [lindex [mezadd::liberty::index typ] 3 3]
test liberty-3.8 "re-simulated A->SUM cell_rise (independent PWL deck) at $slew ns, $load pF within 10 % of the typ table" -body {
    set r [mezadd::liberty::resim_check [dict get $m28 typ lib] mirror28_even $nl mirror28_even $pins \
        A SUM positive_unate "!B&!CIN" cell_rise $slew $load typ [file join $tmp resim]]
    puts [format "  re-simulation: sim %.4f ns, table %.4f ns, ratio %.3f" [dict get $r sim] [dict get $r table] [dict get $r ratio]]
    dict get $r ok
} -result 1
test liberty-3.9 {re-simulation check: the .lib with that delay halved fails} -body {
    set cn [mezadd::liberty::cell_node [dict get $m28 typ lib] mirror28_even]
    set v [dict get [mezadd::liberty::find_timing $cn SUM A positive_unate "!B&!CIN"] tables cell_rise values]
    set old [mezadd::liberty::Fmt [lindex $v 1 1]]
    set new [mezadd::liberty::Fmt [expr {[lindex $v 1 1] / 2.0}]]
    set t [slurp [dict get $m28 typ lib]]
    # the first occurrence of that cell_rise row is the A->SUM !B&!CIN arc (written first)
    set i [string first "related_pin : \"A\";\n        sdf_cond : \"B == 1'b0 && CIN == 1'b0\"" $t]
    set j [string first ", $old," $t [string first "cell_rise" $t $i]]
    set t "[string range $t 0 $j], $new,[string range $t [expr {$j + [string length ", $old,"]}] end]"
    set f [mezadd::liberty::spit [file join $tmp halved.lib] $t]
    set r [mezadd::liberty::resim_check $f mirror28_even $nl mirror28_even $pins \
        A SUM positive_unate "!B&!CIN" cell_rise $slew $load typ [file join $tmp resim2]]
    # the table entry really was halved (the simulation sees about twice the table) and the check fails
    list [expr {abs([dict get $r ratio] / 2.0 - 1.0) <= $mezadd::liberty::resim_tol}] [dict get $r ok]
} -result {1 0}

test liberty-3.10 {an arc given the wrong sense is an error, not a table} -body {
    mezadd::liberty::arc $nl mirror28_even $pins A SUM negative_unate "!B&!CIN" typ -grid {0} -inputs {A B CIN} -dir [file join $tmp wrongsense]
} -returnCodes error -match glob -result {*A->SUM "!B&!CIN" of mirror28_even (typ)*}
test liberty-3.11 {an arc whose when does not sensitize (A->COUT with B=CIN=0) is an error} -body {
    mezadd::liberty::arc $nl mirror28_even $pins A COUT positive_unate "!B&!CIN" typ -grid {0} -inputs {A B CIN} -dir [file join $tmp nosens]
} -returnCodes error -match glob -result {*A->COUT "!B&!CIN" of mirror28_even (typ)*}

test liberty-3.12 {an arc that leaves a side input floating is refused} -body {
    mezadd::liberty::arc $nl mirror28_even $pins A SUM positive_unate "!B" typ -grid {0} -inputs {A B CIN} -dir [file join $tmp floating]
} -returnCodes error -result {arc A->SUM: side input CIN is not held by when "!B"}

puts "liberty.test total: [expr {[clock seconds] - $t0}] s"
cleanupTests
