# stack.tcl -- the N-bit ripple stack of a topology: one GDS (flow/stack.py), both DRCs, and
# both LVS tools against a stack netlist made from the cell's xschem netlists (never from
# the layout): N instances of the cell, carries chained, ports A<i> B<i> S<i> CIN COUT.

source [file join [file dirname [info script]] cell.tcl]

namespace eval mezadd::stack {}

# Netlist text of the stack: the cell's sized netlist (X-cards or M-cards) plus a top subckt.
#   netlist  the cell's sized netlist;  cell  its subckt;  top  stack name;  n  bits
proc mezadd::stack::netlist {netlist cell top n} {
    set f [open $netlist]; set text [read $f]; close $f
    set ports [mezadd::bench::subckt_ports $netlist $cell]
    set tops {}
    for {set i 0} {$i < $n} {incr i} { lappend tops A$i B$i S$i }
    lappend tops CIN COUT
    if {"CLK" in [lmap p $ports {string toupper $p}]} { lappend tops CLK }
    lappend tops VDD VSS
    set out "* $n-bit ripple stack of $cell (flow/stack.tcl, from the cell's xschem netlist)\n$text\n"
    append out ".subckt $top [join $tops { }]\n"
    for {set i 0} {$i < $n} {incr i} {
        set map [dict create A A$i B B$i SUM S$i VDD VDD VSS VSS CLK CLK \
            CIN [expr {$i == 0 ? "CIN" : "c$i"}] COUT [expr {$i == $n - 1 ? "COUT" : "c[expr {$i + 1}]"}]]
        append out "X$i [join [lmap p $ports {dict get $map [string toupper $p]}] { }] $cell\n"
    }
    append out ".ends\n"
    return $out
}

# Build and verify the stack of a checked cell (result dict of mezadd::cell::check).
#   odd  the variant used for the odd bits (odd; "even" builds the planted fault)
# Returns dict gds klayout_drc magic_drc netgen klayout_lvs devices.
proc mezadd::stack::check {res {n 4} {odd odd}} {
    set cell [dict get $res cell]
    set top ${cell}_stack$n[expr {$odd eq "odd" ? "" : "_bad"}]
    set dir [mezadd::build_dir $cell stack]
    set gds [file join $dir $top.gds]
    lassign [mezadd::run [list $mezadd::python [mezadd::path flow stack.py] $gds $top \
        [dict get $res even gds] ${cell}_even [dict get $res $odd gds] ${cell}_$odd $n]] code log
    if {$code != 0} { error "stack.py failed: $log" }
    set out [dict create gds $gds]
    dict set out klayout_drc [dict get [mezadd::drc::klayout $gds $top [file join $dir drc]] errors]
    dict set out magic_drc [mezadd::magic::drc_gds $gds $top [file join $dir magic]]
    foreach kind {sim lvs} {
        set f [open [file join $dir ${top}_$kind.spice] w]
        puts $f [netlist [dict get $res netlist_$kind] $cell $top $n]
        close $f
    }
    set sp [mezadd::magic::extract_gds $gds $top [file join $dir extract]]
    set ng [mezadd::lvs::netgen $sp $top [file join $dir ${top}_sim.spice] $top [file join $dir lvs]]
    dict set out netgen [dict get $ng match]
    set k [mezadd::lvs::klayout $gds $top [file join $dir ${top}_lvs.spice] [file join $dir klvs]]
    # the schematic file holds the cell once and n instances of it
    set nd [expr {$n * [dict get $k devices_schematic]}]
    dict set out klayout_lvs [expr {[dict get $k pass] && [dict get $k devices_layout] == $nd}]
    dict set out devices [list [dict get $k devices_layout] $nd]
    return $out
}

