# bench.tcl -- one ngspice transient bench for every Mezadd full-adder cell.
#
#   mezadd::bench::run         netlist subckt ?-option value ...?  -> result dict (one corner)
#   mezadd::bench::run_corners netlist subckt corners ?-option value ...?
#                                  -> dict corner -> result dict (corners run in parallel)
#   mezadd::bench::run_set     {{netlist subckt ?-option value ...?} ...}
#                                  -> list of result dicts, in order (all runs in parallel)
#   mezadd::bench::swing_verdict result  -> {ok|REJECTED swing failing_rows}
#
# The DUT: any subcircuit with ports A B CIN SUM COUT (and VDD VSS), in any order, or a 4:2
# compressor's X1 X2 X3 X4 CIN SUM CARRY COUT (`functions` below: the ports say which). The .subckt
# line of the netlist is read for the pin order; pins are matched by name (case-insensitive).
# Extra ports: VSUBS/SUB/GND/VPW -> VSS, VNW/NWELL/VPB -> VDD, anything else -> its own node
# held by 1 GOhm to ground (reported in `extra_ports`). A missing VDD/VSS port is reached as a
# .global net of that name (extraction that keeps the rails global); a missing signal port is an error.
# Works on xschem X-card netlists (sized, pre-layout) and on Magic extractions.
#
# Stated conditions (defaults; every one can be changed by an option and is returned in the result)
#   corners  table `corners` below: tt = mos_tt 1.20 V 25 C; ss = mos_ss 1.08 V 125 C; also ff
#            (mos_ff 1.32 V -40 C), sf and fs (1.20 V 25 C); -vdd V: another supply at a corner
#   load     -load_fF 10      a fixed 10 fF to ground on SUM and on COUT (about FO4 of the kit's
#                              inv_1 plus a short wire); inputs are ideal sources (no input load cost)
#   slew     -slew_ps 40      linear input ramps, 40 ps 0-100 % (= 32 ps 10-90 %)
#   rate     -period_ns 2     one input vector every 2 ns (500 M vectors/s); one input toggles per vector
#   pattern  -pattern euler   25 vectors: an Euler circuit of the 3-cube (A B CIN), so every one of
#                              the 24 single-input toggles (each row x each input, both directions) occurs
#                              once and all 8 rows are visited; in a full adder each of them flips SUM,
#                              and the 12 with the other two inputs unequal flip COUT too (a compressor:
#                              the 5-cube, 161 vectors, all 32 rows, every one of its 160 toggles)
#            -pattern gray    9 vectors: the Gray cycle 000 001 011 010 110 111 101 100 000
#                              (all 8 rows, 8 toggles; a quick check, CIN->COUT falls only)
#   step     -step_ps 10      .tran step
#   solver   .options method=gear (no trapezoidal ringing on the fast edges)
#   threshold `thresholds`: logic 1 = V > 0.8 VDD, logic 0 = V < 0.2 VDD, sampled at 95 % of each vector
#
# Measures (post-processed in Tcl from one wrdata file; no .meas)
#   rows_ok       every sample of every vector gives the right SUM and COUT, and all 8 rows are visited
#   failing_rows  rows "A B CIN" with a wrong sample
#   d_sum_ps      worst delay of any input toggle to SUM, 50 % input to the last 50 % crossing of SUM
#                 within the vector (rise and fall: d_sum_rise_ps, d_sum_fall_ps)
#   d_cout_ps     worst CIN -> COUT delay (toggles of CIN that flip COUT), also d_cout_any_ps (A/B/CIN)
#   d_worst_ps    max(d_sum_ps, d_cout_any_ps)
#   a compressor: d_sum_ps, d_carry_ps, d_cout_ps = worst delay of ANY input toggle to that output
#                 (COUT does not depend on CIN), with _rise/_fall; d_cin_ps = worst CIN -> SUM or
#                 CARRY; d_worst_ps the max of the three outputs
#   p_avg_uW      VDD x mean supply current over vectors 2..N (one toggle per period, leakage included)
#   pdp_fJ        p_avg_uW x d_worst_ps
#   swing         (min high level - max low level) / VDD over all samples of SUM and COUT;
#                 also swing_hi (min high / VDD) and swing_lo (max low / VDD)
#   row_levels    dict "A B CIN" -> {sum {expected V} cout {expected V}}: the weakest level of each
#                 output on each row over all its samples (min V where 1 is expected, max V where 0);
#                 clocked cells also precharge_levels "A B CIN" -> {sum V cout V} (max at the precharge sample)
#   swing_verdict {ok|REJECTED swing failing_rows} from swing_verdict (below); swing_min is stated too
#   p_vdd_uW      VDD x mean VDD supply current (static cells: = p_avg_uW)
#   e_cycle_fJ    energy per vector period: p_avg_uW x period
#   e_in_fJ       NOT in p_avg_uW / e_cycle_fJ (the inputs stay ideal, as stated above): VDD x the charge
#                 the A, B, CIN sources deliver per vector (positive part), i.e. what drivers of the
#                 inputs would draw for this cell. Pass-transistor cells take most of their energy
#                 this way (their VDD current can even be slightly negative): compare with it in view
#
# Swing verdict (separate from rows_ok, which only asks for the right logic at 0.8/0.2 VDD):
#   a cell is REJECTED when, on any row, SUM or COUT has a high level below swing_min x VDD or a
#   low level above (1 - swing_min) x VDD. swing_min is the one number below (namespace variable).
#   A pass-transistor cell can be logically right (rows_ok 1) and still REJECTED on swing.
#
# Clocked (domino) cells: a subckt with a CLK port gets a clock, one cycle per vector period T
# (times from the start of vector k at k*T; `clock` below; every ramp is -slew_ps, 0-100 %):
#   0          CLK starts falling (precharge phase; CLK is low, 0 V, from slew to rise*T)
#   in*T       the inputs of vector k start their ramp (0.1 T: inside precharge, after CLK is fully
#              low, so the footers are off while the static front end K/kb/ab settles)
#   pre*T      precharge sample: both SUM and COUT must be < lo x VDD (0.45 T, just before CLK rises)
#   rise*T     CLK starts rising (evaluate phase; 0.5 T: 50 % duty, setup from the input's 50 % to
#              CLK's 50 % = (rise - in) T, 800 ps at T = 2 ns)
#   sample*T   evaluate sample (0.95 T): logic check of SUM and COUT as for static cells
#   T          CLK falls again (next vector)
# Measures added for clocked cells (and what the static keys mean for them):
#   eval_ok, eval_failing_rows          logic at the evaluate sample
#   precharge_ok, precharge_failing_rows  both outputs low at the precharge sample ("A B CIN" = the
#                                       row being applied during that precharge)
#   rows_ok       eval_ok AND precharge_ok AND all 8 rows visited; failing_rows = union of both lists
#   d_clk_sum_ps, d_clk_cout_ps   worst CLK-rise 50 % -> output-rise 50 % over the vectors where the
#                 output evaluates to 1 (a domino output only moves on those) and ends right at the
#                 evaluate sample (a wrong one is in failing_rows and missing_edges, not a delay); = d_sum_ps, d_cout_ps,
#                 d_sum_rise_ps, d_cout_rise_ps, d_cout_any_ps; d_worst_ps = the max of the two
#   d_pre_sum_ps, d_pre_cout_ps   worst CLK-fall 50 % -> output-fall 50 % (precharge reset), over the
#                 vectors whose previous evaluate sample was high;
#                 = d_sum_fall_ps, d_cout_fall_ps
#   d_in_sum_ps, d_in_cout_ps     input-to-output THROUGH the clock edge: from the toggling input's
#                 50 % (during precharge) to the output's 50 % rise in the following evaluate phase,
#                 vectors 2..N where the output evaluates to 1. It equals (rise - in) x T + d_clk (the setup
#                 time fixed by the stated clock timing, plus the gate): reported, but not a gate delay
#   e_vdd_fJ      VDD supply energy per cycle (vectors 2..N)
#   q_clk_fC      charge drawn out of the CLK source per cycle (positive part of its current: the
#                 charge a real clock driver must supply to the CLK pin)
#   e_clk_fJ      VDD x q_clk_fC: the energy a CMOS clock driver on the same VDD draws to deliver that
#                 charge. (An ideal ramp source gets back on the falling edge what it gave on the
#                 rising one; its net v x i integral is reported as e_clk_src_fJ, near 0 by design.)
#   e_cycle_fJ    e_vdd_fJ + e_clk_fJ;  p_avg_uW = e_cycle_fJ / T (clock included), p_vdd_uW = VDD only,
#                 p_clk_uW = e_clk_fJ / T; pdp_fJ = p_avg_uW x d_worst_ps as for static cells
#   clk_period_ns clk_duty clk_fall_ps clk_rise_ps t_in_ps t_pre_sample_ps t_eval_sample_ps  the timing

