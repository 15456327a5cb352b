# liberty.tcl -- an NLDM Liberty characterizer of our own: Tcl + ngspice (issue 5, item 2).
#
#   mezadd::liberty::index ?corner?        -> dict index_1 index_2 (the kit's delay template, read
#                                              from the kit's Liberty), template names, units
#   mezadd::liberty::header corner         -> the kit Liberty's library conventions (units, thresholds,
#                                              nom_*, operating_conditions name) for typ | slow
#   mezadd::liberty::corner corner         -> dict model vdd temp: simulation conditions of a corner
#   mezadd::liberty::arc netlist subckt pins related out sense when corner ?-option value ...?
#                                          -> one timing arc: 7x7 (or reduced) delay, transition,
#                                              internal energy tables and the input charge
#   mezadd::liberty::run_arcs specs ?label?  -> many arcs, one ngspice process each, in parallel
#   mezadd::liberty::pin_cap arcs pin       -> input capacitance of a pin from its arcs' input charge
#   mezadd::liberty::leakage netlist subckt pins inputs corner -> dict state -> leakage (pW)
#   mezadd::liberty::characterize spec corner ?-grid {i ...}?  -> cell result dict
#   mezadd::liberty::write_lib cells corner ?libname?  -> Liberty text in the kit's style
#   mezadd::liberty::fa_arcs               -> the full adder's 18 arcs (every sensitizing side state)
#   mezadd::liberty::compare ours kit      -> ratio statistics and a verdict (kit self-check)
#   mezadd::liberty::not_increasing rows   -> table entries that do not grow with the load
#   mezadd::liberty::kit_selfcheck         -> inv_1 and xor2_1 characterized and compared with the kit
#   mezadd::liberty::mirror28 ?corners? ?grid?  -> characterize our mirror28, write build/liberty/*.lib
#   mezadd::liberty::resim_check ...       -> one arc re-simulated by an independent deck vs. a .lib
#   mezadd::liberty::sta_check libs        -> OpenSTA reads the libraries: {ok log}
#
# Conventions (all read from the kit's Liberty at run time, never typed here):
#   delay 50 % input -> 50 % output (input_threshold_pct_*, output_threshold_pct_*),
#   transition 20-80 % (slew_lower/upper_threshold_pct_*), slew_derate_from_library 1,
#   index_1 = input_net_transition (ns), index_2 = total_output_net_capacitance (pF) of the
#   lu_table_template with those variables; corners: typ = nom_voltage/nom_temperature of
#   sg13g2_stdcell_typ_1p20V_25C.lib with mos_tt, slow = sg13g2_stdcell_slow_1p08V_125C.lib
#   with mos_ss (the model section is the one thing we choose: `models` below).
#
# Method (one ngspice process per arc; the PSP model loads once per arc):
#   The related pin gets a PULSE: a linear ramp 0 -> VDD of slew/0.6 (0-100 %), so its 20-80 %
#   time equals the index value, then after a settle window W the ramp back VDD -> 0. The side
#   inputs are DC at the arc's `when` state; the output carries the load C (other outputs open).
#   One transient per (slew, load) point; between transients `alter` changes the pulse and C
#   inside one .control block. W = settle_ns + 1.5 x ramp + settle_ns_per_pF x C; the output
#   must be within settle_tol x VDD of its rail at the end of each half, or the arc fails
#   (so a too short window is an error, never a wrong number).
#   Input rising half: the arc's first output edge (positive_unate: output rises -> cell_rise,
#   rise_transition; negative_unate: output falls -> cell_fall, fall_transition); falling half:
#   the other edge. Each (slew, load) point so gives both edges of the arc.
#   Input charge: integral of the related pin's source current over each half -> C = |Q| / VDD
#   (Miller charge of the switching output included, as a loaded characterization does).
#   Internal energy (internal_power tables, pJ = pF x V^2, the kit's implied unit): the VDD
#   energy of one whole input cycle (both halves) minus C x VDD^2 (the load's switching energy,
#   which STA adds itself as C V^2 / 2 per output edge), split evenly: rise_power = fall_power.
#   Per half the VDD energy alone is no internal energy: the input pushes the channel charge of
#   the PMOS it turns off back into VDD (mirror28's A->SUM rising half draws less than C x V^2
#   from VDD at small loads); over a cycle that charge returns. The per-half VDD energies are
#   kept in the results (e_vdd_rise, e_vdd_fall) but not written.
#   Leakage: DC operating point per input state (all 2^n), power delivered by VDD and the inputs.
#   Binate arcs (a full adder's SUM): one timing group per side-input state, each unate with its
#   `when` (A->SUM: positive_unate when !B&!CIN and B&CIN, negative_unate when !B&CIN and B&!CIN);
#   no extra non_unate group without `when` (the kit's xor2_1 has one; STA uses the worst of the
#   conditional groups when no case analysis selects one).

source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] kit.tcl]

namespace eval mezadd::liberty {
    variable flowdir [file dirname [file normalize [info script]]]
    # the kit's Liberty per corner (relative to $PDK_ROOT/ihp-sg13g2)
    variable kitlibs {
        typ  {libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib}
        slow {libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib}
    }
    # the model section of cornerMOSlv.lib that goes with each kit corner (our choice)
    variable models {typ mos_tt slow mos_ss}
    variable kitspice {libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice}
    # transient settings (see the header)
    variable settle_ns 0.5
    variable settle_ns_per_pF 40.0
    variable settle_tol 0.02
    variable td_ns 0.1
    variable steps 2000       ;# maximum time step = tstop / steps
    # kit self-check tolerances (stated before the run; never widened to pass):
    # every entry ours/kit in `band`, each table's mean ratio in `mean_band`
    variable band {0.80 1.20}
    variable mean_band {0.90 1.10}
    # re-simulation check of a written .lib: |sim / table - 1| <= resim_tol
    variable resim_tol 0.10
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable fail_patterns {
        "Unknown model type" "couldn't be loaded" "Timestep too small" "singular matrix"
        "Error on line" "could not find a valid modelname" "unknown subckt" "Unable to find definition"
        "Simulation interrupted" "incomplete or empty netlist" "no such vector"
    }
}

# ---------------------------------------------------------------------------------------------
# Liberty reading
# ---------------------------------------------------------------------------------------------

