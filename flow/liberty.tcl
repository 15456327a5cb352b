# liberty.tcl -- NLDM Liberty from our own ngspice runs, in the kit's conventions.
#
#   mezadd::liberty::index                      -> {slews loads} of the kit's TIMING_DELAY_7x7ds1
#   mezadd::liberty::arcs spec                  -> the sensitized arcs of a cell spec (below)
#   mezadd::liberty::characterize spec corner ?-points {{i j} ...}?
#   mezadd::liberty::characterize_clocked spec corner ?-points ..? ?-constraints 0|1?
#                                               -> dict: timing, power, caps, leakage (see Collect)
#   mezadd::liberty::cell_text spec data        -> the Liberty `cell (...) { }` group
#   mezadd::liberty::library_text corner cells  -> a whole library (header of the kit's style)
#   mezadd::liberty::read_table file cell pin related when key  -> {index_1 index_2 values}
#   mezadd::liberty::resim file spec corner points  -> re-simulate a cell at a few table points and
#                                               compare with a Liberty file: list of {what ours table ratio}
#
# A cell spec is a dict:
#   name      the Liberty cell name
#   netlist   SPICE file holding `.subckt <subckt>` (extracted or pre-layout)
#   subckt    its name
#   inputs    input pins, e.g. {A B CIN}
#   outputs   list of {pin tcl-expr liberty-function}, e.g. {SUM {$A ^ $B ^ $CIN} {(A^B)^CIN}};
#             the expr reads the inputs as Tcl variables
#   area      um^2;  leakage/internal power are those of this netlist
#
# How one arc is measured (the conventions of the kit's Liberty, read from its header):
#   delay 50 % in -> 50 % out, transition 20-80 %, index_1 = input transition 20-80 % (ns),
#   index_2 = load on the output (pF; every output of the cell carries the same load).
#   Input waveform: v(t) = VDD/2 (1 + tanh(k (t - t0))) with k = 2 atanh(0.6) / slew, so its
#   20-80 % time is exactly the index slew; a smooth, driven-like edge (a linear ramp starts and
#   stops abruptly: at the fastest slew and smallest load it made inv_1's fall transition 0.79 x
#   the kit's; see tests/liberty.test for the self-check). One deck per (input, side state):
#   the input rises and then falls, so one transient gives both edges of every output it toggles;
#   the 49 points run in one ngspice process (alterparam between transients).
#   A side state ("when") is kept only if the input toggles some output; its timing_sense is
#   positive_unate if the output follows the input, negative_unate if it inverts it.
# Internal power (pJ, the kit's unit: pF x V^2): supply energy of the edge minus C x VDD^2 for
#   every output that rose (the energy that charges the loads, counted by STA as switching
#   power); leakage over the window is not subtracted (< 0.1 % of the smallest entry). One input
#   edge can toggle SUM and COUT together: its whole energy goes to the FIRST output of `outputs`
#   that toggles (SUM in a full adder, which toggles on every input edge), so nothing is counted
#   twice; COUT carries timing only.
# Pin capacitance (pF): charge the input source delivers during its own edge (from where it leaves
#   the rail to 2.5 slews after its 50 % point) / VDD, mean over every table point and side state;
#   rise and fall separately, with their ranges (min, max) over those points.
# Leakage (pW): VDD x supply current at DC in every input state, with its `when`.

source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval mezadd::liberty {
    # Liberty corner -> bench corner (model section, V, C) and the kit's Liberty of that corner
    variable corners {
        typ  {bench tt lib mos_tt vdd 1.20 temp 25  name typ_1p20V_25C  kit sg13g2_stdcell_typ_1p20V_25C.lib}
        slow {bench ss lib mos_ss vdd 1.08 temp 125 name slow_1p08V_125C kit sg13g2_stdcell_slow_1p08V_125C.lib}
        fast {bench ff lib mos_ff vdd 1.32 temp -40 name fast_1p32V_m40C kit sg13g2_stdcell_fast_1p32V_m40C.lib}
    }
    # the kit's table template every NLDM table uses
    variable template TIMING_DELAY_7x7ds1
    variable power_template POWER_7x7ds1
    # transient step = window / step_div (ngspice's LTE control refines further)
    variable step_div 800
    # the fixed part of an edge's window (Window), ns: the default, or the spec's settle_ns
    variable settle_default 0.6
    variable settle 0.6
    variable cache
    # levels (fraction of VDD) at which the pre-driver edge is sampled for the input PWL
    variable levels {0.01 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99}
}

proc mezadd::liberty::kit_lib {corner} {
    variable corners
    return [mezadd::kit_path libs.ref sg13g2_stdcell lib [dict get $corners $corner kit]]
}

# {slews loads} (ns, pF) of the kit's delay table template, read from the kit's typ Liberty.
proc mezadd::liberty::index {} {
    variable cache
    variable template
    if {[info exists cache(index)]} { return $cache(index) }
    set f [open [kit_lib typ]]; set t [read $f]; close $f
    if {![regexp "lu_table_template \\($template\\) \\{(\[^\}\]*)\\}" $t -> body]
        || ![regexp {index_1 \("([^"]*)"\)} $body -> i1] || ![regexp {index_2 \("([^"]*)"\)} $body -> i2]} {
        error "kit Liberty [kit_lib typ]: no lu_table_template $template with index_1/index_2"
    }
    set cache(index) [list [split [string map {" " ""} $i1] ,] [split [string map {" " ""} $i2] ,]]
    return $cache(index)
}

# Value of every output for one input state (dict pin -> 0/1).
proc mezadd::liberty::Eval {spec state} {
    set out [dict create]
    foreach o [dict get $spec outputs] {
        lassign $o pin ex
        dict set out $pin [apply [list [dict keys $state] "expr {$ex}"] {*}[dict values $state]]
    }
    return $out
}

# Liberty `when` of a side state, e.g. "!B&CIN".
proc mezadd::liberty::When {side} {
    return [join [lmap {p v} $side {expr {$v ? $p : "!$p"}}] &]
}

# The arcs: list of dicts {input side when toggles {pin sense ...}}, in pin order.
proc mezadd::liberty::arcs {spec} {
    set ins [dict get $spec inputs]
    set out {}
    foreach x $ins {
        set others [lmap p $ins {if {$p eq $x} continue; set p}]
        foreach side [States $others] {
            set lo [Eval $spec [dict merge $side [list $x 0]]]
            set hi [Eval $spec [dict merge $side [list $x 1]]]
            set tog {}
            foreach o [dict get $spec outputs] {
                set pin [lindex $o 0]
                if {[dict get $lo $pin] != [dict get $hi $pin]} {
                    lappend tog $pin [expr {[dict get $hi $pin] ? "positive_unate" : "negative_unate"}]
                }
            }
            if {[llength $tog]} {
                lappend out [dict create input $x side $side when [When $side] toggles $tog]
            }
        }
    }
    return $out
}