source [file join [file dirname [info script]] env.tcl]

namespace eval mezadd::bench {
    # corner name -> ngspice library section, supply voltage (V), temperature (C)
    # (tt and ss are the loop's and the library's; ff, sf, fs the kit's other process corners, ff
    # at the kit's fast condition, sf and fs at the typical one; make corners)
    variable corners {
        tt {lib mos_tt vdd 1.20 temp 25}
        ss {lib mos_ss vdd 1.08 temp 125}
        ff {lib mos_ff vdd 1.32 temp -40}
        sf {lib mos_sf vdd 1.20 temp 25}
        fs {lib mos_fs vdd 1.20 temp 25}
    }
    # logic thresholds (fraction of VDD) and where in a vector the outputs are sampled
    variable thresholds {hi 0.8 lo 0.2 sample 0.95}
    # swing verdict: the one number. Levels must reach swing_min x VDD (high) and
    # (1 - swing_min) x VDD (low) on every row at SUM and COUT, or the cell is REJECTED.
    variable swing_min 0.9
    # clocked cells: fractions of the vector period T (see the header)
    variable clock {in 0.1 pre 0.45 rise 0.5}
    variable defaults {
        -corner tt -load_fF 10 -slew_ps 40 -period_ns 2 -pattern euler -step_ps 10 -tag "" -vdd ""
    }
    # what a DUT computes, by its ports: inputs in row order (a row is their bits, the first the
    # most significant: row number 4A + 2B + CIN), outputs in the order [expect] gives them
    variable functions {
        fa     {inputs {A B CIN} outputs {SUM COUT}}
        comp42 {inputs {X1 X2 X3 X4 CIN} outputs {SUM CARRY COUT}}
    }
    # failure signatures in an ngspice log
    variable fail_patterns {
        "Unknown model type" "couldn't be loaded" "Timestep too small" "singular matrix"
        "Error on line" "could not find a valid modelname" "unknown subckt" "Unable to find definition"
        "Simulation interrupted" "incomplete or empty netlist"
    }
}

# Row vectors of a pattern: list of rows, each the n input bits (first = most significant).
#   name  euler | gray;  n  inputs (3: {A B CIN})
proc mezadd::bench::pattern {name {n 3}} {
    set bits {}
    for {set i 0} {$i < $n} {incr i} { lappend bits [expr {1 << $i}] }
    switch -- $name {
        gray {
            # the reflected Gray cycle (n = 3: 0 1 3 2 6 7 5 4 0)
            set rows {}
            for {set i 0} {$i < (1 << $n)} {incr i} { lappend rows [expr {$i ^ ($i >> 1)}] }
            lappend rows 0
        }
        euler {
            # Hierholzer on the directed n-cube: edges r -> r^1, r^2, r^4 ... for every row r.
            # Deterministic: from each node take the unused edge of the lowest input bit first.
            set used [dict create]
            set stack {0}; set circuit {}
            while {[llength $stack]} {
                set v [lindex $stack end]
                set next ""
                foreach bit $bits {
                    set w [expr {$v ^ $bit}]
                    if {![dict exists $used $v,$w]} { set next $w; break }
                }
                if {$next ne ""} {
                    dict set used $v,$next 1
                    lappend stack $next
                } else {
                    lappend circuit $v
                    set stack [lrange $stack 0 end-1]
                }
            }
            set rows [lreverse $circuit]
        }
        default { error "unknown pattern \"$name\": use euler or gray" }
    }
    # row number r = 4A + 2B + CIN (n = 3)
    return [lmap r $rows {set out {}; for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend out [expr {($r >> $i) & 1}] }; set out}]
}

