# stack.tcl -- the N-bit ripple stack of a topology: one GDS (flow/stack.py), both DRCs, and
# both LVS tools against a stack netlist made from the cell's xschem netlists (never from
# the layout): N instances of the cell, carries chained, ports A<i> B<i> S<i> CIN COUT.

source [file join [file dirname [info script]] cell.tcl]

namespace eval mezadd::stack {}

# Netlist text of the stack: the cells' sized netlists (X-cards or M-cards) plus a top subckt.
#   netlist  the cell's sized netlist;  cell  its subckt;  top  stack name;  n  bits
#   netlist2, cell2  another cell for the odd bits (an inverting carry chain); "" = the same
# A bit's carry in is its port CIN or CIN_N, its carry out COUT or COUT_N; the stack's ports
# are each bit's own (BitPort: A<i> B<i> S<i>), the first bit's carry in and the last bit's carry out.
proc mezadd::stack::netlist {netlist cell top n {netlist2 ""} {cell2 ""}} {
    if {$netlist2 eq ""} { set netlist2 $netlist; set cell2 $cell }
    set text ""
    foreach nl [lsort -unique [list $netlist $netlist2]] { set f [open $nl]; append text [read $f] \n; close $f }
    set P [dict create $cell [mezadd::bench::subckt_ports $netlist $cell] $cell2 [mezadd::bench::subckt_ports $netlist2 $cell2]]
    set first [Carry [dict get $P $cell] in]
    set last [Carry [dict get $P [expr {($n - 1) % 2 ? $cell2 : $cell}]] out]
    # each bit's own ports (all but the carries, rails and clock) get the bit's number: A<i> B<i>
    # S<i> (SUM), a compressor's X1_<i> .. CARRY_<i> (as flow/stack.py labels them)
    set own [lmap p [dict get $P $cell] {
        if {[string toupper $p] in {CIN CIN_N COUT COUT_N VDD VSS CLK}} continue
        string toupper $p
    }]
    set tops {}
    for {set i 0} {$i < $n} {incr i} { foreach p $own { lappend tops [BitPort $p $i] } }
    lappend tops $first $last
    if {"CLK" in [lmap p [dict get $P $cell] {string toupper $p}]} { lappend tops CLK }
    lappend tops VDD VSS
    set out "* $n-bit ripple stack of [lsort -unique [list $cell $cell2]] (flow/stack.tcl, from the cells' xschem netlists)\n$text\n"
    append out ".subckt $top [join $tops { }]\n"
    for {set i 0} {$i < $n} {incr i} {
        set c [expr {$i % 2 ? $cell2 : $cell}]
        set ports [dict get $P $c]
        set map [dict create VDD VDD VSS VSS CLK CLK]
        foreach p $ports {
            set u [string toupper $p]
            if {![dict exists $map $u]} { dict set map $u [BitPort $u $i] }
        }
        dict set map [string toupper [Carry $ports in]] [expr {$i == 0 ? $first : "c$i"}]
        dict set map [string toupper [Carry $ports out]] [expr {$i == $n - 1 ? $last : "c[expr {$i + 1}]"}]
        append out "X$i [join [lmap p $ports {dict get $map [string toupper $p]}] { }] $c\n"
    }
    append out ".ends\n"
    return $out
}

# A bit's own port in the stack: A B SUM of bit i -> A<i> B<i> S<i>, any other -> <port>_<i>.
proc mezadd::stack::BitPort {port i} {
    set u [string toupper $port]
    return [expr {$u in {A B} ? "$u$i" : ($u eq "SUM" ? "S$i" : "${u}_$i")}]
}

# The carry port of a cell (its port list): in -> CIN or CIN_N, out -> COUT or COUT_N.
proc mezadd::stack::Carry {ports dir} {
    set want [expr {$dir eq "in" ? {CIN CIN_N} : {COUT COUT_N}}]
    set found [lmap p $ports {expr {[string toupper $p] in $want ? $p : [continue]}}]
    if {[llength $found] != 1} { error "stack: ports {$ports} have [llength $found] carry-$dir ports of {$want} (need one)" }
    return [lindex $found 0]
}