# Map the subckt's ports to deck nets: input/output pins by name (case-insensitive), rails
# (VDD/VPWR/VNW.. -> vdd, VSS/VGND/VSUBS.. -> vss), anything else an error naming the port.
proc mezadd::liberty::Conns {spec} {
    set ports [mezadd::bench::subckt_ports [dict get $spec netlist] [dict get $spec subckt]]
    set pins [concat [dict get $spec inputs] [lmap o [dict get $spec outputs] {lindex $o 0}]]
    set conns {}
    foreach p $ports {
        set u [string toupper $p]
        if {$u in [lmap q $pins {string toupper $q}]} { lappend conns n_[string tolower $u]; continue }
        switch -- $u {
            VDD - VPWR - VNW - VPB - NWELL { lappend conns vdd }
            VSS - VGND - VSUBS - SUB - GND - VPW { lappend conns vss }
            default { error "netlist [dict get $spec netlist]: port $p of [dict get $spec subckt] is neither a pin of [dict get $spec name] nor a rail" }
        }
    }
    foreach q $pins {
        if {"n_[string tolower $q]" ni $conns} { error "netlist [dict get $spec netlist]: subckt [dict get $spec subckt] has no port $q" }
    }
    set globals [lmap r {VDD VSS} {if {[string tolower $r] in $conns} continue; set r}]
    return [list $conns $globals]
}

# Deck header shared by every run of a cell at a corner.
proc mezadd::liberty::Header {spec corner title} {
    variable corners
    set c [dict get $corners $corner]
    lassign [Conns $spec] conns globals
    set d "* $title\n.lib cornerMOSlv.lib [dict get $c lib]\n"
    if {[llength $globals]} { append d ".global $globals\n" }
    append d ".include [file normalize [dict get $spec netlist]]\n.temp [dict get $c temp]\n"
    append d ".options method=gear\nVdd vdd 0 [dict get $c vdd]\nVss vss 0 0\n"
    append d "Xdut $conns [dict get $spec subckt]\n"
    return $d
}

# The input waveform: the output edges of a kit inverter (sg13g2_inv_1 driven by an inv_1 from
# a 50 ps ramp, loaded with 20 fF) at this corner, as levels -> time normalised to
# (t - t50) / t20-80. A real gate edge starts sharply and ends in a slow tail; an index slew
# scales it in time. Returns dict rise {level tau ...} fall {level tau ...} (level: fraction of VDD).
proc mezadd::liberty::PreDriver {corner} {
    variable cache
    variable corners
    variable levels
    if {[info exists cache(pre,$corner)]} { return $cache(pre,$corner) }
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set kn [mezadd::kit_path libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set d "* pre-driver waveform\n.lib cornerMOSlv.lib [dict get $c lib]\n.include $kn\n.temp [dict get $c temp]\n"
    append d ".options method=gear\nVdd vdd 0 $vdd\nVss vss 0 0\n"
    append d "Va a 0 PWL(0 0 0.1n 0 0.15n $vdd 3n $vdd 3.05n 0)\nX1 y a vdd vss sg13g2_inv_1\nX2 z y vdd vss sg13g2_inv_1\nCl z 0 20f\n"
    append d ".control\nset num_threads=1\ntran 0.2p 6n\n"
    set keys {}
    foreach e {rise fall} {
        foreach l $levels {
            set k [string map {. p} ${e}_$l]
            append d "meas tran $k when v(z)=[expr {$l * $vdd}] $e=1\n"
            lappend keys $k
        }
    }
    append d "echo \"PD [join [lmap k $keys {string cat {$&} $k}] { }]\"\nquit\n.endc\n.end\n"
    set v [lrange [lindex [dict get [RunDecks predriver $corner [list [list predriver $d]]] predriver] 0] 1 end]
    set n [llength $levels]
    set out [dict create]
    foreach e {rise fall} off [list 0 $n] {
        set t [lrange $v $off [expr {$off + $n - 1}]]
        set tl [dict create {*}[join [lmap l $levels x $t {list $l $x}]]]
        set t20 [dict get $tl 0.2]; set t80 [dict get $tl 0.8]; set t50 [dict get $tl 0.5]
        set s [expr {$e eq "rise" ? $t80 - $t20 : $t20 - $t80}]
        set norm {}
        foreach l $levels x $t { lappend norm $l [expr {($x - $t50) / $s}] }
        dict set out $e $norm
    }
    set cache(pre,$corner) $out
    return $out
}

# Lead of the input edge: how many slews before its 50 % point it leaves 0 (or VDD).
proc mezadd::liberty::Lead {corner} {
    set p [PreDriver $corner]
    return [expr {-min([lindex [dict get $p rise] 1], [lindex [dict get $p fall] 1]) + 0.05}]
}

# PWL points of the input: 0, a rising edge centred at t0, a falling edge centred at t0+hw,
# each point's time a parameter expression of sl, t0, hw (alterparam changes them per point).
proc mezadd::liberty::PwlText {corner} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set p [PreDriver $corner]
    set lead [Lead $corner]
    set pts [list 0 0 "{t0-$lead*sl}" 0]
    foreach {l tau} [dict get $p rise] { lappend pts "{t0+([format %.5f $tau])*sl}" [format %.5g [expr {$l * $vdd}]] }
    lappend pts "{t0+2.5*sl}" $vdd "{t0+hw-$lead*sl}" $vdd
    foreach {tau l} [lreverse [dict get $p fall]] { lappend pts "{t0+hw+([format %.5f $tau])*sl}" [format %.5g [expr {$l * $vdd}]] }
    lappend pts "{t0+hw+2.5*sl}" 0
    return [join $pts " "]
}

# Window of one edge (ns) at slew s (ns) and load c (pF): tanh tails, the edge, and settling.
# The fixed part (settle, ns) covers the slowest unloaded output of the cell: 0.6 ns for a full
# adder (the domino's COUT at the slow corner evaluates 0.50 ns after CLK at the lightest load;
# 0.3 ns, the first value, cut its evaluation off before 80 %); a cell spec may ask for more
# (settle_ns: the compressor's SUM, two adders deep, takes 0.77 ns at slow, 1 fF).
proc mezadd::liberty::Window {s c} {
    variable settle
    return [expr {8.0*$s + $settle + 25.0*$c}]
}

# Set the window's fixed part for the cell of a spec (its settle_ns, else the default).
proc mezadd::liberty::Settle {spec} {
    variable settle; variable settle_default
    set settle [expr {[dict exists $spec settle_ns] ? [dict get $spec settle_ns] : $settle_default}]
}

# Timing of the transient of table point {i j}: dict s c hw t0 tend tm (ns; tm = between the edges).
proc mezadd::liberty::PointTimes {corner i j} {
    lassign [index] slews loads
    set s [lindex $slews $i]; set c [lindex $loads $j]
    set hw [Window $s $c]
    set t0 [expr {[Lead $corner]*$s + 0.05}]
    return [dict create s $s c $c hw $hw t0 $t0 tend [expr {$t0 + 2*$hw}] tm [expr {$t0 + $hw - [Lead $corner]*$s}]]
}

# Control lines that set up and run the transient of point {i j}.
proc mezadd::liberty::PointRun {corner i j} {
    variable step_div
    set pt [PointTimes $corner $i $j]
    dict with pt {}
    return "alterparam sl=${s}n\nalterparam cl=${c}p\nalterparam hw=${hw}n\nalterparam t0=${t0}n\nreset\ntran [format %.4g [expr {$tend/$step_div}]]n ${tend}n\n"
}