# Parse Liberty text into a tree. A node is {type name attrs children}: attrs is a flat list
# key value ... in file order (a key may repeat), complex attributes `k (v);` give their raw
# argument text, simple ones `k : v;` their value without quotes; children are nodes.
#   text  Liberty text (comments and line continuations allowed)
# Returns the list of top-level nodes.
proc mezadd::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set re {([A-Za-z_][\w.]*)\s*\(([^)]*)\)\s*\{|(\})|([A-Za-z_][\w.]*)\s*:\s*("[^"]*"|[^;\n]*?)\s*;|([A-Za-z_][\w.]*)\s*\(([^)]*)\)\s*;}
    set stack [list [list top "" {} {}]]
    foreach {all gtype gname close skey sval ckey cval} [regexp -all -inline $re $text] {
        if {$gtype ne ""} {
            lappend stack [list $gtype [string trim [string trim $gname] \"] {} {}]
        } elseif {$close ne ""} {
            if {[llength $stack] < 2} { error "Liberty parse: unbalanced \"\}\"" }
            set node [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            lset parent 3 [concat [lindex $parent 3] [list $node]]
            lset stack end $parent
        } elseif {$skey ne ""} {
            set top [lindex $stack end]
            lset top 2 [concat [lindex $top 2] [list $skey [string trim $sval \"]]]
            lset stack end $top
        } else {
            set top [lindex $stack end]
            lset top 2 [concat [lindex $top 2] [list $ckey [string trim $cval]]]
            lset stack end $top
        }
    }
    if {[llength $stack] != 1} { error "Liberty parse: [expr {[llength $stack]-1}] group(s) not closed" }
    return [lindex $stack 0 3]
}

# First value of attribute `key` of a node ("" when absent).
proc mezadd::liberty::attr {node key} {
    foreach {k v} [lindex $node 2] { if {$k eq $key} { return $v } }
    return ""
}

# Children of a node of a given type (and name, when given).
proc mezadd::liberty::children {node type {name *}} {
    set out {}
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq $type && [string match $name [lindex $c 1]]} { lappend out $c }
    }
    return $out
}

# Numbers of a quoted list "a, b, c" (index_1 and values rows).
proc mezadd::liberty::numbers {raw} {
    set raw [string map {\" " " , " "} $raw]
    return [lmap x $raw {if {$x eq ""} continue; set x}]
}

# A table group -> dict index_1 index_2 values (values: list of rows).
proc mezadd::liberty::table {node} {
    set i1 [numbers [attr $node index_1]]
    set i2 [numbers [attr $node index_2]]
    # rows: each quoted string is one row
    set rows [lmap r [regexp -all -inline {"[^"]*"} [attr $node values]] {numbers $r}]
    return [dict create index_1 $i1 index_2 $i2 values $rows]
}

# Path of a kit Liberty file of a corner (typ | slow).
proc mezadd::liberty::kit_lib {corner} {
    variable kitlibs
    if {![dict exists $kitlibs $corner]} { error "unknown Liberty corner \"$corner\": known [dict keys $kitlibs]" }
    return [mezadd::kit_path {*}[dict get $kitlibs $corner]]
}

# Whole text of a Liberty file (cached).
proc mezadd::liberty::slurp {file} {
    variable TextCache
    if {![info exists TextCache($file)]} {
        set f [open $file r]; set TextCache($file) [read $f]; close $f
    }
    return $TextCache($file)
}

# The library group of a Liberty file without its cells (header, templates), parsed.
proc mezadd::liberty::lib_header_node {file} {
    set txt [slurp $file]
    if {[regexp -indices {\n\s*cell\s*\(} $txt m]} {
        set head "[string range $txt 0 [lindex $m 0]]\n\}\n"
    } else {
        set head $txt
    }
    set nodes [parse $head]
    set lib [lindex [lmap n $nodes {if {[lindex $n 0] ne "library"} continue; set n}] 0]
    if {$lib eq ""} { error "$file: no library group" }
    return $lib
}

# Text of one `cell (name) { ... }` group of a Liberty file, by brace matching ("" if absent).
proc mezadd::liberty::cell_text {file cell} {
    set txt [slurp $file]
    if {![regexp -indices "\\ycell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\x7b" $txt m]} { return "" }
    set s [lindex $m 0]
    set depth 0
    foreach p [regexp -all -indices -inline -start [lindex $m 1] {[{}]} $txt] {
        set i [lindex $p 0]
        if {[string index $txt $i] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return [string range $txt $s $i] }
    }
    error "$file: cell $cell not closed"
}

# A cell of a Liberty file, parsed (error when absent).
proc mezadd::liberty::cell_node {file cell} {
    set t [cell_text $file $cell]
    if {$t eq ""} { error "$file has no cell $cell" }
    return [lindex [parse $t] 0]
}

# Timing groups of a parsed cell: list of dicts out related sense when tables (name -> table).
proc mezadd::liberty::timings {cellnode} {
    variable tables
    set out {}
    foreach pin [children $cellnode pin] {
        foreach t [children $pin timing] {
            set d [dict create out [lindex $pin 1] related [attr $t related_pin] \
                       sense [attr $t timing_sense] when [attr $t when] tables {}]
            foreach name $tables {
                set g [children $t $name]
                if {[llength $g]} { dict set d tables $name [table [lindex $g 0]] }
            }
            lappend out $d
        }
    }
    return $out
}

# One timing group of a parsed cell by out pin, related pin, sense and when (error if absent).
proc mezadd::liberty::find_timing {cellnode out related sense when} {
    foreach t [timings $cellnode] {
        if {[dict get $t out] eq $out && [dict get $t related] eq $related
            && [dict get $t sense] eq $sense && [dict get $t when] eq $when} { return $t }
    }
    error "cell [lindex $cellnode 1]: no timing $related->$out $sense when \"$when\""
}

# The internal_power group of a parsed cell for output pin, related pin and when: dict
# rise_power fall_power (tables). Error when absent.
proc mezadd::liberty::find_power {cellnode out related when} {
    foreach pin [children $cellnode pin $out] {
        foreach g [children $pin internal_power] {
            if {[attr $g related_pin] eq $related && [attr $g when] eq $when} {
                set d {}
                foreach tb {rise_power fall_power} { dict set d $tb [table [lindex [children $g $tb] 0]] }
                return $d
            }
        }
    }
    error "cell [lindex $cellnode 1]: no internal_power $related->$out when \"$when\""
}

# ---------------------------------------------------------------------------------------------
# The kit's conventions
# ---------------------------------------------------------------------------------------------

# Library conventions of a kit corner, read from the kit's Liberty.
#   corner  typ | slow
# Returns dict: library (name), file, units (dict of the *_unit attributes, raw), thresholds
# (dict of the *_threshold_pct_* attributes), nom_process nom_voltage nom_temperature,
# operating_conditions (name), oc (dict process temperature voltage), default_max_transition,
# delay_template, power_template (names), delay_vars (variable_1 variable_2).
proc mezadd::liberty::header {corner} {
    variable HeaderCache
    if {![info exists HeaderCache($corner)]} { set HeaderCache($corner) [header_file [kit_lib $corner]] }
    return $HeaderCache($corner)
}

# The same from any Liberty file (the kit's, or a damaged copy in a test).
proc mezadd::liberty::header_file {file} {
    set lib [lib_header_node $file]
    set h [dict create library [lindex $lib 1] file $file]
    set units {}
    foreach k {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit capacitive_load_unit} {
        set v [attr $lib $k]
        if {$v eq ""} { error "$file: no $k" }
        dict set units $k $v
    }
    dict set h units $units
    set th {}
    foreach {k v} [lindex $lib 2] {
        if {[string match *_threshold_pct_* $k]} { dict set th $k $v }
    }
    if {[dict size $th] != 8} { error "$file: expected 8 threshold attributes, found [dict size $th]" }
    dict set h thresholds $th
    foreach k {nom_process nom_voltage nom_temperature default_max_transition delay_model
               slew_derate_from_library default_operating_conditions} {
        dict set h $k [attr $lib $k]
    }
    set oc [children $lib operating_conditions]
    if {[llength $oc] != 1} { error "$file: expected one operating_conditions group" }
    set oc [lindex $oc 0]
    dict set h operating_conditions [lindex $oc 1]
    dict set h oc [dict create process [attr $oc process] temperature [attr $oc temperature] voltage [attr $oc voltage]]
    # the delay template: variables input_net_transition x total_output_net_capacitance
    set dt ""
    foreach t [children $lib lu_table_template] {
        if {[attr $t variable_1] eq "input_net_transition" && [attr $t variable_2] eq "total_output_net_capacitance"} {
            if {$dt ne ""} { error "$file: two delay templates ([lindex $dt 1], [lindex $t 1])" }
            set dt $t
        }
    }
    if {$dt eq ""} { error "$file: no lu_table_template over input_net_transition x total_output_net_capacitance" }
    set pt ""
    foreach t [children $lib power_lut_template] {
        if {[attr $t variable_1] eq "input_transition_time" && [attr $t variable_2] eq "total_output_net_capacitance"} { set pt $t }
    }
    if {$pt eq ""} { error "$file: no power_lut_template over input_transition_time x total_output_net_capacitance" }
    dict set h delay_template [lindex $dt 1]
    dict set h delay_index_1 [numbers [attr $dt index_1]]
    dict set h delay_index_2 [numbers [attr $dt index_2]]
    dict set h power_template [lindex $pt 1]
    dict set h power_index_1 [numbers [attr $pt index_1]]
    dict set h power_index_2 [numbers [attr $pt index_2]]
    foreach k {delay_index_1 delay_index_2} {
        set v [dict get $h $k]
        if {[llength $v] < 2} { error "$file: $k of [dict get $h delay_template] has [llength $v] values" }
        for {set i 1} {$i < [llength $v]} {incr i} {
            if {!([lindex $v $i] > [lindex $v $i-1])} { error "$file: $k of [dict get $h delay_template] not increasing: $v" }
        }
    }
    return $h
}

# The kit's table index and its units.
#   corner  typ (default) | slow
# Returns dict index_1 (input transition) index_2 (load) time_unit cap_unit template
# time_ns / cap_pF: the unit of each index in ns and pF (1 ns, 1 pF in this kit).
proc mezadd::liberty::index {{corner typ}} {
    set h [header $corner]
    set tu [dict get $h units time_unit]
    set cu [dict get $h units capacitive_load_unit]
    if {![regexp {^([0-9.]+)\s*(ps|ns|us)$} $tu -> tn ts]} { error "time_unit \"$tu\" not understood" }
    if {![regexp {^([0-9.]+)\s*,\s*(ff|pf)$} [string tolower $cu] -> cn cs]} { error "capacitive_load_unit \"$cu\" not understood" }
    set time_ns [expr {$tn * [dict get {ps 1e-3 ns 1.0 us 1e3} $ts]}]
    set cap_pF [expr {$cn * [dict get {ff 1e-3 pf 1.0} $cs]}]
    if {[dict get $h delay_index_1] ne [dict get $h power_index_1] || [dict get $h delay_index_2] ne [dict get $h power_index_2]} {
        error "kit $corner: delay and power templates have different indices"
    }
    return [dict create index_1 [dict get $h delay_index_1] index_2 [dict get $h delay_index_2] \
        time_unit $tu cap_unit $cu time_ns $time_ns cap_pF $cap_pF template [dict get $h delay_template]]
}

# Simulation conditions of a corner: the model section (ours) with the kit Liberty's nominal
# voltage and temperature. Returns dict model vdd temp library.
proc mezadd::liberty::corner {corner} {
    variable models
    set h [header $corner]
    return [dict create model [dict get $models $corner] vdd [dict get $h nom_voltage] \
        temp [dict get $h nom_temperature] library [dict get $h library]]
}

# ---------------------------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------------------------

# A `when` string of literals joined by & ("!B&CIN") -> dict pin -> 0|1.
proc mezadd::liberty::when_dict {when} {
    set d {}
    if {[string trim $when] eq ""} { return $d }
    foreach lit [split [string map {" " ""} $when] &] {
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $lit -> neg p]} { error "when \"$when\": literal \"$lit\" not understood" }
        dict set d $p [expr {$neg eq "!" ? 0 : 1}]
    }
    return $d
}

# Liberty `when` string and SDF condition of a dict pin -> 0|1, pins in the given order.
proc mezadd::liberty::when_string {d order} {
    set l {}
    foreach p $order { if {[dict exists $d $p]} { lappend l [expr {[dict get $d $p] ? $p : "!$p"}] } }
    return [join $l &]
}
proc mezadd::liberty::sdf_cond {d order} {
    set l {}
    foreach p $order { if {[dict exists $d $p]} { lappend l "$p == 1'b[dict get $d $p]" } }
    return [join $l " && "]
}

# Ports of the subckt, classified: rails (VDD/VSS by name, also bulk names), the rest must be
# cell pins. Returns dict ports (in order) nets (deck net of each port).
proc mezadd::liberty::port_nets {netlist subckt pins} {
    set ports [mezadd::bench::subckt_ports $netlist $subckt]
    set nets {}
    foreach p $ports {
        switch -- [string toupper $p] {
            VDD - VPWR - VNW - VPB { lappend nets vdd }
            VSS - VGND - VSUBS - SUB - GND - VPW { lappend nets vss }
            default {
                if {[lsearch -exact $pins $p] < 0} { error "$subckt port $p is neither a rail nor one of the pins {$pins}" }
                lappend nets p_$p
            }
        }
    }
    foreach p $pins {
        if {[lsearch -exact $ports $p] < 0} { error "$subckt has no port $p (ports: $ports)" }
    }
    return [dict create ports $ports nets $nets]
}

# Grid of an arc: slews (ns) and loads (pF) from the kit index, optionally a subset.
#   grid  "" (all 7 x 7) or a list of index positions, e.g. {0 3 6}, used on both axes
proc mezadd::liberty::grid {corner grid} {
    set ix [index $corner]
    set s [dict get $ix index_1]; set l [dict get $ix index_2]
    if {$grid ne ""} {
        set s [lmap i $grid {lindex $s $i}]; set l [lmap i $grid {lindex $l $i}]
        if {"" in $s || "" in $l} { error "grid positions {$grid} outside the kit index" }
    }
    return [list $s $l]
}

# Write the deck of one arc. spec: dict netlist subckt pins related out sense when corner
# slews loads dir tag. Returns the spec with deck, log, points (list of {i j slew load W t2 tstop}).
proc mezadd::liberty::arc_deck {spec} {
    variable settle_ns; variable settle_ns_per_pF; variable td_ns; variable steps
    dict with spec {}
    if {$sense ni {positive_unate negative_unate}} { error "arc sense must be positive_unate or negative_unate, got \"$sense\"" }
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set pn [port_nets $netlist $subckt $pins]
    set wd [when_dict $when]
    # every input but the related pin must be held by `when` (inputs: from the spec, or all
    # pins of the cell's spec given to `arc` with -inputs); the other outputs stay open
    if {![info exists inputs] || $inputs eq ""} { set inputs [concat $related [dict keys $wd]] }
    if {[lsearch -exact $inputs $related] < 0} { error "related pin $related is not an input ($inputs)" }
    foreach p $inputs {
        if {$p ne $related && ![dict exists $wd $p]} { error "arc $related->$out: side input $p is not held by when \"$when\"" }
    }
    set opens [lmap p $pins {if {$p in $inputs || $p eq $out} continue; set p}]
    dict for {p v} $wd {
        if {[lsearch -exact $pins $p] < 0} { error "when \"$when\": $p is not a pin" }
        if {$p eq $related || $p eq $out} { error "when \"$when\" names the arc's own pin $p" }
    }
    file mkdir $dir
    file copy -force [mezadd::kit_path libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set deck [file join $dir arc.spice]
    set log [file join $dir arc.log]
    file delete $log
    # thresholds of the kit's Liberty, as voltages: input/output 50 %, slew 20-80 % (rise and fall)
    set th [dict get [header $corner] thresholds]
    foreach e {rise fall} {
        set VI($e) [expr {$vdd * [dict get $th input_threshold_pct_$e] / 100.0}]
        set VO($e) [expr {$vdd * [dict get $th output_threshold_pct_$e] / 100.0}]
        set LO($e) [expr {$vdd * [dict get $th slew_lower_threshold_pct_$e] / 100.0}]
        set HI($e) [expr {$vdd * [dict get $th slew_upper_threshold_pct_$e] / 100.0}]
    }
    # edge of the output in the input-rising half
    set e1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set e2 [expr {$e1 eq "rise" ? "fall" : "rise"}]
    set td [expr {$td_ns * 1e-9}]
    set d "* Mezadd Liberty arc $related -> $out ($sense, when \"$when\") of $subckt\n"
    append d "* corner $corner: [dict get $c model] $vdd V [dict get $c temp] C; netlist $netlist\n"
    append d ".lib cornerMOSlv.lib [dict get $c model]\n.include $netlist\n.temp [dict get $c temp]\n"
    append d ".options method=gear\nVdd vdd 0 $vdd\nVss vss 0 0\n"
    set pts {}
    set first 1
    set ctl ""
    set i 0
    foreach s $slews {
        set j 0
        foreach l $loads {
            set tr [expr {$s * 1e-9 / 0.6}]
            set C [expr {$l * 1e-12}]
            set W [expr {($settle_ns + $settle_ns_per_pF * $l) * 1e-9 + 1.5 * $tr}]
            set t2 [expr {$td + $tr + $W}]
            set tstop [expr {$t2 + $tr + $W}]
            set tmax [expr {$tstop / $steps}]
            set pulse [format "0 %s %.6e %.6e %.6e %.6e %.6e" $vdd $td $tr $tr $W [expr {10*$tstop}]]
            if {$first} {
                append d "Vin p_$related 0 PULSE($pulse)\n"
                set first 0
            }
            append ctl "alter @vin\[pulse\] = \[ $pulse \]\nalter cl [format %.6e $C]\n"
            append ctl [format "tran %.4e %.6e 0 %.4e\n" $tmax $tstop $tmax]
            set tds [format %.6e $t2]
            append ctl "meas tran d1 trig v(p_$related) val=$VI(rise) rise=1 targ v(p_$out) val=$VO($e1) $e1=1\n"
            append ctl "meas tran d2 trig v(p_$related) val=$VI(fall) td=$tds fall=1 targ v(p_$out) val=$VO($e2) td=$tds $e2=1\n"
            foreach k {1 2} e [list $e1 $e2] {
                set tdo [expr {$k == 1 ? "" : "td=$tds "}]
                if {$e eq "rise"} {
                    append ctl "meas tran s$k trig v(p_$out) val=$LO(rise) ${tdo}rise=1 targ v(p_$out) val=$HI(rise) ${tdo}rise=1\n"
                } else {
                    append ctl "meas tran s$k trig v(p_$out) val=$HI(fall) ${tdo}fall=1 targ v(p_$out) val=$LO(fall) ${tdo}fall=1\n"
                }
            }
            append ctl "meas tran v1 find v(p_$out) at=$tds\nmeas tran v2 find v(p_$out) at=[format %.6e [expr {$tstop - $tmax}]]\n"
            append ctl "meas tran qi1 integ i(vin) from=[format %.6e $td] to=$tds\n"
            append ctl "meas tran qi2 integ i(vin) from=$tds to=[format %.6e $tstop]\n"
            append ctl "meas tran qd1 integ i(vdd) from=[format %.6e $td] to=$tds\n"
            append ctl "meas tran qd2 integ i(vdd) from=$tds to=[format %.6e $tstop]\n"
            append ctl "meas tran qs1 integ i(vss) from=[format %.6e $td] to=$tds\n"
            append ctl "meas tran qs2 integ i(vss) from=$tds to=[format %.6e $tstop]\n"
            append ctl "echo \"PT $i $j d1=\$&d1 d2=\$&d2 s1=\$&s1 s2=\$&s2 v1=\$&v1 v2=\$&v2 qi1=\$&qi1 qi2=\$&qi2 qd1=\$&qd1 qd2=\$&qd2 qs1=\$&qs1 qs2=\$&qs2\"\n"
            append ctl "destroy all\n"
            lappend pts [list $i $j $s $l $W $t2 $tstop]
            incr j
        }
        incr i
    }
    dict for {p v} $wd { append d "Vs_$p p_$p 0 [expr {$v ? $vdd : 0}]\n" }
    append d "Xdut [dict get $pn nets] $subckt\n"
    append d "Cl p_$out 0 [format %.6e [expr {[lindex $loads 0]*1e-12}]]\n"
    append d ".control\nset num_threads=1\n$ctl"
    append d "echo \"ARC DONE\"\nquit\n.endc\n.end\n"
    set f [open $deck w]; puts -nonewline $f $d; close $f
    dict set spec deck $deck
    dict set spec log $log
    dict set spec points $pts
    dict set spec vdd $vdd
    dict set spec open_outputs $opens
    return $spec
}

# Check an ngspice log for the failure signatures; raise with the first one found.
proc mezadd::liberty::check_log {txt what log} {
    variable fail_patterns
    foreach p $fail_patterns {
        if {[string first $p $txt] >= 0} { error "ngspice failed on $what: \"$p\"; log $log" }
    }
    if {[regexp -line {^\s*Error\M.*$} $txt line]} { error "ngspice failed on $what: \"[string trim $line]\"; log $log" }
}

# Read the results of a finished arc run into the spec: tables (name -> rows), q_in (rise and
# fall charge tables as capacitance, pF), settle check. Raises on any missing measure.
proc mezadd::liberty::arc_results {spec} {
    variable settle_tol
    set log [dict get $spec log]
    set txt ""
    if {[file exists $log]} { set f [open $log r]; set txt [read $f]; close $f }
    set what "arc [dict get $spec related]->[dict get $spec out] \"[dict get $spec when]\" of [dict get $spec subckt] ([dict get $spec corner])"
    check_log $txt $what $log
    if {[string first "ARC DONE" $txt] < 0} { error "ngspice did not finish $what; log $log" }
    set vdd [dict get $spec vdd]
    set pos [expr {[dict get $spec sense] eq "positive_unate"}]
    set n1 [llength [dict get $spec slews]]; set n2 [llength [dict get $spec loads]]
    set res {}
    foreach line [split $txt \n] {
        if {![regexp {^PT (\d+) (\d+) (.*)$} [string trim $line] -> i j kv]} continue
        set m {}
        foreach item $kv {
            lassign [split $item =] k v
            if {![string is double -strict $v]} {
                error "$what: measure $k missing at point ($i,$j) (slew [lindex [dict get $spec slews] $i] ns, load [lindex [dict get $spec loads] $j] pF); log $log"
            }
            dict set m $k $v
        }
        dict set res $i,$j $m
    }
    if {[dict size $res] != $n1*$n2} { error "$what: [dict size $res] of [expr {$n1*$n2}] points measured; log $log" }
    foreach p [dict get $spec points] {
        lassign $p i j s l W t2 tstop
        set m [dict get $res $i,$j]
        # settle: output at its rail at the end of each half
        set want1 [expr {$pos ? $vdd : 0.0}]; set want2 [expr {$pos ? 0.0 : $vdd}]
        foreach k {1 2} want [list $want1 $want2] {
            if {abs([dict get $m v$k] - $want) > $settle_tol * $vdd} {
                error "$what: output not settled (v=[dict get $m v$k] V, want $want V) at point ($i,$j) slew $s ns load $l pF: window too short"
            }
        }
        foreach k {d1 d2 s1 s2} {
            if {[dict get $m $k] <= 0} { error "$what: non-positive $k=[dict get $m $k] at point ($i,$j); log $log" }
        }
        # first half = input rising: output edge rise when positive unate
        set rise [expr {$pos ? 1 : 2}]; set fall [expr {$pos ? 2 : 1}]
        lappend row(cell_rise,$i) [expr {[dict get $m d$rise] * 1e9}]
        lappend row(cell_fall,$i) [expr {[dict get $m d$fall] * 1e9}]
        lappend row(rise_transition,$i) [expr {[dict get $m s$rise] * 1e9}]
        lappend row(fall_transition,$i) [expr {[dict get $m s$fall] * 1e9}]
        # internal energy, pJ: the VDD energy of one whole input cycle (both halves; the charge the
        # input pushes into the rails on one edge comes back on the other) minus the load's C x V^2,
        # split evenly between the output's rise and fall (see the header)
        set cv2 [expr {$l * $vdd * $vdd}]
        set e1 [expr {$vdd * (-[dict get $m qd1]) * 1e12}]
        set e2 [expr {$vdd * (-[dict get $m qd2]) * 1e12}]
        lappend row(e_vdd_rise,$i) [expr {$pos ? $e1 : $e2}]
        lappend row(e_vdd_fall,$i) [expr {$pos ? $e2 : $e1}]
        set eint [expr {($e1 + $e2 - $cv2) / 2.0}]
        lappend row(rise_power,$i) $eint
        lappend row(fall_power,$i) $eint
        # input charge -> capacitance in pF: half 1 = input rising
        lappend row(cin_rise,$i) [expr {abs([dict get $m qi1]) / $vdd * 1e12}]
        lappend row(cin_fall,$i) [expr {abs([dict get $m qi2]) / $vdd * 1e12}]
    }
    set tabs {}
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power e_vdd_rise e_vdd_fall cin_rise cin_fall} {
        set rows {}
        for {set i 0} {$i < $n1} {incr i} { lappend rows $row($name,$i) }
        dict set tabs $name $rows
    }
    dict set spec tables $tabs
    return $spec
}

# Run many arcs, each in its own ngspice process, at most nproc at once, with progress lines
# "[liberty <label>] arc n of m: ...". specs: list of dicts netlist subckt pins related out sense
# when corner slews loads dir. Returns the specs with results (arc_results), in order.
proc mezadd::liberty::run_arcs {specs {label ""}} {
    variable R
    if {[catch {exec nproc} par] || ![string is integer -strict $par]} { set par 1 }
    set jobs [lmap s $specs {arc_deck $s}]
    set R(queue) {}; set R(running) 0; set R(left) [llength $jobs]; set R(par) $par
    set R(m) [llength $jobs]; set R(label) $label; set R(n) 0
    set k 0
    foreach j $jobs { set R(job,$k) $j; lappend R(queue) $k; incr k }
    StartArcs
    while {$R(left) > 0} { vwait [namespace current]::R(left) }
    set out {}
    set errs {}
    for {set k 0} {$k < [llength $jobs]} {incr k} {
        if {[catch {arc_results $R(job,$k)} r]} { lappend errs $r } else { lappend out $r }
    }
    array unset R
    if {[llength $errs]} { error [join $errs \n] }
    return $out
}

proc mezadd::liberty::StartArcs {} {
    variable R
    while {$R(running) < $R(par) && [llength $R(queue)]} {
        set R(queue) [lassign $R(queue) k]
        set j $R(job,$k)
        set here [pwd]
        cd [file dirname [dict get $j deck]]
        set ch [open |[list ngspice -b [file tail [dict get $j deck]] < /dev/null 2>@1] r]
        cd $here
        fconfigure $ch -blocking 0
        set R(t0,$k) [clock milliseconds]
        set R(out,$k) ""
        fileevent $ch readable [list [namespace current]::ArcDone $ch $k]
        incr R(running)
    }
}

proc mezadd::liberty::ArcDone {ch k} {
    variable R
    append R(out,$k) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    set j $R(job,$k)
    set f [open [dict get $j log] w]; puts -nonewline $f $R(out,$k); close $f
    set secs [expr {([clock milliseconds] - $R(t0,$k)) / 1000.0}]
    dict set R(job,$k) secs $secs
    incr R(n)
    puts stdout [format {[liberty %s %s] arc %d of %d: %s->%s %s when "%s", %dx%d points, %.1f s} \
        $R(label) [dict get $j corner] $R(n) $R(m) [dict get $j related] [dict get $j out] \
        [dict get $j sense] [dict get $j when] [llength [dict get $j slews]] [llength [dict get $j loads]] $secs]
    flush stdout
    incr R(running) -1
    StartArcs
    incr R(left) -1
}

# One arc (the brief's entry point): delay, transition and internal energy tables.
#   netlist subckt  the cell's SPICE netlist and subckt name
#   pins            the cell's signal pins (every non-rail port of the subckt)
#   related out     input and output pin of the arc
#   sense           positive_unate | negative_unate (with `when` fixed, every arc is unate)
#   when            side-input state, Liberty syntax ("!B&CIN"); every other input must be in it
#   corner          typ | slow
#   options: -grid {i ...} (index positions, default all 7), -dir DIR (run folder),
#            -inputs {..} (the cell's inputs: then every one but `related` must be in `when`)
# Returns the spec dict with `tables`: cell_rise cell_fall rise_transition fall_transition (ns),
# rise_power fall_power e_vdd_rise e_vdd_fall (pJ), cin_rise cin_fall (pF), each a list of rows
# over slews x loads.
proc mezadd::liberty::arc {netlist subckt pins related out sense when corner args} {
    set o [dict merge {-grid "" -dir "" -inputs ""} $args]
    lassign [grid $corner [dict get $o -grid]] slews loads
    set dir [dict get $o -dir]
    if {$dir eq ""} {
        set dir [mezadd::path build liberty arcs ${subckt}_$corner [ArcName $related $out $when]]
    }
    set spec [dict create netlist [file normalize $netlist] subckt $subckt pins $pins related $related \
        out $out sense $sense when $when corner $corner slews $slews loads $loads dir $dir \
        inputs [dict get $o -inputs]]
    return [lindex [run_arcs [list $spec] $subckt] 0]
}

proc mezadd::liberty::ArcName {related out when} {
    set w [string map {! n & _} $when]
    return [expr {$w eq "" ? "${related}_$out" : "${related}_${out}_$w"}]
}

# ---------------------------------------------------------------------------------------------
# Pin capacitance and leakage
# ---------------------------------------------------------------------------------------------

# Input capacitance of a pin from the input charge of its arcs (every point of every arc of
# which it is the related pin). Returns dict capacitance rise_capacitance fall_capacitance
# rise_range {min max} fall_range {min max} (pF); capacitance = mean of rise and fall.
proc mezadd::liberty::pin_cap {arcs pin} {
    set r {}; set f {}
    foreach a $arcs {
        if {[dict get $a related] ne $pin} continue
        foreach row [dict get $a tables cin_rise] { lappend r {*}$row }
        foreach row [dict get $a tables cin_fall] { lappend f {*}$row }
    }
    if {![llength $r]} { error "pin_cap: no arc has related pin $pin" }
    set mr [expr {[tcl::mathop::+ {*}$r] / [llength $r]}]
    set mf [expr {[tcl::mathop::+ {*}$f] / [llength $f]}]
    return [dict create capacitance [expr {($mr+$mf)/2}] rise_capacitance $mr fall_capacitance $mf \
        rise_range [list [tcl::mathfunc::min {*}$r] [tcl::mathfunc::max {*}$r]] \
        fall_range [list [tcl::mathfunc::min {*}$f] [tcl::mathfunc::max {*}$f]]]
}

# Leakage power per input state: one ngspice process, `op` per state (inputs altered).
#   inputs  input pins (states enumerate them, first pin = most significant bit)
#   pins    all signal pins of the subckt (outputs left open)
# Returns dict: "when string" -> leakage in pW, in state order: the DC power delivered by all
# sources, VDD x I(VDD) + sum over inputs held high of VDD x I(input) (gate leakage included;
# with it the kit's inv_1 / xor2_1 leakage is matched within ~6 %, without it A=1 is 35 % low).
proc mezadd::liberty::leakage {netlist subckt pins inputs corner {dir ""}} {
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set pn [port_nets [file normalize $netlist] $subckt $pins]
    if {$dir eq ""} { set dir [mezadd::path build liberty arcs ${subckt}_$corner leakage] }
    file mkdir $dir
    file copy -force [mezadd::kit_path libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set d "* Mezadd Liberty leakage of $subckt, corner $corner\n"
    append d ".lib cornerMOSlv.lib [dict get $c model]\n.include [file normalize $netlist]\n.temp [dict get $c temp]\n"
    append d "Vdd vdd 0 $vdd\nVss vss 0 0\n"
    foreach p $inputs { append d "Vs_$p p_$p 0 0\n" }
    append d "Xdut [dict get $pn nets] $subckt\n.control\nset num_threads=1\n"
    set n [llength $inputs]
    set states {}
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set wd {}
        set k 0
        foreach p $inputs {
            set b [expr {($s >> ($n-1-$k)) & 1}]
            dict set wd $p $b
            append d "alter @vs_[string tolower $p]\[dc\] = [expr {$b ? $vdd : 0}]\n"
            incr k
        }
        set pin [join [lmap p $inputs {string cat "-i(vs_[string tolower $p])*v(p_$p)"}] " + "]
        append d "op\nlet ivdd = -i(vdd)\nlet pin = $pin\necho \"LK $s i=\$&ivdd pin=\$&pin\"\ndestroy all\n"
        lappend states $wd
    }
    append d "echo \"LEAK DONE\"\nquit\n.endc\n.end\n"
    set deck [file join $dir leak.spice]
    set f [open $deck w]; puts -nonewline $f $d; close $f
    set log [file join $dir leak.log]
    set here [pwd]; cd $dir
    catch {exec ngspice -b leak.spice < /dev/null 2>@1} txt
    cd $here
    set f [open $log w]; puts -nonewline $f $txt; close $f
    check_log $txt "leakage of $subckt ($corner)" $log
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^LK (\d+) i=(\S*) pin=(\S*)} [string trim $line] -> s i pin]} {
            if {![string is double -strict $i] || ![string is double -strict $pin]} { error "leakage of $subckt: state $s not measured; log $log" }
            dict set out [when_string [lindex $states $s] $inputs] [expr {($vdd * $i + $pin) * 1e12}]
        }
    }
    if {[dict size $out] != [llength $states]} { error "leakage of $subckt: [dict size $out] of [llength $states] states; log $log" }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------------------------

# The arcs of a full adder (pins A B CIN, SUM COUT), every side-input state that sensitizes:
#   SUM from X: all 4 states of the other two inputs; positive_unate when they are equal
#               (even parity), negative_unate when they differ.
#   COUT from X: the 2 states where the other two differ; positive_unate.
# Returns list of {related out sense when}. 12 SUM + 6 COUT = 18 arcs.
proc mezadd::liberty::fa_arcs {} {
    set in {A B CIN}
    set arcs {}
    foreach x $in {
        set others [lmap p $in {if {$p eq $x} continue; set p}]
        foreach {b1 b2} {0 0 0 1 1 0 1 1} {
            set wd [dict create [lindex $others 0] $b1 [lindex $others 1] $b2]
            set sense [expr {($b1 ^ $b2) ? "negative_unate" : "positive_unate"}]
            lappend arcs [list $x SUM $sense [when_string $wd $in]]
        }
        foreach {b1 b2} {0 1 1 0} {
            set wd [dict create [lindex $others 0] $b1 [lindex $others 1] $b2]
            lappend arcs [list $x COUT positive_unate [when_string $wd $in]]
        }
    }
    return $arcs
}

# Cell specs of the two kit cells of the self-check, wrapped for `arc`: the kit's SPICE file
# itself is the netlist (read where it is), pins from its .subckt line.
proc mezadd::liberty::kit_spec {cell} {
    variable kitspice
    set nl [mezadd::kit_path {*}$kitspice]
    lassign [mezadd::kit::cell_size $cell] w h
    switch -- $cell {
        sg13g2_inv_1 {
            return [dict create name $cell netlist $nl subckt $cell inputs {A} outputs {Y} \
                functions {Y "!(A)"} area [expr {$w*$h}] \
                arcs {{A Y negative_unate ""}}]
        }
        sg13g2_xor2_1 {
            return [dict create name $cell netlist $nl subckt $cell inputs {A B} outputs {X} \
                functions {X "(A^B)"} area [expr {$w*$h}] \
                arcs {{A X positive_unate "!B"} {A X negative_unate "B"} {B X positive_unate "!A"} {B X negative_unate "A"}}]
        }
    }
    error "no self-check spec for kit cell $cell"
}

# Characterize a cell at one corner.
#   spec    dict name netlist subckt inputs outputs functions (out -> Liberty function) area arcs
#   corner  typ | slow
#   -grid {i ...}  reduced grid (index positions), default all 7 x 7
# Returns dict: name corner area inputs outputs functions arcs (arc results) caps (pin -> pin_cap)
# leakage (when -> pW) grid secs.
proc mezadd::liberty::characterize {spec corner args} {
    set o [dict merge {-grid ""} $args]
    set t0 [clock milliseconds]
    lassign [grid $corner [dict get $o -grid]] slews loads
    set pins [concat [dict get $spec inputs] [dict get $spec outputs]]
    set base [mezadd::path build liberty arcs [dict get $spec name]_$corner]
    set specs {}
    foreach a [dict get $spec arcs] {
        lassign $a rel out sense when
        lappend specs [dict create netlist [file normalize [dict get $spec netlist]] subckt [dict get $spec subckt] \
            pins $pins inputs [dict get $spec inputs] related $rel out $out sense $sense when $when \
            corner $corner slews $slews loads $loads dir [file join $base [ArcName $rel $out $when]]]
    }
    set arcs [run_arcs $specs [dict get $spec name]]
    set caps {}
    foreach p [dict get $spec inputs] { dict set caps $p [pin_cap $arcs $p] }
    set lk [leakage [dict get $spec netlist] [dict get $spec subckt] $pins [dict get $spec inputs] $corner \
        [file join $base leakage]]
    set r [dict merge $spec [dict create corner $corner arcs $arcs caps $caps leakage $lk \
        grid [dict get $o -grid] secs [expr {([clock milliseconds]-$t0)/1000.0}]]]
    return $r
}

# ---------------------------------------------------------------------------------------------
# Writing Liberty
# ---------------------------------------------------------------------------------------------

proc mezadd::liberty::Fmt {x} { return [format %.6g $x] }

# A table group in the kit's layout.
proc mezadd::liberty::TableText {ind name template i1 i2 rows} {
    set t "$ind$name ($template) \{\n"
    append t "$ind  index_1 (\"[join [lmap x $i1 {Fmt $x}] {, }]\");\n"
    append t "$ind  index_2 (\"[join [lmap x $i2 {Fmt $x}] {, }]\");\n"
    append t "$ind  values ( \\\n"
    set rl {}
    foreach r $rows { lappend rl "$ind    \"[join [lmap x $r {Fmt $x}] {, }]\"" }
    append t [join $rl ", \\\n"] " \\\n$ind  );\n$ind\}\n"
    return $t
}

# Evaluate a Liberty function with & | ^ ! (and * + as the kit writes) for a pin -> 0|1 dict.
proc mezadd::liberty::eval_function {fn values} {
    set ex [string map {* & + |} $fn]
    set ex [string map {& " && " | " || " ^ " ^ " ! " !"} $ex]
    foreach p [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $values]] {
        regsub -all "\\m$p\\M" $ex [dict get $values $p] ex
    }
    return [expr "($ex) ? 1 : 0"]
}

# Liberty text of cells characterized at one corner.
#   cells   list of characterize results (same corner)
#   corner  typ | slow: the header (units, thresholds, operating_conditions) is the kit's
#   libname library name (default mezadd_<kit library name without "sg13g2_stdcell_">)
# Deterministic: no date (a date, if ever added, goes in a comment line "/* date: ... */").
proc mezadd::liberty::write_lib {cells corner {libname ""}} {
    set h [header $corner]
    set kitname [dict get $h library]
    if {$libname eq ""} { set libname "mezadd_[string map {sg13g2_stdcell_ {}} $kitname]" }
    set dtpl [dict get $h delay_template]; set ptpl [dict get $h power_template]
    set c [corner $corner]
    set t "/* Mezadd cells, characterized by flow/liberty.tcl (Tcl + ngspice, NLDM).\n"
    append t "   Corner $corner: [dict get $c model], [dict get $c vdd] V, [dict get $c temp] C; library conventions\n"
    append t "   (units, thresholds, operating conditions, table templates) read from the kit's $kitname.lib.\n"
    append t "   Delay 50 %, transition 20-80 %; input ramps linear, 0-100 % = slew / 0.6. */\n"
    append t "library ($libname) \{\n"
    append t "  comment : \"Mezadd full-adder slices, IHP SG13G2\";\n"
    append t "  delay_model : [dict get $h delay_model];\n"
    set u [dict get $h units]
    append t "  capacitive_load_unit ([dict get $u capacitive_load_unit]);\n"
    foreach k {current_unit leakage_power_unit pulling_resistance_unit time_unit voltage_unit} {
        append t "  $k : \"[dict get $u $k]\";\n"
    }
    append t "  default_max_transition : [dict get $h default_max_transition];\n"
    foreach k [lsort [dict keys [dict get $h thresholds]]] {
        append t "  $k : [dict get $h thresholds $k];\n"
    }
    foreach k {nom_process nom_temperature nom_voltage slew_derate_from_library} {
        append t "  $k : [dict get $h $k];\n"
    }
    append t "  operating_conditions ([dict get $h operating_conditions]) \{\n"
    foreach k {process temperature voltage} { append t "    $k : [dict get $h oc $k];\n" }
    append t "  \}\n  default_operating_conditions : [dict get $h operating_conditions];\n"
    append t "  lu_table_template ($dtpl) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"[join [dict get $h delay_index_1] {, }]\");\n    index_2 (\"[join [dict get $h delay_index_2] {, }]\");\n  \}\n"
    append t "  power_lut_template ($ptpl) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"[join [dict get $h power_index_1] {, }]\");\n    index_2 (\"[join [dict get $h power_index_2] {, }]\");\n  \}\n"
    foreach cell $cells {
        if {[dict get $cell corner] ne $corner} { error "write_lib: cell [dict get $cell name] is at [dict get $cell corner], not $corner" }
        append t [CellText $cell $h]
    }
    append t "\}\n"
    return $t
}

proc mezadd::liberty::CellText {cell h} {
    set dtpl [dict get $h delay_template]; set ptpl [dict get $h power_template]
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]; set outputs [dict get $cell outputs]
    set fns [dict get $cell functions]
    set grid [dict get $cell grid]
    set t "  cell ($name) \{\n"
    append t "    area : [Fmt [dict get $cell area]];\n"
    set lk [dict get $cell leakage]
    set vals [dict values $lk]
    append t "    cell_leakage_power : [Fmt [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]];\n"
    dict for {w v} $lk {
        # the kit's when strings name the outputs too
        set wd [when_dict $w]
        set wl $w
        foreach o $outputs { append wl [expr {[eval_function [dict get $fns $o] $wd] ? "&$o" : "&!$o"}] }
        append t "    leakage_power () \{\n      value : [Fmt $v];\n      when : \"$wl\";\n    \}\n"
    }
    foreach o $outputs {
        set arcs [lmap a [dict get $cell arcs] {if {[dict get $a out] ne $o} continue; set a}]
        set loads [dict get [lindex $arcs 0] loads]
        append t "    pin ($o) \{\n      direction : \"output\";\n      function : \"[dict get $fns $o]\";\n"
        append t "      min_capacitance : [Fmt [lindex $loads 0]];\n      max_capacitance : [Fmt [lindex $loads end]];\n"
        foreach a $arcs {
            append t "      timing () \{\n        related_pin : \"[dict get $a related]\";\n"
            set w [dict get $a when]
            if {$w ne ""} {
                append t "        sdf_cond : \"[sdf_cond [when_dict $w] $inputs]\";\n"
            }
            append t "        timing_sense : [dict get $a sense];\n        timing_type : combinational;\n"
            if {$w ne ""} { append t "        when : \"$w\";\n" }
            foreach tb {cell_rise rise_transition cell_fall fall_transition} {
                append t [TableText "        " $tb $dtpl [dict get $a slews] [dict get $a loads] [dict get $a tables $tb]]
            }
            append t "      \}\n"
        }
        foreach a $arcs {
            append t "      internal_power () \{\n        related_pin : \"[dict get $a related]\";\n"
            if {[dict get $a when] ne ""} { append t "        when : \"[dict get $a when]\";\n" }
            foreach tb {rise_power fall_power} {
                append t [TableText "        " $tb $ptpl [dict get $a slews] [dict get $a loads] [dict get $a tables $tb]]
            }
            append t "      \}\n"
        }
        append t "    \}\n"
    }
    foreach p $inputs {
        set cp [dict get $cell caps $p]
        append t "    pin ($p) \{\n      direction : \"input\";\n      max_transition : [dict get $h default_max_transition];\n"
        append t "      capacitance : [Fmt [dict get $cp capacitance]];\n"
        append t "      rise_capacitance : [Fmt [dict get $cp rise_capacitance]];\n"
        append t "      rise_capacitance_range ([join [lmap x [dict get $cp rise_range] {Fmt $x}] {, }]);\n"
        append t "      fall_capacitance : [Fmt [dict get $cp fall_capacitance]];\n"
        append t "      fall_capacitance_range ([join [lmap x [dict get $cp fall_range] {Fmt $x}] {, }]);\n"
        append t "    \}\n"
    }
    append t "  \}\n"
    return $t
}

# Write text to a file (folders created). Returns the path.
proc mezadd::liberty::spit {file text} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts -nonewline $f $text; close $f
    return $file
}