# Expected outputs of a row: a full adder's {SUM COUT} of {A B CIN}; a compressor's
# {SUM CARRY COUT} of {X1 X2 X3 X4 CIN} (two adders: X1+X2+X3 -> s1, COUT; s1+X4+CIN -> SUM, CARRY).
#   fn  fa | comp42 (functions)
proc mezadd::bench::expect {row {fn fa}} {
    if {$fn eq "comp42"} {
        lassign $row x1 x2 x3 x4 cin
        lassign [expect [list $x1 $x2 $x3]] s1 cout
        lassign [expect [list $s1 $x4 $cin]] sum carry
        return [list $sum $carry $cout]
    }
    lassign $row a b c
    return [list [expr {$a ^ $b ^ $c}] [expr {($a&$b) | ($a&$c) | ($b&$c)}]]
}

# The function a port list computes (functions): comp42 when it has X1, else fa.
proc mezadd::bench::Function {ports} {
    return [expr {"X1" in [lmap p $ports {string toupper $p}] ? "comp42" : "fa"}]
}

# Port list of `.subckt <subckt>` in a netlist (continuation lines joined, params dropped).
proc mezadd::bench::subckt_ports {netlist subckt} {
    set f [open $netlist r]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt " " txt
    foreach l [split $txt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]
            && [string equal -nocase $name $subckt]} {
            return [lmap p $rest {if {[string first = $p] >= 0} continue; set p}]
        }
    }
    error "netlist $netlist has no `.subckt $subckt` line"
}

# Map the DUT's ports to bench nets. Returns dict: conns, extra (ports not A..VSS), globals.
proc mezadd::bench::map_ports {netlist subckt ports} {
    set conns {}; set extra {}; set seen {}
    foreach p $ports {
        set u [string toupper $p]
        switch -- $u {
            A - B - CIN - SUM - COUT - VDD - VSS - CLK - X1 - X2 - X3 - X4 - CARRY { set n [string tolower $u] }
            VSUBS - SUB - GND - VPW - VGND { set n vss; lappend extra $p }
            VNW - NWELL - VPB - VPWR { set n vdd; lappend extra $p }
            default { set n nc_[regsub -all {[^A-Za-z0-9_]} $p _]; lappend extra $p }
        }
        if {[lsearch -exact $seen $u] >= 0} { error "netlist $netlist: port $p of $subckt repeated" }
        lappend seen $u
        lappend conns $n
    }
    variable functions
    set fn [Function $ports]
    foreach need [concat [dict get $functions $fn inputs] [dict get $functions $fn outputs]] {
        if {[lsearch -exact $seen $need] < 0} {
            error "netlist $netlist: subckt $subckt has no port $need (ports: $ports)"
        }
    }
    set globals {}
    foreach rail {VDD VSS} {
        if {[lsearch -exact $seen $rail] < 0} { lappend globals $rail }
    }
    set clocked [expr {[lsearch -exact $seen CLK] >= 0}]
    return [dict create conns $conns extra $extra globals $globals clocked $clocked fn $fn]
}