# Build and verify the stack of a checked cell (result dict of mezadd::cell::check): even bits
# from res's even variant, odd bits from res2's odd variant.
#   res2  another checked cell for the odd bits (an inverting carry chain: mirror26 then
#         mirror32; "" = res); top  the stack's name ("" = <cell>_stack<n>)
# Returns dict gds klayout_drc magic_drc netgen klayout_lvs devices.
proc mezadd::stack::check {res {n 4} {res2 ""} {top ""}} {
    if {$res2 eq ""} { set res2 $res }
    set cell [dict get $res cell]; set cell2 [dict get $res2 cell]
    if {$top eq ""} { set top ${cell}_stack$n }
    set dir [mezadd::build_dir $cell stack]
    set gds [file join $dir $top.gds]
    lassign [mezadd::run [list $mezadd::python [mezadd::path flow stack.py] $gds $top \
        [dict get $res even gds] ${cell}_even [dict get $res2 odd gds] ${cell2}_odd $n]] code log
    if {$code != 0} { error "stack.py failed: $log" }
    set out [dict create gds $gds]
    dict set out klayout_drc [dict get [mezadd::drc::klayout $gds $top [file join $dir drc_$top]] errors]
    dict set out magic_drc [mezadd::magic::drc_gds $gds $top [file join $dir magic_$top]]
    foreach kind {sim lvs} {
        set f [open [file join $dir ${top}_$kind.spice] w]
        puts $f [netlist [dict get $res netlist_$kind] $cell $top $n [dict get $res2 netlist_$kind] $cell2]
        close $f
    }
    set sp [mezadd::magic::extract_gds $gds $top [file join $dir extract_$top]]
    set ng [mezadd::lvs::netgen $sp $top [file join $dir ${top}_sim.spice] $top [file join $dir lvs_$top]]
    dict set out netgen [dict get $ng match]
    set k [mezadd::lvs::klayout $gds $top [file join $dir ${top}_lvs.spice] [file join $dir klvs_$top]]
    # the schematic file holds each cell once and n instances: its devices, counted per bit
    set nd 0
    for {set i 0} {$i < $n} {incr i} { set r [expr {$i % 2 ? $res2 : $res}]; incr nd [mezadd::lvs::devices [dict get $r netlist_lvs] [dict get $r cell]] }
    dict set out klayout_lvs [expr {[dict get $k pass] && [dict get $k devices_layout] == $nd}]
    dict set out devices [list [dict get $k devices_layout] $nd]
    return $out
}