# Ripple simulation of an extracted static stack (4 bits): four vectors, one per period T
#   v0 A=0111 B=0000 -> S=0111    v1 B=0001 -> 0111+0001: S=1000 (carry ripples into bit 3)
#   v2 A=1111 B=0000 -> S=1111    v3 B=0001 -> 1111+0001: S=0000, COUT=1 (full ripple)
# Each vector's outputs are checked at the end of its period (0.8/0.2 VDD, the bench's);
# delays (50 %-50 %): B0 rising to S3's last crossing in v1, to COUT's last crossing in v3.
# CIN is held at VSS.
# A clocked (domino) stack (a CLK port) gets a clock per vector: low (precharge) for the first
# half of the period, while the inputs change, high (evaluate) for the second half; besides the
# evaluate check at 0.95 T, every output must be low at 0.45 T (precharge), and the delays are
# from CLK's 50 % rise to S3 / COUT. The carry then ripples during evaluation: bit i's CIN rises
# while bit i is already evaluating, so its K = XNOR(B, CIN) node changes inside the evaluate
# phase - the risk this run is there to show.
# Returns dict ok failing d_s3_ps d_cout_ps corner clocked.
proc mezadd::stack::ripple {netlist top corner {T ""}} {
    set c [dict get $mezadd::bench::corners $corner]
    set vdd [dict get $c vdd]
    set ports [mezadd::bench::subckt_ports $netlist $top]
    set clocked [expr {"CLK" in [lmap p $ports {string toupper $p}]}]
    if {$T eq ""} { set T [expr {$clocked ? 4e-9 : 3e-9}] }
    set dir [mezadd::build_dir stack_sim ${top}_$corner]
    file copy -force [mezadd::kit_path libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set vecs {{0111 0000} {0111 0001} {1111 0000} {1111 0001}}
    set slew 40e-12
    set src {}
    foreach i {0 1 2 3} {
        foreach x {A B} k {0 1} {
            set pts [list 0 [expr {[string index [lindex $vecs 0 $k] end-$i] * $vdd}]]
            for {set v 1} {$v < 4} {incr v} {
                set a [string index [lindex $vecs $v-1 $k] end-$i]; set b [string index [lindex $vecs $v $k] end-$i]
                if {$a != $b} { lappend pts [expr {$v * $T}] [expr {$a * $vdd}] [expr {$v * $T + $slew}] [expr {$b * $vdd}] }
            }
            lappend src "V$x$i n_$x$i 0 PWL([join $pts { }])"
        }
    }
    if {$clocked} {
        set pts {0 0}
        for {set v 0} {$v < 4} {incr v} {
            lappend pts [expr {($v + 0.5) * $T}] 0 [expr {($v + 0.5) * $T + $slew}] $vdd
            if {$v < 3} { lappend pts [expr {($v + 1) * $T - $slew}] $vdd [expr {($v + 1) * $T}] 0 }
        }
        lappend src "Vclk n_CLK 0 PWL([join $pts { }])"
    }
    set map {}
    foreach p $ports {
        set u [string toupper $p]
        if {[regexp {^[AB][0-3]$} $u]} { lappend map n_$u } elseif {$u eq "VDD"} { lappend map vdd } \
            elseif {$u in {VSS VSUBS}} { lappend map 0 } elseif {$u eq "CIN"} { lappend map 0 } \
            else { lappend map n_$u }
    }
    set data [file join $dir wave.txt]
    set deck [join [list "* ripple of $top at $corner" ".lib cornerMOSlv.lib [dict get $c lib]" ".include $netlist" \
        ".temp [dict get $c temp]" ".options method=gear" "Vdd vdd 0 $vdd" {*}$src \
        "Xs [join $map { }] $top" "Cs0 n_S0 0 10f" "Cs1 n_S1 0 10f" "Cs2 n_S2 0 10f" "Cs3 n_S3 0 10f" "Cco n_COUT 0 10f" \
        ".tran 10p [expr {4 * $T}]" ".control" "set num_threads=1" "set wr_singlescale" "run" \
        "wrdata $data v(n_B0) v(n_S0) v(n_S1) v(n_S2) v(n_S3) v(n_COUT)" "quit" ".endc" ".end"] \n]
    set f [open [file join $dir ripple.spice] w]; puts $f $deck; close $f
    lassign [mezadd::run [list ngspice -b ripple.spice] [file join $dir ngspice.log] $dir] code log
    if {$code != 0 || ![file exists $data]} { error "ripple simulation of $top failed: see $dir/ngspice.log" }
    set f [open $data]; set rows [split [string trim [read $f]] \n]; close $f
    set t {}; set w {}
    foreach r $rows { if {[llength $r] == 7 && [string is double -strict [lindex $r 0]]} { lappend t [lindex $r 0]; lappend w [lrange $r 1 end] } }
    # expected S3..S0 and COUT per vector
    set expect {{0111 0} {1000 0} {1111 0} {0000 1}}
    set failing {}
    for {set v 0} {$v < 4} {incr v} {
        set ts [expr {($v + 0.95) * $T}]
        set i [lsearch -sorted -real -bisect $t $ts]
        set row [lindex $w $i]
        lassign [lindex $expect $v] s co
        set bits [list [string index $s 3] [string index $s 2] [string index $s 1] [string index $s 0] $co]
        foreach want $bits got [lrange $row 1 end] name {S0 S1 S2 S3 COUT} {
            if {($want && $got < 0.8 * $vdd) || (!$want && $got > 0.2 * $vdd)} { lappend failing "v$v $name" }
        }
        if {$clocked} {
            set pre [lindex $w [lsearch -sorted -real -bisect $t [expr {($v + 0.45) * $T}]]]
            foreach got [lrange $pre 1 end] name {S0 S1 S2 S3 COUT} {
                if {$got > 0.2 * $vdd} { lappend failing "v$v precharge $name" }
            }
        }
    }
    set d {}
    foreach v {1 3} col {4 5} {
        set t0 [expr {$v * $T + ($clocked ? 0.5 * $T : 0) + $slew / 2}]
        set tc ""
        for {set i 1} {$i < [llength $t]} {incr i} {
            set a [lindex $w $i-1 $col]; set b [lindex $w $i $col]
            if {[lindex $t $i] > $t0 && (($a - $vdd / 2) * ($b - $vdd / 2)) <= 0 && $a != $b} {
                set ta [lindex $t $i-1]; set tb [lindex $t $i]
                set tc [expr {$ta + ($vdd / 2 - $a) * ($tb - $ta) / ($b - $a)}]
                if {$tc < ($v + 1) * $T} { set last $tc }
            }
            if {[lindex $t $i] > ($v + 1) * $T} { break }
        }
        lappend d [expr {[info exists last] ? round(($last - $t0) * 1e13) / 10.0 : ""}]
        unset -nocomplain last
    }
    return [dict create corner $corner ok [expr {![llength $failing]}] failing $failing \
        d_s3_ps [lindex $d 0] d_cout_ps [lindex $d 1] clocked $clocked]
}