# ---------------------------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------------------------

# Ratio statistics ours / kit of two tables (lists of rows, same shape).
#   ours kit   lists of rows;  band mean_band  {lo hi} (default: the namespace's)
# Returns dict n min max mean worst ({i j ratio} farthest from 1) ok (every ratio in band and
# the mean in mean_band).
proc mezadd::liberty::compare {ours kit {band ""} {mean_band ""}} {
    if {$band eq ""} { set band $mezadd::liberty::band }
    if {$mean_band eq ""} { set mean_band $mezadd::liberty::mean_band }
    if {[llength $ours] != [llength $kit]} { error "compare: [llength $ours] rows against [llength $kit]" }
    set rs {}; set worst {}; set wd -1
    set i 0
    foreach ro $ours rk $kit {
        if {[llength $ro] != [llength $rk]} { error "compare: row $i has [llength $ro] entries against [llength $rk]" }
        set j 0
        foreach a $ro b $rk {
            if {$b <= 0} { error "compare: kit entry ($i,$j) is $b" }
            set r [expr {double($a) / $b}]
            lappend rs $r
            if {abs($r - 1) > $wd} { set wd [expr {abs($r - 1)}]; set worst [list $i $j $r] }
            incr j
        }
        incr i
    }
    set mn [tcl::mathfunc::min {*}$rs]; set mx [tcl::mathfunc::max {*}$rs]
    set mean [expr {[tcl::mathop::+ {*}$rs] / [llength $rs]}]
    lassign $band lo hi; lassign $mean_band mlo mhi
    set ok [expr {$mn >= $lo && $mx <= $hi && $mean >= $mlo && $mean <= $mhi}]
    return [dict create n [llength $rs] min $mn max $mx mean $mean worst $worst ok $ok]
}