# Write the deck of one corner into its run dir. Returns a job dict.
proc mezadd::bench::prepare {netlist subckt opts} {
    variable corners
    set netlist [file normalize $netlist]
    if {![file exists $netlist]} { error "netlist missing: $netlist" }
    set corner [dict get $opts -corner]
    if {![dict exists $corners $corner]} {
        error "unknown corner \"$corner\": known [dict keys $corners]"
    }
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    # -vdd: another supply at the corner's process and temperature (a supply sweep)
    if {[dict get $opts -vdd] ne ""} {
        set vdd [dict get $opts -vdd]
        if {![string is double -strict $vdd] || $vdd <= 0} { error "bench option -vdd must be a positive number of volts, got \"$vdd\"" }
    }
    foreach k {-load_fF -slew_ps -period_ns -step_ps} {
        set v [dict get $opts $k]
        if {![string is double -strict $v] || $v <= 0} { error "bench option $k must be a positive number, got \"$v\"" }
    }
    set T [expr {[dict get $opts -period_ns] * 1e-9}]
    set slew [expr {[dict get $opts -slew_ps] * 1e-12}]
    if {$slew >= 0.25*$T} { error "bench: slew [dict get $opts -slew_ps] ps too long for period [dict get $opts -period_ns] ns" }
    set ports [subckt_ports $netlist $subckt]
    set pm [map_ports $netlist $subckt $ports]
    variable functions
    set fn [dict get $pm fn]
    set ins [string tolower [dict get $functions $fn inputs]]
    set outs [string tolower [dict get $functions $fn outputs]]
    if {$fn ne "fa" && [dict get $pm clocked]} { error "bench: a clocked $fn is not supported" }
    set rows [pattern [dict get $opts -pattern] [llength $ins]]
    set n [llength $rows]
    set tstop [expr {$n * $T}]

    set tag [dict get $opts -tag]
    if {$tag eq ""} { set tag [file rootname [file tail $netlist]] }
    set dir [mezadd::build_dir bench ${tag}_$corner]
    file copy -force [mezadd::kit_path libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set data [file join $dir wave_${corner}.txt]
    set log [file join $dir ngspice_${corner}.log]
    file delete $data $log

    # PWL sources: input i changes at k*T (clocked: k*T + in*T, inside precharge), ramping over `slew`
    variable clock
    set clocked [dict get $pm clocked]
    set tin0 [expr {$clocked ? [dict get $clock in]*$T : 0.0}]
    if {$clocked} {
        set trise [expr {[dict get $clock rise]*$T}]
        set tpre [expr {[dict get $clock pre]*$T}]
        if {!($slew < $tin0 && $tin0 + $slew < $tpre && $tpre < $trise && $trise + $slew < 0.9*$T)} {
            error "bench: slew [dict get $opts -slew_ps] ps does not fit the clock timing at period [dict get $opts -period_ns] ns"
        }
    }
    set pwl {}
    for {set i 0} {$i < [llength $ins]} {incr i} {
        set v0 [expr {[lindex $rows 0 $i] * $vdd}]
        set pts [list 0 $v0]
        for {set k 1} {$k < $n} {incr k} {
            set a [lindex $rows [expr {$k-1}] $i]; set b [lindex $rows $k $i]
            if {$a != $b} {
                lappend pts [format %.6e [expr {$k*$T + $tin0}]] [expr {$a*$vdd}] \
                            [format %.6e [expr {$k*$T + $tin0 + $slew}]] [expr {$b*$vdd}]
            }
        }
        lappend pwl $pts
    }
    if {$clocked} {
        # CLK low from 0; rises at k*T + rise*T, falls at (k+1)*T (not after the last vector)
        set pts {0 0}
        for {set k 0} {$k < $n} {incr k} {
            lappend pts [format %.6e [expr {$k*$T + $trise}]] 0 \
                        [format %.6e [expr {$k*$T + $trise + $slew}]] $vdd
            if {$k < $n-1} {
                lappend pts [format %.6e [expr {($k+1)*$T}]] $vdd \
                            [format %.6e [expr {($k+1)*$T + $slew}]] 0
            }
        }
        set clkpwl $pts
    }
    set load [dict get $opts -load_fF]
    set d "* Mezadd full-adder bench: $subckt from $netlist\n"
    append d "* corner $corner ([dict get $c lib], $vdd V, [dict get $c temp] C), load ${load} fF on [join [string toupper $outs] { and }],\n"
    append d "* input ramp [dict get $opts -slew_ps] ps 0-100 %, period [dict get $opts -period_ns] ns, pattern [dict get $opts -pattern] ($n vectors)\n"
    append d ".lib cornerMOSlv.lib [dict get $c lib]\n"
    if {[llength [dict get $pm globals]]} { append d ".global [dict get $pm globals]\n" }
    append d ".include $netlist\n"
    append d ".temp [dict get $c temp]\n"
    append d ".options method=gear\n"
    append d "Vdd vdd 0 $vdd\nVss vss 0 0\n"
    foreach nm $ins pts $pwl {
        append d "V$nm $nm 0 PWL($pts)\n"
    }
    if {$clocked} {
        append d "* clock: low (precharge) from k*T, inputs move at k*T+[format %g [expr {$tin0*1e12}]]p,\
                  rises (evaluate) at k*T+[format %g [expr {$trise*1e12}]]p\n"
        append d "Vclk clk 0 PWL($clkpwl)\n"
    }
    foreach conn [dict get $pm conns] {
        if {[string match nc_* $conn]} { append d "R$conn $conn 0 1G\n" }
    }
    append d "Xdut [dict get $pm conns] $subckt\n"
    foreach o $outs { append d "C$o $o 0 ${load}f\n" }
    append d ".tran [dict get $opts -step_ps]p [format %.6e $tstop]\n"
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    set vecs [join [concat [lmap x [concat $ins $outs] {string cat v( $x )}] i(vdd) [lmap x $ins {string cat i(v $x )}]] " "]
    if {$clocked} { append vecs " v(clk) i(vclk)" }
    append d "run\nwrdata $data $vecs\nquit\n.endc\n.end\n"
    set deck [file join $dir bench_${corner}.spice]
    set f [open $deck w]; puts -nonewline $f $d; close $f

    return [dict create netlist $netlist subckt $subckt corner $corner vdd $vdd \
                temp [dict get $c temp] lib [dict get $c lib] dir $dir deck $deck data $data log $log \
                rows $rows T $T slew $slew tstop $tstop opts $opts ports $ports \
                clocked $clocked tin0 $tin0 fn $fn ins $ins outs $outs \
                extra_ports [dict get $pm extra] globals [dict get $pm globals]]
}

# Run jobs (from prepare), at most `par` ngspice processes at once. Sets key `code` and `secs`.
proc mezadd::bench::launch {jobs par} {
    variable state
    set state(pending) $jobs; set state(running) 0; set state(done) {}
    set state(par) [expr {max(1, $par)}]
    set state(left) [llength $jobs]
    set i 0
    set state(queue) {}
    foreach j $jobs { lappend state(queue) $i; set state(job,$i) $j; incr i }
    StartMore
    while {$state(left) > 0} { vwait [namespace current]::state(left) }
    set out {}
    for {set k 0} {$k < $i} {incr k} { lappend out $state(job,$k) }
    array unset state
    return $out
}

proc mezadd::bench::StartMore {} {
    variable state
    while {$state(running) < $state(par) && [llength $state(queue)]} {
        set k [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]
        set j $state(job,$k)
        set here [pwd]
        cd [dict get $j dir]
        set ch [open |[list ngspice -b [file tail [dict get $j deck]] < /dev/null 2>@1] r]
        cd $here
        fconfigure $ch -blocking 0
        set state(t0,$k) [clock milliseconds]
        set state(out,$k) ""
        fileevent $ch readable [list [namespace current]::Done $ch $k]
        incr state(running)
    }
}

proc mezadd::bench::Done {ch k} {
    variable state
    append state(out,$k) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set f [open [dict get $state(job,$k) log] w]; puts -nonewline $f $state(out,$k); close $f
    dict set state(job,$k) code $code
    dict set state(job,$k) secs [expr {([clock milliseconds] - $state(t0,$k)) / 1000.0}]
    incr state(running) -1
    StartMore
    incr state(left) -1
}

# Linear interpolation of the samples (ts, vs) at time t.
proc mezadd::bench::At {ts vs t} {
    set lo 0; set hi [expr {[llength $ts]-1}]
    if {$t <= [lindex $ts 0]} { return [lindex $vs 0] }
    if {$t >= [lindex $ts $hi]} { return [lindex $vs $hi] }
    while {$hi - $lo > 1} {
        set m [expr {($lo+$hi)/2}]
        if {[lindex $ts $m] <= $t} { set lo $m } else { set hi $m }
    }
    set t0 [lindex $ts $lo]; set t1 [lindex $ts $hi]
    set v0 [lindex $vs $lo]; set v1 [lindex $vs $hi]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1-$v0)*($t-$t0)/($t1-$t0)}]
}