# Supply charge of each edge's window (q1, q2) and the input's charge over its own edge, from
# where it leaves the rail to 2.5 slews after its 50 % (c1, c2), at point {i j}.
proc mezadd::liberty::ChargeMeas {corner i j} {
    set pt [PointTimes $corner $i $j]
    dict with pt {}
    set ca [expr {$t0 - [Lead $corner]*$s}]; set cb [expr {$t0 + 2.5*$s}]
    return "meas tran q1 integ i(vdd) from=0 to=${tm}n\nmeas tran q2 integ i(vdd) from=${tm}n to=${tend}n\nmeas tran c1 integ i(vin) from=${ca}n to=${cb}n\nmeas tran c2 integ i(vin) from=[expr {$ca + $hw}]n to=[expr {$cb + $hw}]n\n"
}

# Write the deck of one arc. Returns the deck text.
proc mezadd::liberty::ArcDeck {spec corner arc points} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    lassign [index] slews loads
    set x [string tolower [dict get $arc input]]
    set d [Header $spec $corner "[dict get $spec name] arc [dict get $arc input] when [dict get $arc when], $corner"]
    append d ".param sl=0.1n cl=0.01p t0=1n hw=1n\n"
    append d "* input: a kit inverter's output edge (PreDriver), time-scaled to 20-80 % = sl;\n"
    append d "* rises about t0, falls about t0+hw\n"
    append d "Vin n_$x 0 PWL([PwlText $corner])\n"
    foreach {p v} [dict get $arc side] { append d "V[string tolower $p] n_[string tolower $p] 0 [expr {$v * $vdd}]\n" }
    foreach o [dict get $spec outputs] {
        set p [string tolower [lindex $o 0]]
        append d "Cl_$p n_$p 0 {cl}\n"
    }
    append d ".control\nset num_threads=1\n"
    set h [expr {0.5*$vdd}]; set l [expr {0.2*$vdd}]; set u [expr {0.8*$vdd}]
    foreach pt $points {
        lassign $pt i j
        append d [PointRun $corner $i $j]
        set keys {}
        foreach {p sense} [dict get $arc toggles] {
            set o v(n_[string tolower $p])
            # edge 1: input rises; edge 2: input falls. The output edge in each window is its
            # last crossing of that direction (a glitch before it is not the edge).
            set e1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
            set e2 [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
            append d "meas tran d1_$p trig v(n_$x) val=$h rise=1 targ $o val=$h $e1=last\n"
            append d "meas tran d2_$p trig v(n_$x) val=$h fall=1 targ $o val=$h $e2=last\n"
            foreach k {1 2} e [list $e1 $e2] {
                set a [expr {$e eq "rise" ? $l : $u}]; set b [expr {$e eq "rise" ? $u : $l}]
                append d "meas tran t${k}_$p trig $o val=$a $e=last targ $o val=$b $e=last\n"
            }
            lappend keys d1_$p d2_$p t1_$p t2_$p
        }
        append d [ChargeMeas $corner $i $j]
        lappend keys q1 q2 c1 c2
        append d "echo \"PT $i $j [join [lmap k $keys {string cat $k = {$&} $k}] { }]\"\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# Leakage deck: every input state at DC.
proc mezadd::liberty::LeakDeck {spec corner} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set ins [dict get $spec inputs]
    set d [Header $spec $corner "[dict get $spec name] leakage, $corner"]
    foreach p $ins { append d "V[string tolower $p] n_[string tolower $p] 0 0\n" }
    foreach o [dict get $spec outputs] { append d "Cl_[string tolower [lindex $o 0]] n_[string tolower [lindex $o 0]] 0 1f\n" }
    append d ".control\nset num_threads=1\n"
    set k 0
    foreach st [States $ins] {
        foreach {p v} $st { append d "alter v[string tolower $p] dc=[expr {$v * $vdd}]\n" }
        append d "op\nlet lk = -vdd#branch\necho \"LK $k \$&lk\"\n"
        incr k
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# Run decks in parallel (nproc), parse "PT"/"LK" lines. decks: list of {tag text}. Each deck runs
# in a folder of its own (build/liberty/<cell>/<corner>/<tag>/, with the kit's .spiceinit), so
# no two ngspice processes ever share a working folder.
# Returns dict tag -> list of parsed lines (each a list of words). A run with an ngspice failure
# or a missing/NaN measurement is an error naming the cell, corner and deck.
proc mezadd::liberty::RunDecks {name corner decks} {
    set jobs {}
    foreach dk $decks {
        lassign $dk tag text
        set dir [mezadd::build_dir liberty $name $corner $tag]
        file copy -force [mezadd::kit_path libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
        set deck [file join $dir $tag.spice]
        set f [open $deck w]; puts -nonewline $f $text; close $f
        lappend jobs [dict create dir $dir deck $deck log [file join $dir $tag.log] tag $tag]
    }
    puts "\[liberty\] $name $corner: [llength $jobs] ngspice runs on [mezadd::bench::nproc] cores"; flush stdout
    set out [dict create]
    foreach j [mezadd::bench::launch $jobs [mezadd::bench::nproc]] {
        set f [open [dict get $j log]]; set log [read $f]; close $f
        foreach pat $mezadd::bench::fail_patterns {
            if {[string first $pat $log] >= 0} { error "liberty: $name $corner deck [dict get $j deck]: ngspice says \"$pat\" (log [dict get $j log])" }
        }
        set lines {}
        foreach l [split $log \n] {
            if {[regexp {^(PT|LK|PD) } $l]} {
                if {[regexp {=(\s|$)|no such|nan} [string tolower $l]]} {
                    error "liberty: $name $corner deck [dict get $j deck]: a measurement failed: $l (log [dict get $j log])"
                }
                lappend lines $l
            }
        }
        if {![llength $lines]} { error "liberty: $name $corner deck [dict get $j deck]: no results (log [dict get $j log])" }
        dict set out [dict get $j tag] $lines
    }
    return $out
}

# The table points of `-points` in args, or all of the index.
proc mezadd::liberty::Points {opts} {
    if {[dict exists $opts -points]} { return [dict get $opts -points] }
    lassign [index] slews loads
    set points {}
    foreach i [lsearch -all $slews *] { foreach j [lsearch -all $loads *] { lappend points [list $i $j] } }
    return $points
}

# Leakage per input state from the "LK k amps" lines of LeakDeck: {{when pW} ...} and their mean.
proc mezadd::liberty::Leakage_of {spec lines vdd} {
    set states [States [dict get $spec inputs]]
    set leak {}
    foreach l $lines {
        lassign $l - k amps
        set st [lindex $states $k]
        lappend leak [list [When [concat $st [Eval $spec $st]]] [expr {$amps * $vdd * 1e12}]]
    }
    return [list $leak [expr {[tcl::mathop::+ {*}[lmap l $leak {lindex $l 1}]] / [llength $leak]}]]
}

# Characterize a cell at a corner.
#   points  {i j} pairs of the index (default all 7 x 7)
# Returns dict:
#   arcs     list of arc dicts (arcs), each with `tables`: pin -> {cell_rise M rise_transition M
#            cell_fall M fall_transition M} (M = dict "i j" -> ns) and `power` {rise_power M fall_power M}
#            (pJ; only on the first toggled output) and `power_pin`
#   caps     pin -> {rise C fall C rise_range {min max} fall_range {min max}} (pF)
#   leakage  list of {when pW};  leakage_mean pW
proc mezadd::liberty::characterize {spec corner args} {
    variable corners
    Settle $spec
    lassign [index] slews loads
    set points [Points $args]
    set vdd [dict get $corners $corner vdd]
    set arcs [arcs $spec]
    set decks {}
    set k 0
    foreach a $arcs { lappend decks [list arc[incr k] [ArcDeck $spec $corner $a $points]] }
    lappend decks [list leak [LeakDeck $spec $corner]]
    set res [RunDecks [dict get $spec name] $corner $decks]

    set first [lindex [dict get $spec outputs] 0 0]
    set k 0
    set out {}
    set qin [dict create]
    foreach a $arcs {
        set tables [dict create]
        set rp [dict create]; set fp [dict create]
        foreach l [dict get $res arc[incr k]] {
            lassign $l - i j
            set v [Fields $l]
            # output transitions measured 20-80 % are reported as is (the kit's slew thresholds)
            set rose 0
            set epow ""
            foreach {p sense} [dict get $a toggles] {
                set pos [expr {$sense eq "positive_unate"}]
                # edge 1 = input rise; positive -> output rise
                set r [expr {$pos ? 1 : 2}]; set f [expr {$pos ? 2 : 1}]
                dict set tables $p cell_rise "$i $j" [expr {[dict get $v d${r}_$p] * 1e9}]
                dict set tables $p cell_fall "$i $j" [expr {[dict get $v d${f}_$p] * 1e9}]
                dict set tables $p rise_transition "$i $j" [expr {[dict get $v t${r}_$p] * 1e9}]
                dict set tables $p fall_transition "$i $j" [expr {[dict get $v t${f}_$p] * 1e9}]
                if {$epow eq ""} { set epow $p; set epos $pos }
            }
            # energies (pJ): supply charge x VDD, minus C VDD^2 of every output rising in that edge
            set c [lindex $loads $j]
            set n1 0; set n2 0
            foreach {p sense} [dict get $a toggles] {
                if {$sense eq "positive_unate"} { incr n1 } else { incr n2 }
            }
            set e1 [expr {-[dict get $v q1] * $vdd * 1e12 - $n1 * $c * $vdd * $vdd}]
            set e2 [expr {-[dict get $v q2] * $vdd * 1e12 - $n2 * $c * $vdd * $vdd}]
            # rise_power = edge where the power pin rises
            if {$epos} { dict set rp "$i $j" $e1; dict set fp "$i $j" $e2 } else { dict set rp "$i $j" $e2; dict set fp "$i $j" $e1 }
            dict lappend qin [dict get $a input],rise [expr {-[dict get $v c1] / $vdd * 1e12}]
            dict lappend qin [dict get $a input],fall [expr {[dict get $v c2] / $vdd * 1e12}]
        }
        dict set a tables $tables
        dict set a power_pin $epow
        dict set a power [dict create rise_power $rp fall_power $fp]
        lappend out $a
    }
    set caps [dict create]
    foreach p [dict get $spec inputs] {
        foreach e {rise fall} {
            if {![dict exists $qin $p,$e]} { error "liberty: [dict get $spec name]: input $p toggles no output" }
            set l [dict get $qin $p,$e]
            dict set caps $p $e [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]
            dict set caps $p ${e}_range [list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
        }
    }
    lassign [Leakage_of $spec [dict get $res leak] $vdd] leak mean
    return [dict create arcs $out caps $caps leakage $leak leakage_mean $mean corner $corner points $points]
}

# One NLDM table group. m: dict "i j" -> value.
proc mezadd::liberty::Table {indent key template m} {
    lassign [index] slews loads
    set p [string repeat " " $indent]
    set t "${p}$key ($template) \{\n"
    append t "${p}  index_1 (\"[join $slews {, }]\");\n${p}  index_2 (\"[join $loads {, }]\");\n"
    append t "${p}  values ( \\\n"
    set rows {}
    foreach i [lsearch -all $slews *] {
        set r {}
        foreach j [lsearch -all $loads *] {
            if {![dict exists $m "$i $j"]} { error "liberty: table $key misses point $i $j" }
            lappend r [Num [dict get $m "$i $j"]]
        }
        lappend rows "${p}    \"[join $r {, }]\""
    }
    append t "[join $rows ", \\\n"] \\\n${p}  );\n${p}\}\n"
    return $t
}

# Numbers as the Liberty prints them: 6 significant digits.
proc mezadd::liberty::Num {v} {
    return [format %.6g $v]
}

# The `cell (...)` group of a characterized cell.
proc mezadd::liberty::cell_text {spec data} {
    variable power_template
    variable template
    set t "  cell ([dict get $spec name]) \{\n"
    append t "    area : [Num [dict get $spec area]];\n"
    append t [Leakage $data]
    foreach o [dict get $spec outputs] {
        lassign $o pin - fn
        append t "    pin ($pin) \{\n      direction : \"output\";\n      function : \"$fn\";\n"
        append t "      min_capacitance : [lindex [index] 1 0];\n      max_capacitance : [lindex [index] 1 end];\n"
        foreach a [dict get $data arcs] {
            if {![dict exists $a tables $pin]} continue
            set sense [dict get [dict get $a toggles] $pin]
            append t "      timing () \{\n        related_pin : \"[dict get $a input]\";\n"
            append t "        timing_sense : $sense;\n        timing_type : combinational;\n"
            if {[dict get $a when] ne ""} {
                append t "        when : \"[dict get $a when]\";\n        sdf_cond : \"[dict get $a when]\";\n"
            }
            foreach key {cell_rise rise_transition cell_fall fall_transition} {
                append t [Table 8 $key $template [dict get $a tables $pin $key]]
            }
            append t "      \}\n"
        }
        foreach a [dict get $data arcs] {
            if {[dict get $a power_pin] ne $pin} continue
            append t "      internal_power () \{\n        related_pin : \"[dict get $a input]\";\n"
            if {[dict get $a when] ne ""} { append t "        when : \"[dict get $a when]\";\n" }
            foreach key {rise_power fall_power} {
                append t [Table 8 $key $power_template [dict get $a power $key]]
            }
            append t "      \}\n"
        }
        append t "    \}\n"
    }
    foreach p [dict get $spec inputs] { append t [InputPin $p [dict get $data caps $p]] }
    append t "  \}\n"
    return $t
}

# A whole library: the kit's header (units, thresholds, templates) with our name.
#   cells  list of cell texts (cell_text)
proc mezadd::liberty::library_text {corner cells} {
    variable corners
    variable template
    variable power_template
    set c [dict get $corners $corner]
    set name mezadd_[dict get $c name]
    lassign [index] slews loads
    set t "/* $name: Mezadd full-adder slices, characterized by flow/liberty.tcl (ngspice,\n"
    append t "   extracted netlists, [dict get $c lib] [dict get $c vdd] V [dict get $c temp] C). Regenerate: make views. */\n"
    append t "library ($name) \{\n"
    foreach {k v} {
        delay_model table_lookup  capacitive_load_unit "(1,pf)"  current_unit "\"1uA\""
        leakage_power_unit "\"1pW\""  pulling_resistance_unit "\"1kohm\""  time_unit "\"1ns\""  voltage_unit "\"1V\""
        default_cell_leakage_power 0  default_fanout_load 1  default_inout_pin_cap 0.006
        default_input_pin_cap 0.006  default_leakage_power_density 0  default_max_capacitance 0.3
        default_max_transition 2.5074  default_output_pin_cap 0
        input_threshold_pct_fall 50  input_threshold_pct_rise 50  output_threshold_pct_fall 50
        output_threshold_pct_rise 50  slew_derate_from_library 1
        slew_lower_threshold_pct_fall 20  slew_lower_threshold_pct_rise 20
        slew_upper_threshold_pct_fall 80  slew_upper_threshold_pct_rise 80
    } {
        if {$k eq "capacitive_load_unit"} { append t "  $k $v;\n" } else { append t "  $k : $v;\n" }
    }
    append t "  nom_process : 1;\n  nom_temperature : [dict get $c temp];\n  nom_voltage : [dict get $c vdd];\n"
    append t "  operating_conditions ($name) \{\n    process : 1;\n    temperature : [dict get $c temp];\n    voltage : [dict get $c vdd];\n  \}\n"
    append t "  default_operating_conditions : $name;\n"
    append t "  lu_table_template ($template) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"[join $slews {, }]\");\n    index_2 (\"[join $loads {, }]\");\n  \}\n"
    append t "  power_lut_template ($power_template) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"[join $slews {, }]\");\n    index_2 (\"[join $loads {, }]\");\n  \}\n"
    append t "  power_lut_template (passive_POWER_7x1ds1) \{\n    variable_1 : input_transition_time;\n    index_1 (\"[join $slews {, }]\");\n  \}\n"
    append t [join $cells ""]
    append t "\}\n"
    return $t
}

# A table of a Liberty file: {index_1 index_2 values} (values: list of rows), or "" if absent.
#   cell pin related when  select the timing()/internal_power() group (when "" = no when)
#   key  cell_rise | cell_fall | rise_transition | fall_transition | rise_power | fall_power
proc mezadd::liberty::read_table {file cell pin related when key} {
    set f [open $file]; set txt [read $f]; close $f
    set cs [string first "cell ($cell)" $txt]
    if {$cs < 0} { set cs [string first "cell (\"$cell\")" $txt] }
    if {$cs < 0} { error "Liberty $file has no cell $cell" }
    set body [string range $txt $cs [Close $txt [string first "\{" $txt $cs]]]
    set ps [string first "pin ($pin)" $body]
    if {$ps < 0} { error "Liberty $file: cell $cell has no pin $pin" }
    set pbody [string range $body $ps [Close $body [string first "\{" $body $ps]]]
    set group [expr {$key in {rise_power fall_power} ? "internal_power ()" : "timing ()"}]
    set at 0
    while {[set g [string first $group $pbody $at]] >= 0} {
        set e [Close $pbody [string first "\{" $pbody $g]]
        set gb [string range $pbody $g $e]
        set at $e
        if {![regexp "related_pin : \"$related\";" $gb]} continue
        set w ""; regexp {when : "([^"]*)";} $gb -> w
        if {$w ne $when} continue
        set ks [string first "$key (" $gb]
        if {$ks < 0} continue
        set tb [string range $gb $ks [Close $gb [string first "\{" $gb $ks]]]
        regexp {index_1 \("([^"]*)"\)} $tb -> i1
        regexp {index_2 \("([^"]*)"\)} $tb -> i2
        regexp {values \((.*)\);} $tb -> vals
        set rows [lmap r [regexp -all -inline {"[^"]*"} $vals] {split [string map {" " "" \" ""} $r] ,}]
        return [list [split [string map {" " ""} $i1] ,] [split [string map {" " ""} $i2] ,] $rows]
    }
    return ""
}

# Index of the brace closing the one opening at `open`.
proc mezadd::liberty::Close {txt open} {
    set depth 0
    set n [string length $txt]
    for {set i $open} {$i < $n} {incr i} {
        set ch [string index $txt $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { if {[incr depth -1] == 0} { return $i } }
    }
    error "unbalanced braces"
}

# ---------------------------------------------------------------------------------------------
# Clocked (domino) cells. The spec has `clock` (pin name) and outputs whose expr reads the clock
# too (e.g. {$CLK && ($A ^ $B ^ $CIN)}): while the clock is low the outputs are 0 (precharge);
# on its rising edge they evaluate the data inputs, which must be stable from `setup` before the
# rise until `hold` after the fall. Measured:
#   clock arcs   per output: rising_edge (CLK rise -> output rise; cell_rise, rise_transition)
#                and falling_edge (CLK fall -> output fall; cell_fall, fall_transition), NLDM
#                over CLK slew x load; each entry the worst over the data states whose output is 1
#   setup_rising / hold_falling  per data pin and data edge (rise_constraint, fall_constraint),
#                the worst over the other inputs' states, scalar, at the slews `constraint_slews`
#                (data, clock). A trial passes when both outputs end right at the evaluate sample,
#                an output that must stay 0 never passes 0.2 VDD, and an output that rises does
#                so within 1.1 x its CLK->out delay with the data long settled (setup), or,
#                for hold, the evaluated outputs keep their levels until CLK falls past 50 %.
#                Search: a coarse sweep of the offset then a fine one around the first failure
#                from the safe side (40 ps steps over 1.2 ns, then 2 ps steps).
#   min_pulse_width_high  worst CLK-rise 50 % -> output 80 % (the evaluate completes),
#   min_pulse_width_low   worst CLK-fall 50 % -> output 20 % (the precharge completes),
#                at the fastest clock slew and smallest load.
#   CLK pin      capacitance from its charge; internal_power (1-D over CLK slew): energy per
#                CLK edge at the smallest load, mean over the 8 data states, minus C VDD^2 of
#                the outputs that rose. Data pins: capacitance only (their energy is small and
#                is inside the clock edges' figures).
namespace eval mezadd::liberty {
    variable constraint_slews {0.0966 0.0966}
    variable pushout 1.1
}

# Data states of the inputs other than the clock: list of dicts pin -> 0/1.
proc mezadd::liberty::States {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s {}
        set i 0
        foreach p $pins { lappend s $p [expr {($k >> ($n - 1 - $i)) & 1}]; incr i }
        lappend out $s
    }
    return $out
}

# The clock waveform as a PWL: rises (pre-driver edge) about t0, falls about t0+hw.
proc mezadd::liberty::ClockDeck {spec corner state points} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    lassign [index] slews loads
    set ck [string tolower [dict get $spec clock]]
    set d [Header $spec $corner "[dict get $spec name] clock arcs, data [When $state], $corner"]
    append d ".param sl=0.1n cl=0.01p t0=1n hw=1n\nVin n_$ck 0 PWL([PwlText $corner])\n"
    foreach {p v} $state { append d "V[string tolower $p] n_[string tolower $p] 0 [expr {$v * $vdd}]\n" }
    foreach o [dict get $spec outputs] { append d "Cl_[string tolower [lindex $o 0]] n_[string tolower [lindex $o 0]] 0 {cl}\n" }
    append d ".control\nset num_threads=1\n"
    set h [expr {0.5*$vdd}]; set l [expr {0.2*$vdd}]; set u [expr {0.8*$vdd}]
    set hi [Eval $spec [dict merge $state [list [dict get $spec clock] 1]]]
    foreach pt $points {
        lassign $pt i j
        append d [PointRun $corner $i $j]
        set keys {}
        foreach o [dict get $spec outputs] {
            set p [lindex $o 0]
            if {![dict get $hi $p]} continue
            set ov v(n_[string tolower $p])
            append d "meas tran dr_$p trig v(n_$ck) val=$h rise=1 targ $ov val=$h rise=last\n"
            append d "meas tran df_$p trig v(n_$ck) val=$h fall=1 targ $ov val=$h fall=last\n"
            append d "meas tran tr_$p trig $ov val=$l rise=last targ $ov val=$u rise=last\n"
            append d "meas tran tf_$p trig $ov val=$u fall=last targ $ov val=$l fall=last\n"
            append d "meas tran w8_$p trig v(n_$ck) val=$h rise=1 targ $ov val=$u rise=last\n"
            append d "meas tran w2_$p trig v(n_$ck) val=$h fall=1 targ $ov val=$l fall=last\n"
            lappend keys dr_$p df_$p tr_$p tf_$p w8_$p w2_$p
        }
        append d [ChargeMeas $corner $i $j]
        lappend keys q1 q2 c1 c2
        append d "echo \"PT $i $j [join [lmap k $keys {string cat $k = {$&} $k}] { }]\"\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# One constraint trial deck: data pin `pin` makes edge `edge` (rise|fall) with the other data
# pins at `side`; offsets: list of data-edge times relative to the clock edge (ns; negative =
# data before the clock's 50 %). kind setup: the data edge is near CLK rise (the clock is low
# before, precharging); kind hold: near CLK fall (the clock rose long before on the old data).
proc mezadd::liberty::ConstraintDeck {spec corner kind pin edge side offsets} {
    variable corners
    variable constraint_slews
    set vdd [dict get $corners $corner vdd]
    lassign $constraint_slews ds cs
    set ck [string tolower [dict get $spec clock]]
    set x [string tolower $pin]
    set v0 [expr {$edge eq "rise" ? 0 : $vdd}]; set v1 [expr {$edge eq "rise" ? $vdd : 0}]
    set d [Header $spec $corner "[dict get $spec name] $kind of $pin $edge when [When $side], $corner"]
    # clock: low, rises at tr (50 %), falls at tf (50 %); linear edges of the 20-80 % slew / 0.6
    set r [expr {$cs / 0.6}]; set rd [expr {$ds / 0.6}]
    set tr 1.0; set tf 3.0; set tend 4.5
    append d ".param td=0\n"
    append d "Vck n_$ck 0 PWL(0 0 [expr {$tr - $r/2}]n 0 [expr {$tr + $r/2}]n $vdd [expr {$tf - $r/2}]n $vdd [expr {$tf + $r/2}]n 0)\n"
    set tref [expr {$kind eq "setup" ? $tr : $tf}]
    append d "Vin n_$x 0 PWL(0 $v0 {[expr {$tref - $rd/2}]n+td} $v0 {[expr {$tref + $rd/2}]n+td} $v1)\n"
    foreach {p v} $side { append d "V[string tolower $p] n_[string tolower $p] 0 [expr {$v * $vdd}]\n" }
    set c [lindex [index] 1 0]
    foreach o [dict get $spec outputs] { append d "Cl_[string tolower [lindex $o 0]] n_[string tolower [lindex $o 0]] 0 ${c}p\n" }
    append d ".control\nset num_threads=1\n"
    set k 0
    foreach off $offsets {
        append d "alterparam td=${off}n\nreset\ntran 10p ${tend}n\n"
        set keys {}
        foreach o [dict get $spec outputs] {
            set p [string tolower [lindex $o 0]]
            # level at the evaluate sample (just before CLK falls), max over the evaluate phase,
            # time of the output's 50 % rise after CLK rise (absent if it never rises)
            append d "meas tran v_$p find v(n_$p) at=[expr {$tf - $r}]n\n"
            append d "meas tran mx_$p max v(n_$p) from=[expr {$tr - $r}]n to=[expr {$tf + 0.5}]n\n"
            append d "meas tran mn_$p min v(n_$p) from=[expr {$tr + 0.9}]n to=[expr {$tf - $r/2}]n\n"
            append d "let t_$p = 0\nmeas tran t_$p when v(n_$p)=[expr {0.5*$vdd}] rise=1\n"
            lappend keys v_$p mx_$p mn_$p t_$p
        }
        append d "echo \"PT $k 0 [join [lmap q $keys {string cat $q = {$&} $q}] { }]\"\n"
        incr k
    }
    append d "quit\n.endc\n.end\n"
    return [list $d $tr $tf]
}

# Verdict of one constraint trial (parsed PT line values) against the expected outputs.
#   expect  dict pin -> 0/1;  ref  dict pin -> CLK->out reference delay (ns) for setup, or ""
proc mezadd::liberty::TrialOk {v expect vdd tr ref} {
    variable pushout
    foreach {p e} $expect {
        set q [string tolower $p]
        if {$e} {
            if {[dict get $v v_$q] < 0.8*$vdd} { return 0 }
            if {$ref ne "" && ([dict get $v t_$q]*1e9 - $tr) > $pushout * [dict get $ref $p]} { return 0 }
        } elseif {[dict get $v mx_$q] > 0.2*$vdd} { return 0 }
    }
    return 1
}

# Parse "PT k 0 key=value ..." lines into a list of dicts (in k order).
proc mezadd::liberty::Values {lines} {
    return [lmap l $lines {Fields $l}]
}

# The key=value fields of one "PT i j ..." line as a dict.
proc mezadd::liberty::Fields {line} {
    set v [dict create]
    foreach kv [lrange $line 3 end] { lassign [split $kv =] key val; dict set v $key $val }
    return $v
}

# Setup and hold of every data pin and edge (ns). Returns dict "kind pin edge" -> value.
proc mezadd::liberty::Constraints {spec corner} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set ck [dict get $spec clock]
    set data [lmap p [dict get $spec inputs] {if {$p eq $ck} continue; set p}]
    set coarse 0.04
    # offsets of the data edge from the clock edge, from the safe side towards the unsafe one
    set safe(setup) -0.8; set dir(setup) 1
    set safe(hold) 0.6;   set dir(hold) -1
    set jobs {}
    foreach kind {setup hold} {
        foreach pin $data {
            foreach edge {rise fall} {
                foreach side [States [lmap p $data {if {$p eq $pin} continue; set p}]] {
                    lappend jobs [list $kind $pin $edge $side]
                }
            }
        }
    }
    # pass 1: coarse sweep over 1.2 ns; pass 2: fine sweep over the coarse step before the failure
    set start [dict create]
    foreach j $jobs { dict set start $j [list $safe([lindex $j 0]) $coarse 30] }
    set found [dict create]
    foreach pass {coarse fine} {
        set decks {}; set meta {}
        set n 0
        foreach j $jobs {
            lassign $j kind pin edge side
            lassign [dict get $start $j] o0 step cnt
            set offs [list $safe($kind)]
            for {set k 0} {$k <= $cnt} {incr k} { lappend offs [format %.4f [expr {$o0 + $dir($kind)*$k*$step}]] }
            lassign [ConstraintDeck $spec $corner $kind $pin $edge $side $offs] d tr tf
            lappend decks [list c[incr n] $d]
            lappend meta [list $j $offs $tr]
        }
        set res [RunDecks [dict get $spec name] $corner-$pass $decks]
        set n 0
        foreach m $meta {
            lassign $m j offs tr
            lassign $j kind pin edge side
            set vals [Values [dict get $res c[incr n]]]
            # expected outputs after the clock rises: setup -> the new data; hold -> the old data
            set v1 [expr {$edge eq "rise"}]
            set st [dict merge $side [list $pin [expr {$kind eq "setup" ? $v1 : !$v1}] $ck 1]]
            set expect [Eval $spec $st]
            set ref ""
            if {$kind eq "setup"} {
                set r0 [lindex $vals 0]
                set ref [dict create]
                foreach {p e} $expect { if {$e} { dict set ref $p [expr {[dict get $r0 t_[string tolower $p]]*1e9 - $tr}] } }
            }
            if {![TrialOk [lindex $vals 0] $expect $vdd $tr $ref]} {
                error "liberty: [dict get $spec name] $corner: $kind of $pin $edge when [When $side] fails even at offset $safe($kind) ns (deck c$n of $corner-$pass)"
            }
            # last passing offset of the sweep (every earlier one passing too)
            set last [lindex $offs 1]
            set fail 0
            foreach o [lrange $offs 1 end] v [lrange $vals 1 end] {
                if {![TrialOk $v $expect $vdd $tr $ref]} { set fail 1; break }
                set last $o
            }
            if {$pass eq "coarse"} {
                if {!$fail} { set last [lindex $offs end] }
                dict set start $j [list $last [expr {$coarse/20.0}] 20]
            } else {
                # setup: data may come at most `last` after the clock edge -> setup = -last
                dict set found $j [expr {$kind eq "setup" ? -$last : $last}]
            }
        }
    }
    # worst over the side states
    set out [dict create]
    dict for {j val} $found {
        lassign $j kind pin edge
        set key [list $kind $pin $edge]
        if {![dict exists $out $key] || $val > [dict get $out $key]} { dict set out $key $val }
    }
    return $out
}

# Characterize a clocked cell at a corner. Returns dict:
#   clock_arcs  pin -> {cell_rise M rise_transition M cell_fall M fall_transition M} (worst over states)
#   mpw         {high ns low ns};  clock_power {rise_power L fall_power L} (pJ over the slew index)
#   caps, leakage, leakage_mean as for `characterize`;  constraints (Constraints)
proc mezadd::liberty::characterize_clocked {spec corner args} {
    variable corners
    Settle $spec
    lassign [index] slews loads
    set points [Points $args]
    set vdd [dict get $corners $corner vdd]
    set ck [dict get $spec clock]
    set data [lmap p [dict get $spec inputs] {if {$p eq $ck} continue; set p}]
    set states [States $data]
    set decks {}
    set k 0
    foreach s $states { lappend decks [list clk[incr k] [ClockDeck $spec $corner $s $points]] }
    lappend decks [list leak [LeakDeck $spec $corner]]
    set res [RunDecks [dict get $spec name] $corner $decks]
    set arcs [dict create]
    set e1 [dict create]; set e2 [dict create]; set q1 {}; set q2 {}
    set mpwh 0; set mpwl 0
    # CLK capacitance, pulse widths: at the first point; CLK power: over the slews at its load
    lassign [lindex $points 0] pi pj
    set k 0
    foreach s $states {
        set hi [Eval $spec [dict merge $s [list $ck 1]]]
        foreach l [dict get $res clk[incr k]] {
            lassign $l - i j
            set v [Fields $l]
            set rose 0
            foreach {p e} $hi {
                if {!$e} continue
                incr rose
                foreach {key m} {cell_rise dr rise_transition tr cell_fall df fall_transition tf} {
                    set x [expr {[dict get $v ${m}_$p] * 1e9}]
                    if {![dict exists $arcs $p $key "$i $j"] || $x > [dict get $arcs $p $key "$i $j"]} {
                        dict set arcs $p $key "$i $j" $x
                    }
                }
                if {$i == $pi && $j == $pj} {
                    set mpwh [expr {max($mpwh, [dict get $v w8_$p] * 1e9)}]
                    set mpwl [expr {max($mpwl, [dict get $v w2_$p] * 1e9)}]
                }
            }
            if {$j == $pj} {
                set c [lindex $loads $j]
                dict lappend e1 $i [expr {-[dict get $v q1] * $vdd * 1e12 - $rose * $c * $vdd * $vdd}]
                dict lappend e2 $i [expr {-[dict get $v q2] * $vdd * 1e12}]
                if {$i == $pi} {
                    lappend q1 [expr {-[dict get $v c1] / $vdd * 1e12}]
                    lappend q2 [expr {[dict get $v c2] / $vdd * 1e12}]
                }
            }
        }
    }
    set mean {apply {{l} {expr {[tcl::mathop::+ {*}$l] / double([llength $l])}}}}
    set cp [dict create rise_power [lmap i [lsort -integer [dict keys $e1]] {{*}$mean [dict get $e1 $i]}] \
                        fall_power [lmap i [lsort -integer [dict keys $e2]] {{*}$mean [dict get $e2 $i]}]]
    set caps [dict create $ck [dict create rise [{*}$mean $q1] fall [{*}$mean $q2] \
        rise_range [list [tcl::mathfunc::min {*}$q1] [tcl::mathfunc::max {*}$q1]] \
        fall_range [list [tcl::mathfunc::min {*}$q2] [tcl::mathfunc::max {*}$q2]]]]
    # data pin capacitance: the charge of their own edge in the setup reference trial is not
    # measured separately; a small combinational-style run at the fastest slew gives it
    set caps [dict merge $caps [DataCaps $spec $corner $data]]
    lassign [Leakage_of $spec [dict get $res leak] $vdd] leak lmean
    return [dict create clock_arcs $arcs mpw [list high $mpwh low $mpwl] clock_power $cp caps $caps \
        leakage $leak leakage_mean $lmean corner $corner \
        constraints [expr {[dict exists $args -constraints] && ![dict get $args -constraints] ? {} : [Constraints $spec $corner]}]]
}

# Data pin capacitances of a clocked cell (clock low: precharge), fastest slew: dict pin -> caps.
proc mezadd::liberty::DataCaps {spec corner data} {
    variable corners
    set vdd [dict get $corners $corner vdd]
    set ck [string tolower [dict get $spec clock]]
    set decks {}
    foreach pin $data {
        foreach side [States [lmap p $data {if {$p eq $pin} continue; set p}]] {
            set x [string tolower $pin]
            set d [Header $spec $corner "[dict get $spec name] capacitance of $pin when [When $side], $corner"]
            append d ".param sl=[lindex [index] 0 0]n cl=[lindex [index] 1 0]p t0=0.2n hw=1n\n"
            append d "Vin n_$x 0 PWL([PwlText $corner])\nVck n_$ck 0 0\n"
            foreach {p v} $side { append d "V[string tolower $p] n_[string tolower $p] 0 [expr {$v * $vdd}]\n" }
            foreach o [dict get $spec outputs] { append d "Cl_[string tolower [lindex $o 0]] n_[string tolower [lindex $o 0]] 0 {cl}\n" }
            append d ".control\nset num_threads=1\ntran 1p 2.2n\n"
            append d "meas tran c1 integ i(vin) from=0 to=1n\nmeas tran c2 integ i(vin) from=1n to=2.2n\n"
            append d "echo \"PT 0 0 c1=\$&c1 c2=\$&c2\"\nquit\n.endc\n.end\n"
            lappend decks [list [string tolower $pin]_[join [dict values $side] ""] $d]
        }
    }
    set res [RunDecks [dict get $spec name] $corner-caps $decks]
    set out [dict create]
    foreach pin $data {
        set r {}; set f {}
        dict for {tag lines} $res {
            if {![string match "[string tolower $pin]_*" $tag]} continue
            set v [lindex [Values $lines] 0]
            lappend r [expr {-[dict get $v c1] / $vdd * 1e12}]
            lappend f [expr {[dict get $v c2] / $vdd * 1e12}]
        }
        dict set out $pin [dict create rise [expr {[tcl::mathop::+ {*}$r] / [llength $r]}] fall [expr {[tcl::mathop::+ {*}$f] / [llength $f]}] \
            rise_range [list [tcl::mathfunc::min {*}$r] [tcl::mathfunc::max {*}$r]] fall_range [list [tcl::mathfunc::min {*}$f] [tcl::mathfunc::max {*}$f]]]
    }
    return $out
}

# Input pin group (capacitances), shared by both cell kinds.
proc mezadd::liberty::InputPin {p c {body ""}} {
    set t "    pin ($p) \{\n      direction : \"input\";\n      max_transition : [lindex [index] 0 end];\n"
    append t "      capacitance : [Num [expr {([dict get $c rise] + [dict get $c fall]) / 2}]];\n"
    foreach e {rise fall} {
        append t "      ${e}_capacitance : [Num [dict get $c $e]];\n"
        append t "      ${e}_capacitance_range ([join [lmap v [dict get $c ${e}_range] {Num $v}] {, }]);\n"
    }
    append t $body
    append t "    \}\n"
    return $t
}

# Leakage groups of a cell.
proc mezadd::liberty::Leakage {data} {
    set t "    cell_leakage_power : [Num [dict get $data leakage_mean]];\n"
    foreach l [dict get $data leakage] {
        lassign $l when pw
        append t "    leakage_power () \{\n      value : [Num $pw];\n      when : \"$when\";\n    \}\n"
    }
    return $t
}

# The `cell (...)` group of a characterized clocked cell.
proc mezadd::liberty::clocked_text {spec data} {
    variable template
    set ck [dict get $spec clock]
    set t "  cell ([dict get $spec name]) \{\n    area : [Num [dict get $spec area]];\n"
    append t [Leakage $data]
    foreach o [dict get $spec outputs] {
        lassign $o pin - fn
        set a [dict get $data clock_arcs $pin]
        append t "    pin ($pin) \{\n      direction : \"output\";\n      function : \"$fn\";\n"
        append t "      min_capacitance : [lindex [index] 1 0];\n      max_capacitance : [lindex [index] 1 end];\n"
        append t "      timing () \{\n        related_pin : \"$ck\";\n        timing_type : rising_edge;\n"
        foreach key {cell_rise rise_transition} { append t [Table 8 $key $template [dict get $a $key]] }
        append t "      \}\n"
        append t "      timing () \{\n        related_pin : \"$ck\";\n        timing_type : falling_edge;\n"
        foreach key {cell_fall fall_transition} { append t [Table 8 $key $template [dict get $a $key]] }
        append t "      \}\n    \}\n"
    }
    foreach p [dict get $spec inputs] {
        if {$p eq $ck} continue
        set body ""
        foreach {kind type} {setup setup_rising hold hold_falling} {
            append body "      timing () \{\n        related_pin : \"$ck\";\n        timing_type : $type;\n"
            foreach edge {rise fall} {
                append body "        ${edge}_constraint (scalar) \{\n          values (\"[Num [dict get $data constraints [list $kind $p $edge]]]\");\n        \}\n"
            }
            append body "      \}\n"
        }
        append t [InputPin $p [dict get $data caps $p] $body]
    }
    set mpw [dict get $data mpw]
    set body "      clock : true;\n      min_pulse_width_high : [Num [dict get $mpw high]];\n      min_pulse_width_low : [Num [dict get $mpw low]];\n"
    append body "      internal_power () \{\n"
    foreach key {rise_power fall_power} {
        append body "        $key (passive_POWER_7x1ds1) \{\n          index_1 (\"[join [lindex [index] 0] {, }]\");\n"
        append body "          values (\"[join [lmap v [dict get $data clock_power $key] {Num $v}] {, }]\");\n        \}\n"
    }
    append body "      \}\n"
    append t [InputPin $ck [dict get $data caps $ck] $body]
    append t "  \}\n"
    return $t
}

# Re-simulate `spec` at `points` ({i j} of the index) and compare every delay and transition
# there with the tables of cell [dict get $spec name] in Liberty `file`. Clocked cells: the
# CLK->output arcs (no constraint search). Returns a list of {what ours table ratio}.
proc mezadd::liberty::resim {file spec corner points} {
    set out {}
    if {[dict exists $spec clock]} {
        set d [characterize_clocked $spec $corner -points $points -constraints 0]
        set rel [dict get $spec clock]
        dict for {pin tabs} [dict get $d clock_arcs] {
            lappend out {*}[Compare $file $spec $pin $rel "" $tabs]
        }
        return $out
    }
    set d [characterize $spec $corner -points $points]
    foreach a [dict get $d arcs] {
        dict for {pin tabs} [dict get $a tables] {
            lappend out {*}[Compare $file $spec $pin [dict get $a input] [dict get $a when] $tabs]
        }
    }
    return $out
}

# Measured tables (key -> dict "i j" -> value) of one arc against Liberty `file`:
# list of {what ours table ratio}.
proc mezadd::liberty::Compare {file spec pin rel when tabs} {
    set cell [dict get $spec name]
    set what [expr {$when eq "" ? "$rel->$pin" : "$rel->$pin when $when"}]
    set out {}
    dict for {key m} $tabs {
        set kt [read_table $file $cell $pin $rel $when $key]
        if {$kt eq ""} { error "Liberty $file: $cell has no $key table for $what" }
        dict for {pt v} $m {
            lassign $pt i j
            set k [lindex $kt 2 $i $j]
            lappend out [list "$what $key ($i,$j)" $v $k [expr {$v / $k}]]
        }
    }
    return $out
}