# Entries of a table (list of rows over slews x loads) that do not grow with the load: a delay
# or transition must increase strictly along every row. Returns a list of {i j} (j not above j-1).
proc mezadd::liberty::not_increasing {rows} {
    set bad {}
    set i 0
    foreach r $rows {
        for {set j 1} {$j < [llength $r]} {incr j} {
            if {!([lindex $r $j] > [lindex $r $j-1])} { lappend bad [list $i $j] }
        }
        incr i
    }
    return $bad
}

# Kit self-check: characterize sg13g2_inv_1 and sg13g2_xor2_1 from the kit's SPICE netlist at
# typ (full 7 x 7) and compare every delay/transition table with the kit's typ Liberty.
# Returns dict: cells (name -> characterize result), stats (list of {cell arc table stats}),
# ok (all tables pass), power_stats (the same for rise_power/fall_power, not in ok), secs.
proc mezadd::liberty::kit_selfcheck {{cells {sg13g2_inv_1 sg13g2_xor2_1}} {corner typ}} {
    variable tables
    set t0 [clock milliseconds]
    set kl [kit_lib $corner]
    set out [dict create cells {} stats {} ok 1]
    foreach cell $cells {
        set r [characterize [kit_spec $cell] $corner]
        dict set out cells $cell $r
        set kn [cell_node $kl $cell]
        foreach a [dict get $r arcs] {
            set kt [find_timing $kn [dict get $a out] [dict get $a related] [dict get $a sense] [dict get $a when]]
            foreach tb $tables {
                set ktab [dict get $kt tables $tb]
                if {[dict get $ktab index_1] != [dict get $a slews] || [dict get $ktab index_2] != [dict get $a loads]} {
                    error "$cell $tb: kit index differs from ours"
                }
                set s [compare [dict get $a tables $tb] [dict get $ktab values]]
                dict lappend out stats [list $cell "[dict get $a related]->[dict get $a out] [dict get $a when]" $tb $s]
                if {![dict get $s ok]} { dict set out ok 0 }
            }
            # internal power: compared for the record (power_stats), not part of `ok`
            set ip [find_power $kn [dict get $a out] [dict get $a related] [dict get $a when]]
            foreach tb {rise_power fall_power} {
                dict lappend out power_stats [list $cell "[dict get $a related]->[dict get $a out] [dict get $a when]" $tb \
                    [compare [dict get $a tables $tb] [dict get $ip $tb values]]]
            }
        }
    }
    dict set out secs [expr {([clock milliseconds]-$t0)/1000.0}]
    return $out
}