# Time of the last crossing of level `lev` by (ts, vs) inside [ta, tb]; "" when none.
proc mezadd::bench::LastCross {ts vs lev ta tb} {
    set last ""
    set n [llength $ts]
    # binary search the first index >= ta
    set lo 0; set hi [expr {$n-1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo+$hi)/2}]
        if {[lindex $ts $m] < $ta} { set lo $m } else { set hi $m }
    }
    for {set i $lo} {$i < $n-1} {incr i} {
        set t0 [lindex $ts $i]
        if {$t0 > $tb} break
        set t1 [lindex $ts [expr {$i+1}]]
        set v0 [expr {[lindex $vs $i] - $lev}]; set v1 [expr {[lindex $vs [expr {$i+1}]] - $lev}]
        if {($v0 < 0 && $v1 >= 0) || ($v0 >= 0 && $v1 < 0)} {
            set tc [expr {$t0 + ($t1-$t0) * (-$v0) / ($v1-$v0)}]
            if {$tc >= $ta && $tc <= $tb} { set last $tc }
        }
    }
    return $last
}

# Judge one finished job: failure detection, then all measures. Returns the result dict.
proc mezadd::bench::analyse {j} {
    variable thresholds; variable fail_patterns; variable clock; variable swing_min
    set log [dict get $j log]; set data [dict get $j data]; set nl [dict get $j netlist]
    set txt ""
    if {[file exists $log]} { set f [open $log r]; set txt [read $f]; close $f }
    foreach p $fail_patterns {
        if {[string first $p $txt] >= 0} {
            error "ngspice failed on $nl (corner [dict get $j corner]): \"$p\"; log $log"
        }
    }
    if {[regexp -line {^\s*Error\M.*$} $txt line]} {
        error "ngspice failed on $nl (corner [dict get $j corner]): \"[string trim $line]\"; log $log"
    }
    if {![file exists $data] || [file size $data] == 0} {
        error "ngspice wrote no output for $nl (corner [dict get $j corner], exit [dict get $j code]); log $log"
    }
    if {[dict get $j code] != 0} {
        error "ngspice exited [dict get $j code] on $nl (corner [dict get $j corner]); log $log"
    }
    # columns: time, v(each input), v(each output), i(vdd), i(v<each input>) [v(clk) i(vclk) clocked]
    set clocked [dict get $j clocked]
    set fn [dict get $j fn]; set ins [dict get $j ins]; set outs [dict get $j outs]
    set f [open $data r]; set lines [split [string trim [read $f]] \n]; close $f
    set cols [concat ts [lmap x [concat $ins $outs] {string cat v_ $x}] iv [lmap x $ins {string cat i_ $x}]]
    if {$clocked} { lappend cols vk ik }
    set ncol [llength $cols]
    foreach c $cols { set $c {} }
    foreach l [lrange $lines 1 end] {
        if {[llength $l] != $ncol} continue
        foreach c $cols x $l { lappend $c $x }
    }
    set tstop [dict get $j tstop]
    if {[llength $ts] < 10 || [lindex $ts end] < 0.999*$tstop} {
        error "ngspice stopped early on $nl (corner [dict get $j corner]): last time [lindex $ts end] of $tstop; log $log"
    }
    # a full adder's two outputs by their old names (the clocked code reads these)
    if {$fn eq "fa"} { set vs $v_sum; set vco $v_cout }

    set vdd [dict get $j vdd]; set T [dict get $j T]; set slew [dict get $j slew]
    set rows [dict get $j rows]; set n [llength $rows]
    set hi [expr {[dict get $thresholds hi]*$vdd}]; set lo [expr {[dict get $thresholds lo]*$vdd}]
    set half [expr {0.5*$vdd}]
    set tin0 [dict get $j tin0]

    # logic check at 95 % of each vector (clocked: late in evaluate), output levels for the swing
    set failing {}; set visited {}
    set minhi $vdd; set maxlo 0.0
    set samples {}; set levels [dict create]
    for {set k 0} {$k < $n} {incr k} {
        set row [lindex $rows $k]
        set t [expr {($k + [dict get $thresholds sample]) * $T}]
        set vals [lmap o $outs {At $ts [set v_$o] $t}]
        lappend samples [list $row {*}$vals]
        if {[lsearch -exact $visited $row] < 0} { lappend visited $row }
        set ok 1
        set lv [expr {[dict exists $levels $row] ? [dict get $levels $row] : [dict create]}]
        foreach v $vals e [expect $row $fn] out $outs {
            if {$e} {
                if {$v <= $hi} { set ok 0 }
                set minhi [expr {min($minhi, $v)}]
                set w [expr {[dict exists $lv $out] ? min([lindex [dict get $lv $out] 1], $v) : $v}]
            } else {
                if {$v >= $lo} { set ok 0 }
                set maxlo [expr {max($maxlo, $v)}]
                set w [expr {[dict exists $lv $out] ? max([lindex [dict get $lv $out] 1], $v) : $v}]
            }
            dict set lv $out [list $e [format %.4f $w]]
        }
        dict set levels $row $lv
        if {!$ok && [lsearch -exact $failing $row] < 0} { lappend failing $row }
    }
    set eval_failing $failing

    # clocked: both outputs must be low at the end of every precharge phase
    set pre_failing {}; set pre_samples {}; set pre_levels [dict create]
    if {$clocked} {
        set tpre [expr {[dict get $clock pre]*$T}]
        for {set k 0} {$k < $n} {incr k} {
            set row [lindex $rows $k]
            set t [expr {$k*$T + $tpre}]
            set s [At $ts $vs $t]; set co [At $ts $vco $t]
            lappend pre_samples [list $row $s $co]
            foreach out {sum cout} v [list $s $co] {
                set w [expr {[dict exists $pre_levels $row $out] ? max([dict get $pre_levels $row $out], $v) : $v}]
                dict set pre_levels $row $out [format %.4f $w]
            }
            if {($s >= $lo || $co >= $lo) && [lsearch -exact $pre_failing $row] < 0} { lappend pre_failing $row }
        }
        foreach row $pre_failing { if {[lsearch -exact $failing $row] < 0} { lappend failing $row } }
    }
    set precharge_ok [expr {[llength $pre_failing] == 0}]
    set eval_ok [expr {[llength $eval_failing] == 0}]
    set rows_ok [expr {$eval_ok && $precharge_ok && [llength $visited] == (1 << [llength $ins])}]

    set d [dict create cout_any 0 in_sum 0 in_cout 0 cin 0]
    foreach o $outs { dict set d ${o}_rise 0; dict set d ${o}_fall 0 }
    set missing {}
    set cinidx [lsearch -exact $ins cin]
    if {!$clocked} {
        # delays: toggle k at k*T, input 50 % at k*T + slew/2; last output crossing before the next sample
        for {set k 1} {$k < $n} {incr k} {
            set prev [lindex $rows [expr {$k-1}]]; set row [lindex $rows $k]
            set inp [lsearch -exact [lmap a $prev b $row {expr {$a != $b}}] 1]
            set tin [expr {$k*$T + $slew/2.0}]
            set tb [expr {($k + [dict get $thresholds sample]) * $T}]
            foreach out $outs pv [expect $prev $fn] ev [expect $row $fn] {
                if {$pv == $ev} continue
                set tc [LastCross $ts [set v_$out] $half [expr {$k*$T}] $tb]
                if {$tc eq ""} { lappend missing "$out at vector $k"; continue }
                set dl [expr {($tc - $tin)*1e12}]
                set key ${out}_[expr {$ev ? "rise" : "fall"}]
                if {$fn eq "fa" && $out eq "cout"} {
                    # a full adder's COUT delay is CIN's (the carry chain); any input's is cout_any
                    dict set d cout_any [expr {max([dict get $d cout_any], $dl)}]
                    if {$inp == $cinidx} { dict set d $key [expr {max([dict get $d $key], $dl)}] }
                } else {
                    dict set d $key [expr {max([dict get $d $key], $dl)}]
                    if {$inp == $cinidx} { dict set d cin [expr {max([dict get $d cin], $dl)}] }
                }
            }
        }
    } else {
        # evaluate: CLK 50 % at k*T + rise*T + slew/2 -> last 50 % rise of each output that evaluates to 1;
        # precharge: CLK 50 % at k*T + slew/2 -> last 50 % fall of each output that was 1 in vector k-1;
        # through the clock: toggling input's 50 % at k*T + in*T + slew/2 -> the same evaluate crossing
        set trise [expr {[dict get $clock rise]*$T}]
        for {set k 0} {$k < $n} {incr k} {
            set row [lindex $rows $k]
            lassign [expect $row] es ec
            set tclk [expr {$k*$T + $trise + $slew/2.0}]
            set tin [expr {$k*$T + $tin0 + $slew/2.0}]
            set tb [expr {($k + [dict get $thresholds sample]) * $T}]
            lassign [lindex $samples $k] - sv cv
            lassign [lindex $pre_samples $k] - psv pcv
            foreach out {sum cout} ev [list $es $ec] w [list $vs $vco] v [list $sv $cv] pv [list $psv $pcv] {
                if {$ev} {
                    # only a crossing that ends at a right level is a delay; a wrong row is in failing_rows
                    if {$v <= $hi} { lappend missing "$out evaluate at vector $k (wrong level)"; continue }
                    set tc [LastCross $ts $w $half [expr {$k*$T + $trise}] $tb]
                    if {$tc eq ""} { lappend missing "$out evaluate at vector $k"; continue }
                    dict set d ${out}_rise [expr {max([dict get $d ${out}_rise], ($tc - $tclk)*1e12)}]
                    if {$k > 0} {
                        dict set d in_$out [expr {max([dict get $d in_$out], ($tc - $tin)*1e12)}]
                    }
                }
                # precharge fall: only where the output really was high at the previous evaluate sample
                set prevv [lindex $samples [expr {$k-1}] [expr {$out eq "sum" ? 1 : 2}]]
                if {$k > 0 && $prevv > $hi} {
                    if {$pv >= $lo} { lappend missing "$out precharge at vector $k (wrong level)"; continue }
                    set tc [LastCross $ts $w $half [expr {$k*$T}] [expr {$k*$T + $tpre}]]
                    if {$tc eq ""} { lappend missing "$out precharge at vector $k"; continue }
                    dict set d ${out}_fall [expr {max([dict get $d ${out}_fall], ($tc - $k*$T - $slew/2.0)*1e12)}]
                }
            }
        }
        dict set d cout_any [dict get $d cout_rise]
    }
    set d_sum [expr {$clocked ? [dict get $d sum_rise] : max([dict get $d sum_rise], [dict get $d sum_fall])}]
    set d_cout [expr {$clocked ? [dict get $d cout_rise] : max([dict get $d cout_rise], [dict get $d cout_fall])}]
    if {$fn ne "fa"} { dict set d cout_any $d_cout }
    set d_worst [expr {max($d_sum, [dict get $d cout_any])}]
    if {$fn ne "fa"} {
        foreach o $outs { set d_worst [expr {max($d_worst, [dict get $d ${o}_rise], [dict get $d ${o}_fall])}] }
    }

    # supply charge over vectors 2..N (trapezoid on -i(Vdd)); clocked: also the CLK source
    set ta $T
    set q [Integrate $ts $iv $ta -1.0 0]
    set span [expr {[lindex $ts end] - $ta}]
    set p_vdd [expr {$vdd * $q / $span * 1e6}]
    set e_vdd [expr {$p_vdd * $T * 1e9}]                            ;# uW x ns = fJ
    set e_clk 0.0; set q_clk 0.0; set e_src 0.0
    if {$clocked} {
        set q_clk [expr {[Integrate $ts $ik $ta -1.0 1] / $span * $T}]   ;# C per cycle
        set pw [lmap v $vk i $ik {expr {$v * $i}}]
        set e_src [expr {[Integrate $ts $pw $ta -1.0 0] / $span * $T * 1e15}]
        set e_clk [expr {$vdd * $q_clk * 1e15}]
    }
    # data inputs (ideal sources, never part of p_avg_uW/e_cycle_fJ): charge they deliver x VDD
    set q_in 0.0
    foreach x $ins { set q_in [expr {$q_in + [Integrate $ts [set i_$x] $ta -1.0 1]}] }
    set e_in [expr {$vdd * $q_in / $span * $T * 1e15}]
    set e_cycle [expr {$e_vdd + $e_clk}]
    set p_avg [expr {$e_cycle / ($T * 1e9)}]

    set o [dict get $j opts]
    set res [dict create corner [dict get $j corner] lib [dict get $j lib] vdd $vdd temp [dict get $j temp] \
        rows_ok $rows_ok failing_rows $failing missing_edges $missing \
        d_sum_ps [format %.1f $d_sum] d_sum_rise_ps [format %.1f [dict get $d sum_rise]] \
        d_sum_fall_ps [format %.1f [dict get $d sum_fall]] \
        d_cout_ps [format %.1f $d_cout] d_cout_rise_ps [format %.1f [dict get $d cout_rise]] \
        d_cout_fall_ps [format %.1f [dict get $d cout_fall]] d_cout_any_ps [format %.1f [dict get $d cout_any]] \
        d_worst_ps [format %.1f $d_worst] p_avg_uW [format %.3f $p_avg] \
        pdp_fJ [format %.4f [expr {$p_avg * $d_worst / 1000.0}]] \
        p_vdd_uW [format %.3f $p_vdd] e_cycle_fJ [format %.3f $e_cycle] e_in_fJ [format %.3f $e_in] \
        swing [format %.4f [expr {($minhi - $maxlo)/$vdd}]] \
        swing_hi [format %.4f [expr {$minhi/$vdd}]] swing_lo [format %.4f [expr {$maxlo/$vdd}]] \
        row_levels $levels swing_min $swing_min \
        load_fF [dict get $o -load_fF] slew_ps [dict get $o -slew_ps] slew_def "linear ramp 0-100 %" \
        pattern [dict get $o -pattern] vectors $n period_ns [dict get $o -period_ns] step_ps [dict get $o -step_ps] \
        thresholds $thresholds ports [dict get $j ports] extra_ports [dict get $j extra_ports] \
        global_rails [dict get $j globals] samples $samples clocked $clocked \
        netlist [dict get $j netlist] log [dict get $j log] runtime_s [dict get $j secs] function $fn]
    if {$fn ne "fa"} {
        foreach o $outs {
            dict set res d_${o}_ps [format %.1f [expr {max([dict get $d ${o}_rise], [dict get $d ${o}_fall])}]]
            dict set res d_${o}_rise_ps [format %.1f [dict get $d ${o}_rise]]
            dict set res d_${o}_fall_ps [format %.1f [dict get $d ${o}_fall]]
        }
        dict set res d_cin_ps [format %.1f [dict get $d cin]]
    }
    if {$clocked} {
        dict set res eval_ok $eval_ok
        dict set res eval_failing_rows $eval_failing
        dict set res precharge_ok $precharge_ok
        dict set res precharge_failing_rows $pre_failing
        dict set res pre_samples $pre_samples
        dict set res precharge_levels $pre_levels
        foreach {k v} [list d_clk_sum_ps sum_rise d_clk_cout_ps cout_rise d_pre_sum_ps sum_fall \
                           d_pre_cout_ps cout_fall d_in_sum_ps in_sum d_in_cout_ps in_cout] {
            dict set res $k [format %.1f [dict get $d $v]]
        }
        dict set res e_vdd_fJ [format %.3f $e_vdd]
        dict set res e_clk_fJ [format %.3f $e_clk]
        dict set res q_clk_fC [format %.3f [expr {$q_clk*1e15}]]
        dict set res e_clk_src_fJ [format %.3f $e_src]
        dict set res p_clk_uW [format %.3f [expr {$e_clk / ($T*1e9)}]]
        dict set res clk_period_ns [dict get $o -period_ns]
        dict set res clk_duty [format %.3f [expr {1.0 - [dict get $clock rise]}]]
        dict set res clk_fall_ps 0
        dict set res clk_rise_ps [format %g [expr {$trise*1e12}]]
        dict set res t_in_ps [format %g [expr {$tin0*1e12}]]
        dict set res t_pre_sample_ps [format %g [expr {$tpre*1e12}]]
        dict set res t_eval_sample_ps [format %g [expr {[dict get $thresholds sample]*$T*1e12}]]
        dict set res clock_def "per vector period: CLK falls at 0 (precharge), inputs move at t_in, precharge\
            sample at t_pre_sample, CLK rises at clk_rise (evaluate), evaluate sample at t_eval_sample;\
            ramps slew_ps 0-100 %"
    }
    dict set res swing_verdict [swing_verdict $res]
    return $res
}