# Ripple simulation of an extracted stack of n bits (n from its ports A0..A<n-1>): four
# vectors, one per period T (shown for n = 4; the pattern is the same for any n)
#   v0 A=0111 B=0000 -> S=0111    v1 B=0001 -> 0111+0001: S=1000 (carry ripples into bit n-1)
#   v2 A=1111 B=0000 -> S=1111    v3 B=0001 -> 1111+0001: S=0000, COUT=1 (full ripple)
# Each vector's outputs are checked at the end of its period (0.8/0.2 VDD, the bench's);
# delays (50 %-50 %): B0 rising to S<n-1>'s last crossing in v1 (d_smsb_ps), to COUT's last
# crossing in v3 (d_cout_ps). CIN is held at VSS (an inverting chain's CIN_N at VDD; a COUT_N
# is checked inverted). T defaults to 3 ns (4 ns clocked) for 4
# bits and grows with n (0.5 ns a bit beyond 4).
# A clocked (domino) stack (a CLK port) gets a clock per vector: low (precharge) for the first
# half of the period, while the inputs change, high (evaluate) for the second half; besides the
# evaluate check at 0.95 T, every output must be low at 0.45 T (precharge), and the delays are
# from CLK's 50 % rise to S<n-1> / COUT. The carry then ripples during evaluation: bit i's CIN
# rises while bit i is already evaluating, so its K = XNOR(B, CIN) node changes inside the
# evaluate phase - the risk this run is there to show.
# Returns dict ok failing d_smsb_ps d_cout_ps bits corner clocked.
proc mezadd::stack::ripple {netlist top corner {T ""}} {
    set c [dict get $mezadd::bench::corners $corner]
    set vdd [dict get $c vdd]
    set ports [mezadd::bench::subckt_ports $netlist $top]
    set clocked [expr {"CLK" in [lmap p $ports {string toupper $p}]}]
    set n [llength [lsearch -all -regexp [lmap p $ports {string toupper $p}] {^A[0-9]+$}]]
    if {$n < 2} { error "ripple: $top has $n A<i> ports (need 2 or more)" }
    if {$T eq ""} { set T [expr {($clocked ? 4e-9 : 3e-9) + max(0, $n - 4) * 0.5e-9}] }
    set dir [mezadd::build_dir stack_sim ${top}_$corner]
    file copy -force [mezadd::kit_path libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set ones [string repeat 1 $n]; set zeros [string repeat 0 $n]; set one [string range $zeros 1 end]1
    set vecs [list [list 0[string range $ones 1 end] $zeros] [list 0[string range $ones 1 end] $one] \
        [list $ones $zeros] [list $ones $one]]
    set slew 40e-12
    set src {}
    for {set i 0} {$i < $n} {incr i} {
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
    # the carry ports of the stack: CIN held at 0 (CIN_N, an inverting chain's, at VDD); COUT
    # expected as the sum's carry (COUT_N: inverted)
    set cin [string toupper [Carry $ports in]]; set cout [string toupper [Carry $ports out]]
    set map {}
    foreach p $ports {
        set u [string toupper $p]
        if {[regexp {^[AB][0-9]+$} $u]} { lappend map n_$u } elseif {$u eq "VDD"} { lappend map vdd } \
            elseif {$u in {VSS VSUBS}} { lappend map 0 } elseif {$u eq $cin} { lappend map [expr {$u eq "CIN" ? 0 : "vdd"}] } \
            elseif {$u eq $cout} { lappend map n_COUT } else { lappend map n_$u }
    }
    set data [file join $dir wave.txt]
    set deck [join [list "* ripple of $top at $corner" ".lib cornerMOSlv.lib [dict get $c lib]" ".include $netlist" \
        ".temp [dict get $c temp]" ".options method=gear" "Vdd vdd 0 $vdd" {*}$src \
        "Xs [join $map { }] $top" {*}[lmap i [Bits $n] {set x "Cs$i n_S$i 0 10f"}] "Cco n_COUT 0 10f" \
        ".tran 10p [expr {4 * $T}]" ".control" "set num_threads=1" "set wr_singlescale" "run" \
        "wrdata $data v(n_B0) [join [lmap i [Bits $n] {set x "v(n_S$i)"}] { }] v(n_COUT)" "quit" ".endc" ".end"] \n]
    set f [open [file join $dir ripple.spice] w]; puts $f $deck; close $f
    lassign [mezadd::run [list ngspice -b ripple.spice] [file join $dir ngspice.log] $dir] code log
    if {$code != 0 || ![file exists $data]} { error "ripple simulation of $top failed: see $dir/ngspice.log" }
    set f [open $data]; set rows [split [string trim [read $f]] \n]; close $f
    set t {}; set w {}
    # wr_singlescale: time, then B0, S0..S<n-1>, COUT
    foreach r $rows { if {[llength $r] == $n + 3 && [string is double -strict [lindex $r 0]]} { lappend t [lindex $r 0]; lappend w [lrange $r 1 end] } }
    # expected S<n-1>..S0 and COUT per vector
    set expect [list [list 0[string range $ones 1 end] 0] [list 1[string range $zeros 1 end] 0] [list $ones 0] [list $zeros 1]]
    set names [concat [lmap i [Bits $n] {set x S$i}] COUT]
    set failing {}
    for {set v 0} {$v < 4} {incr v} {
        set ts [expr {($v + 0.95) * $T}]
        set i [lsearch -sorted -real -bisect $t $ts]
        set row [lindex $w $i]
        lassign [lindex $expect $v] s co
        if {$cout eq "COUT_N"} { set co [expr {!$co}] }
        set bits [concat [lmap i [Bits $n] {string index $s end-$i}] $co]
        foreach want $bits got [lrange $row 1 end] name $names {
            if {($want && $got < 0.8 * $vdd) || (!$want && $got > 0.2 * $vdd)} { lappend failing "v$v $name" }
        }
        if {$clocked} {
            set pre [lindex $w [lsearch -sorted -real -bisect $t [expr {($v + 0.45) * $T}]]]
            foreach got [lrange $pre 1 end] name $names {
                if {$got > 0.2 * $vdd} { lappend failing "v$v precharge $name" }
            }
        }
    }
    set d {}
    foreach v {1 3} col [list $n [expr {$n + 1}]] {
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
        d_smsb_ps [lindex $d 0] d_cout_ps [lindex $d 1] bits $n clocked $clocked]
}

# 0 .. n-1
proc mezadd::stack::Bits {n} { set out {}; for {set i 0} {$i < $n} {incr i} { lappend out $i }; return $out }