# Bilinear interpolation in a table (linear extrapolation outside the index).
proc mezadd::liberty::interp {i1 i2 rows x y} {
    set a [Seg $i1 $x]; set b [Seg $i2 $y]
    lassign $a i u; lassign $b j v
    set f00 [lindex $rows $i $j]; set f01 [lindex $rows $i [expr {$j+1}]]
    set f10 [lindex $rows [expr {$i+1}] $j]; set f11 [lindex $rows [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$u)*(1-$v)*$f00 + (1-$u)*$v*$f01 + $u*(1-$v)*$f10 + $u*$v*$f11}]
}
proc mezadd::liberty::Seg {idx x} {
    set n [llength $idx]
    if {$n < 2} { error "interp: an index needs 2 values" }
    set i 0
    while {$i < $n-2 && $x > [lindex $idx [expr {$i+1}]]} { incr i }
    set x0 [lindex $idx $i]; set x1 [lindex $idx [expr {$i+1}]]
    return [list $i [expr {($x - $x0) / double($x1 - $x0)}]]
}

# Re-simulate one arc at one (slew, load) point with an independent deck (PWL source, .meas in
# the netlist, no .control/alter) and compare with the table of a written .lib.
#   lib       Liberty file to check;  cell  cell name in it
#   netlist subckt pins   the netlist the cell was characterized from
#   related out sense when  the arc;  table  cell_rise | cell_fall
#   slew_ns load_pF  the point (interpolated when between index values);  corner  typ | slow
# Returns dict sim table ratio ok (|ratio - 1| <= resim_tol).
proc mezadd::liberty::resim_check {lib cell netlist subckt pins related out sense when table slew_ns load_pF corner {dir ""}} {
    variable resim_tol
    set txt [slurp_fresh $lib]
    set cn [lindex [parse [CellTextOf $txt $cell]] 0]
    set tg [find_timing $cn $out $related $sense $when]
    set tab [dict get $tg tables $table]
    set want [interp [dict get $tab index_1] [dict get $tab index_2] [dict get $tab values] $slew_ns $load_pF]
    set sim [resim $netlist $subckt $pins $related $out $sense $when $table $slew_ns $load_pF $corner $dir]
    set ratio [expr {$sim / $want}]
    return [dict create sim $sim table $want ratio $ratio ok [expr {abs($ratio - 1) <= $resim_tol}]]
}