# The delay columns of a result's table (a cell report, a datasheet): dict label -> key.
#   sum  the label of the SUM column of a full adder
proc mezadd::bench::delay_columns {r {sum "SUM delay ps"}} {
    if {[dict exists $r function] && [dict get $r function] eq "comp42"} {
        return {{SUM ps} d_sum_ps {CARRY ps} d_carry_ps {COUT ps} d_cout_ps {CIN->SUM/CARRY ps} d_cin_ps}
    }
    if {[dict get $r clocked]} { return [list $sum d_clk_sum_ps {CIN->COUT ps} d_clk_cout_ps] }
    return [list $sum d_sum_ps {CIN->COUT ps} d_cout_ps]
}

# Integral of `sign` x ys over time from ta to the end (trapezoid); positive_only = integrate
# only where sign x y > 0 (the charge a source delivers, not what it takes back).
proc mezadd::bench::Integrate {ts ys ta sign positive_only} {
    set q 0.0
    for {set i 0} {$i < [llength $ts]-1} {incr i} {
        set t0 [lindex $ts $i]; set t1 [lindex $ts [expr {$i+1}]]
        if {$t1 <= $ta} continue
        set y0 [expr {$sign*[lindex $ys $i]}]; set y1 [expr {$sign*[lindex $ys [expr {$i+1}]]}]
        if {$t0 < $ta} { set y0 [expr {$sign*[At $ts $ys $ta]}]; set t0 $ta }
        if {$positive_only} { set y0 [expr {max($y0, 0.0)}]; set y1 [expr {max($y1, 0.0)}] }
        set q [expr {$q + 0.5*($y0+$y1)*($t1-$t0)}]
    }
    return $q
}

# Swing verdict of a bench result: {ok|REJECTED swing failing_rows}.
# REJECTED when on any row SUM or COUT has a high level below swing_min x VDD or a low level
# above (1 - swing_min) x VDD (levels from row_levels: the weakest sample of each row).
# Clocked cells: the precharge levels (precharge_levels, 0 expected) are low levels too.
# failing_rows: the rows "A B CIN" (a compressor: "X1 X2 X3 X4 CIN") with a weak level, in row order.
# The swing returned is the result's `swing` ((min high - max low) / VDD at the logic samples).
proc mezadd::bench::swing_verdict {result} {
    variable swing_min
    set vdd [dict get $result vdd]
    set levels [dict get $result row_levels]
    set nrows [expr {1 << [llength [lindex [dict keys $levels] 0]]}]
    if {[dict size $levels] != $nrows || $nrows < 8} {
        error "swing verdict needs all $nrows rows, the result has [dict size $levels]: [dict keys $levels]"
    }
    set bad {}
    dict for {row lv} $levels {
        set weak 0
        dict for {out ev} $lv {
            lassign $ev e v
            if {$e && $v < $swing_min*$vdd} { set weak 1 }
            if {!$e && $v > (1.0-$swing_min)*$vdd} { set weak 1 }
        }
        # clocked cells: the precharge level (0 expected) of both outputs counts as a low level too
        if {[dict exists $result precharge_levels $row]} {
            foreach out {sum cout} {
                if {[dict get $result precharge_levels $row $out] > (1.0-$swing_min)*$vdd} { set weak 1 }
            }
        }
        if {$weak} { lappend bad $row }
    }
    set bad [lsort -command [namespace current]::RowCmp $bad]
    return [list [expr {[llength $bad] ? "REJECTED" : "ok"}] [dict get $result swing] $bad]
}