proc mezadd::liberty::slurp_fresh {file} { set f [open $file r]; set t [read $f]; close $f; return $t }
proc mezadd::liberty::CellTextOf {txt cell} {
    if {![regexp -indices "\\ycell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b" $txt m]} { error "no cell $cell" }
    set depth 0
    foreach p [regexp -all -indices -inline -start [lindex $m 1] {[{}]} $txt] {
        set i [lindex $p 0]
        if {[string index $txt $i] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return [string range $txt [lindex $m 0] $i] }
    }
    error "cell $cell not closed"
}

# The independent single-point simulation of resim_check: delay in ns.
proc mezadd::liberty::resim {netlist subckt pins related out sense when table slew_ns load_pF corner {dir ""}} {
    set c [corner $corner]; set vdd [dict get $c vdd]
    set th [dict get [header $corner] thresholds]
    set pn [port_nets [file normalize $netlist] $subckt $pins]
    if {$dir eq ""} { set dir [mezadd::path build liberty resim] }
    file mkdir $dir
    file copy -force [mezadd::kit_path libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    # the output edge wanted decides the input edge: positive_unate rise <- input rise
    set oedge [expr {$table eq "cell_rise" ? "rise" : "fall"}]
    set iedge [expr {($sense eq "positive_unate") == ($oedge eq "rise") ? "rise" : "fall"}]
    set VH [expr {$vdd * [dict get $th input_threshold_pct_$iedge] / 100.0}]
    set VO [expr {$vdd * [dict get $th output_threshold_pct_$oedge] / 100.0}]
    set v0 [expr {$iedge eq "rise" ? 0 : $vdd}]; set v1 [expr {$iedge eq "rise" ? $vdd : 0}]
    set t0 0.2e-9
    set tr [expr {$slew_ns * 1e-9 / 0.6}]
    set tstop [expr {$t0 + 3*$tr + 2e-9 + 80e-9 * $load_pF}]
    set d "* Mezadd Liberty re-simulation: $related -> $out $table ($sense, when \"$when\") of $subckt\n"
    append d ".lib cornerMOSlv.lib [dict get $c model]\n.include [file normalize $netlist]\n.temp [dict get $c temp]\n"
    append d ".options method=gear\nVdd vdd 0 $vdd\nVss vss 0 0\n"
    append d [format "Vin p_%s 0 PWL(0 %s %.6e %s %.6e %s)\n" $related $v0 $t0 $v0 [expr {$t0+$tr}] $v1]
    dict for {p v} [when_dict $when] { append d "Vs_$p p_$p 0 [expr {$v ? $vdd : 0}]\n" }
    append d "Xdut [dict get $pn nets] $subckt\nCl p_$out 0 ${load_pF}p\n"
    append d [format ".tran %.4e %.6e 0 %.4e\n" [expr {$tstop/4000}] $tstop [expr {$tstop/4000}]]
    append d ".meas tran dres trig v(p_$related) val=$VH $iedge=1 targ v(p_$out) val=$VO $oedge=1\n"
    append d ".control\nset num_threads=1\nrun\nquit\n.endc\n.end\n"
    set f [open [file join $dir resim.spice] w]; puts -nonewline $f $d; close $f
    set here [pwd]; cd $dir
    catch {exec ngspice -b resim.spice < /dev/null 2>@1} txt
    cd $here
    set log [file join $dir resim.log]
    set f [open $log w]; puts -nonewline $f $txt; close $f
    check_log $txt "re-simulation of $subckt" $log
    if {![regexp -line {^\s*dres\s*=\s*(\S+)} $txt -> dres] || ![string is double -strict $dres]} {
        error "re-simulation of $subckt: no delay measured; log $log"
    }
    return [expr {$dres * 1e9}]
}

# OpenSTA reads Liberty files (the kit's typ Liberty first, then the given ones) in batch.
#   libs  list of .lib paths;  cells  cell names that must be found after reading
# Returns dict ok (no "Error" in the output, every cell found) log.
proc mezadd::liberty::sta_check {libs {cells {}} {dir ""}} {
    if {$dir eq ""} { set dir [mezadd::path build liberty sta] }
    file mkdir $dir
    set s "read_liberty [kit_lib typ]\n"
    foreach l $libs { append s "read_liberty [file normalize $l]\n" }
    foreach c $cells { append s "puts \"FOUND $c \[llength \[get_lib_cells */$c\]\]\"\n" }
    append s "exit\n"
    set script [file join $dir check.tcl]
    spit $script $s
    catch {exec sta -no_init -no_splash -exit $script < /dev/null 2>@1} log
    spit [file join $dir check.log] $log
    set ok [expr {[string first Error $log] < 0}]
    foreach c $cells {
        if {![regexp "FOUND $c (\\d+)" $log -> n] || $n < 1} { set ok 0 }
    }
    return [dict create ok $ok log $log]
}

# ---------------------------------------------------------------------------------------------
# Our cell
# ---------------------------------------------------------------------------------------------

# Spec of mirror28 (default size) from its extracted netlist (built when missing).
#   variant  even | odd
proc mezadd::liberty::mirror28_spec {{variant even}} {
    set nl [mezadd::path build mirror28 layout mirror28_${variant}_pex.spice]
    set resf [mezadd::path build mirror28 result.tcl]
    if {![file exists $nl] || ![file exists $resf]} {
        puts stdout "\[liberty\] $nl missing: building mirror28 (layout, extraction, LVS)"
        uplevel #0 [list source [file join $mezadd::liberty::flowdir cell.tcl]]
        mezadd::cell::check mirror28 "" {lvs} [expr {$variant eq "even" ? {even} : {even odd}}]
    }
    source $resf
    set area [dict get $result area]
    return [dict create name mirror28_$variant netlist $nl subckt mirror28_$variant \
        inputs {A B CIN} outputs {SUM COUT} \
        functions {SUM "(A^B^CIN)" COUT "((A&B)|(A&CIN)|(B&CIN))"} area $area arcs [fa_arcs]]
}

# Characterize mirror28 and write build/liberty/mirror28_<corner>.lib.
#   corners  default {typ slow};  grid  "" = full 7 x 7, or index positions (e.g. {0 3 6})
# Returns dict corner -> {lib path result dict}.
proc mezadd::liberty::mirror28 {{corners {typ slow}} {grid ""}} {
    set spec [mirror28_spec]
    set out {}
    foreach c $corners {
        set r [characterize $spec $c -grid $grid]
        # the raw results too (a Tcl dict), so a .lib can be rewritten without simulating again
        spit [mezadd::path build liberty mirror28_$c.result.tcl] [list set result $r]\n
        set p [spit [mezadd::path build liberty mirror28_$c.lib] [write_lib [list $r] $c]]
        puts stdout [format {[liberty mirror28_even %s] %s written (%d arcs, %.1f s)} $c $p [llength [dict get $r arcs]] [dict get $r secs]]
        dict set out $c [dict create lib $p result $r]
    }
    return $out
}

# Command line: tclsh flow/liberty.tcl selfcheck | mirror28 ?grid positions ...?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set args [lassign $argv cmd]
    switch -- $cmd {
        selfcheck {
            set r [mezadd::liberty::kit_selfcheck]
            foreach s [dict get $r stats] {
                lassign $s cell arc tb st
                puts [format "%-14s %-10s %-16s n %2d min %.3f max %.3f mean %.3f %s" $cell $arc $tb \
                    [dict get $st n] [dict get $st min] [dict get $st max] [dict get $st mean] [expr {[dict get $st ok] ? "ok" : "FAIL"}]]
            }
            puts "self-check [expr {[dict get $r ok] ? {passed} : {FAILED}}] in [dict get $r secs] s"
        }
        mirror28 { mezadd::liberty::mirror28 {typ slow} $args }
        default { puts "usage: tclsh flow/liberty.tcl selfcheck | mirror28 ?grid positions?"; exit 1 }
    }
}