proc mezadd::bench::RowCmp {a b} {
    return [expr {[RowNumber $a] - [RowNumber $b]}]
}

# A row's number: its bits read as a binary number, the first the most significant.
proc mezadd::bench::RowNumber {row} {
    set n 0
    foreach b $row { set n [expr {2 * $n + $b}] }
    return $n
}

proc mezadd::bench::Options {args} {
    variable defaults
    if {[llength $args] % 2} { error "bench options must be -name value pairs: $args" }
    set o $defaults
    foreach {k v} $args {
        if {![dict exists $defaults $k]} { error "unknown bench option $k: use [dict keys $defaults]" }
        dict set o $k $v
    }
    return $o
}

# Number of parallel ngspice processes: nproc (1 when unknown).
proc mezadd::bench::nproc {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 1 }
    return $n
}

# One corner. Options: -corner -load_fF -slew_ps -period_ns -pattern -step_ps -tag (see top).
proc mezadd::bench::run {netlist subckt args} {
    set o [Options {*}$args]
    set j [prepare $netlist $subckt $o]
    return [analyse [lindex [launch [list $j] 1] 0]]
}

# Several corners in parallel (at most nproc at once). Returns dict corner -> result.
proc mezadd::bench::run_corners {netlist subckt corners args} {
    set o [Options {*}$args]
    set jobs [lmap c $corners {prepare $netlist $subckt [dict replace $o -corner $c]}]
    set res {}
    foreach j [launch $jobs [nproc]] { dict set res [dict get $j corner] [analyse $j] }
    return $res
}

# Any set of runs (different netlists, cells, corners, options) in parallel, at most nproc at once.
# Each entry: {netlist subckt ?-option value ...?}; give distinct -tag values to runs of one netlist
# at one corner. Returns the result dicts in the order of the entries.
proc mezadd::bench::run_set {runs} {
    set jobs [lmap r $runs {prepare [lindex $r 0] [lindex $r 1] [Options {*}[lrange $r 2 end]]}]
    set dirs [lmap j $jobs {dict get $j dir}]
    if {[llength [lsort -unique $dirs]] != [llength $dirs]} {
        error "bench run_set: two runs share a run folder (same netlist, corner and tag): $dirs"
    }
    return [lmap j [launch $jobs [nproc]] {analyse $j}]
}
