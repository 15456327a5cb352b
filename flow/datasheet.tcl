# datasheet.tcl -- one-page datasheet per library cell (lib/datasheets/<cell>.md) and a
# picture of its layout (build/views/<cell>_even.png, KLayout with the kit's colours).
# Figures come from the candidate pipeline of the sizing loop (cached by size vector): the
# even slice, extracted, on the project's bench at tt and ss, beside the kit composition.
#
#   tclsh flow/datasheet.tcl ?outdir? ?cell ...?   (default lib/datasheets, every cell of lib/cells.tcl)
#
# Each datasheet's Drive section: the output inverters' widths and fingers, the load drive xN was
# sized for (N x the sizing loop's load_default), and the delay of each output against load,
# beside the kit composition whose output inverter is the kit's inverter of that drive
# (mezadd::kit::at_drive). Parameters:
#   drive_loads    the drives whose sizing loads the delay table is measured at, as multiples of
#                  load_default: {1 2 4} (10, 20 and 40 fF)
#   drive_corners  the bench corners of that table: {tt ss}
# Its bench runs go at most max(1, nproc / 2) at once, one run folder each (build/bench/ds_*),
# ngspice one thread a run; a run already made at that load (the candidate's own, the kit
# composition's) is reused, and a kit composition's runs are shared by the cells of one drive.

source [file join [file dirname [info script]] views.tcl]
source [file join [file dirname [info script]] sweep.tcl]
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] liberty.tcl]

namespace eval mezadd::datasheet {
    variable drive_loads {1 2 4}
    variable drive_corners {tt ss}
}

# Markdown of one library cell.
#   name topo vec  the lib/cells.tcl line;  res  candidate result;  kit  mezadd::kit::measure
#   lay            the even slice (dict of mezadd::layout::build)
#   pair           a compressor's two adders measured apart (a bench result dict per corner), or ""
#   drive          the Drive section's lines (DriveSection), or none
proc mezadd::datasheet::md {name topo vec res kit lay {pair ""} {adder_sites ""} {drive {}}} {
    set groups [dict get [mezadd::netlist::read_sizes $topo] groups]
    set pins [lmap p [dict get $lay pins] {lindex $p 0}]
    set clocked [expr {"CLK" in $pins}]
    if {[mezadd::bench::Function $pins] eq "comp42"} { return [Compressor $name $topo $vec $res $kit $lay $pair $adder_sites $drive] }
    set out {}
    lappend out "# ${name} -- full-adder bit slice ($topo), IHP SG13G2" ""
    lappend out "SUM = A ^ B ^ CIN, COUT = A·B + CIN·(A ^ B)." \
        [expr {$clocked ? "Domino: while CLK is low both outputs are 0 (precharge); on CLK rising they take the sum and carry of the inputs, which must be stable from before CLK rises until CLK falls (the Liberty's setup and hold, still to come, will give the margins)." : "Static CMOS."}] \
        "Two macros on one carry track: ${name}_even (CIN stub in the lower half, COUT stub in the upper half) and ${name}_odd (the reverse), electrically the same. Placed alternately, flipped in Y, the COUT of one bit faces the CIN of the next across their shared rail, a short Metal2 hop for the router; placed anywhere else they are ordinary pins. No metal but the rails lies within M2.b of the rails' span, so a power grid may drop vias anywhere on a rail." ""
    lappend out {*}[Pins $lay]
    lappend out "| A B CIN | SUM COUT |" "|---|---|"
    foreach row {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}} {
        lassign $row a b c
        lappend out "| $a $b $c | [expr {$a ^ $b ^ $c}] [expr {($a & $b) | ($c & ($a ^ $b))}] |"
    }
    lappend out ""
    lappend out [format "Size vector (%s) um: %s. Area %d sites x 1 row = %.2f x %.2f um = %.2f um^2 (kit composition %.2f um^2, ratio %.2f)." \
        [join $groups " "] [join $vec " "] [dict get $lay sites] [dict get $lay width] [mezadd::template::get H] \
        [expr {[dict get $lay width] * [mezadd::template::get H]}] [dict get $kit area_um2] \
        [expr {[dict get $lay width] * [mezadd::template::get H] / [dict get $kit area_um2]}]] ""
    lappend out {*}[BenchTable $name $res $kit]
    set r [dict get $res sim pex tt]
    lappend out ""
    lappend out "Bench: [dict get $r load_fF] fF on SUM and COUT, [dict get $r slew_ps] ps input ramps, pattern\
        '[dict get $r pattern]' ([dict get $r vectors] vectors, every row and single-input toggle), one vector per\
        [dict get $r period_ns] ns; delays 50 %-50 %[expr {$clocked ? ", from CLK rising" : ""}]."
    lappend out "Verified: run_drc.py (full set, no density) [dict get $res even klayout_drc] errors and Magic DRC\
        [dict get $res even magic_drc]; netgen [expr {[dict get $res even netgen] ? "match" : "MISMATCH"}] and\
        KLayout LVS [expr {[dict get $res even klayout_lvs] ? "match" : "MISMATCH"}]; the LEF (lib/mezadd.lef)\
        checked pin by pin against the layout of both variants, which are Magic DRC clean; the topology's\
        Verilog model (cells/$topo/$topo.v, renamed in lib/mezadd.v) checked on all eight rows in Icarus.\
        The odd variant's kit DRC/LVS and the 2 x 2 abutment array are checked for the topology's default\
        size vector ([join [dict get [mezadd::netlist::read_sizes $topo] default] { }]) by \`make check\`."
    lappend out "The kit composition (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1) is measured the same way:\
        each kit cell's own layout read from the kit's GDS at run time and extracted by Magic with coupling C,\
        the same bench and corners (no wiring between its four cells is added)."
    if {[llength $drive]} { lappend out "" {*}$drive }
    lappend out "" {*}[liberty_section $name $clocked] ""
    lappend out "Layout: build/views/${name}_even.png (\`make views\`)."
    lappend out ""
    return [join $out \n]
}

# The pin table of a slice.
proc mezadd::datasheet::Pins {lay} {
    set out [list "| pin | direction | layer | x (um) |" "|---|---|---|---|"]
    foreach p [dict get $lay pins] {
        lassign $p pn class layer x0 y0 x1 y1
        lappend out [format "| %s | %s | %s | %.2f-%.2f |" $pn $class [string totitle $layer] $x0 $x1]
    }
    lappend out "| VDD, VSS | power | Metal1 | rails at the top and bottom edges |" ""
    return $out
}

# The bench table: the cell and the kit composition (and more rows: label result-per-corner ...)
# at tt and ss, the delay columns of the cell's function (each row its own keys: a domino's are
# from CLK, its static kit composition's from the inputs).
proc mezadd::datasheet::BenchTable {name res kit {more {}}} {
    set cols [mezadd::bench::delay_columns [dict get $res sim pex tt] "SUM ps"]
    set out [list "| corner | netlist | [join [dict keys $cols] { | }] | worst ps | power uW | PDP fJ | energy/cycle fJ | swing |"]
    lappend out "|---|---|[string repeat ---| [dict size $cols]]---|---|---|---|---|"
    foreach c {tt ss} {
        set rows [list "$name (extracted C)" [dict get $res sim pex $c] "kit composition (extracted C)" [dict get $kit results $c]]
        foreach {label rc} $more { lappend rows $label [dict get $rc $c] }
        foreach {label r} $rows {
            lappend out [format "| %s %.2f V %d C | %s | %s | %.1f | %.2f | %.2f | %.2f | %.3f %s |" \
                $c [dict get $r vdd] [dict get $r temp] $label [join [lmap k [dict values [mezadd::bench::delay_columns $r]] {format %.1f [dict get $r $k]}] " | "] \
                [dict get $r d_worst_ps] [dict get $r p_avg_uW] [dict get $r pdp_fJ] [dict get $r e_cycle_fJ] [dict get $r swing] \
                [lindex [dict get $r swing_verdict] 0]]
        }
    }
    return $out
}

# The datasheet of a 4:2 compressor (cells/comp42): two adders in one slice, beside the kit
# composition of two reference full adders and beside its own two adders measured apart.
#   adder_sites  one of its adders alone (a mirror28 slice at the same vector), sites
#   drive        the Drive section's lines, or none
proc mezadd::datasheet::Compressor {name topo vec res kit lay pair {adder_sites ""} {drive {}}} {
    set groups [dict get [mezadd::netlist::read_sizes $topo] groups]
    set area [expr {[dict get $lay width] * [mezadd::template::get H]}]
    set out [list "# ${name} -- 4:2 compressor slice ($topo: two mirror28 full adders), IHP SG13G2" ""]
    lappend out "FA1 adds X1 + X2 + X3 into s1 (inside the cell) and COUT; FA2 adds s1 + X4 + CIN into SUM and CARRY:" \
        "SUM = X1 ^ X2 ^ X3 ^ X4 ^ CIN, CARRY = majority(s1, X4, CIN), COUT = majority(X1, X2, X3), so" \
        "X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT). COUT does not depend on CIN: in a row of compressors each" \
        "bit's COUT is the next bit's CIN and nothing ripples. Static CMOS, all 32 input rows checked after extraction" \
        "(ngspice, tt and ss) and in the Verilog model (Icarus)." "" \
        "Two macros on one carry track: ${name}_even (CIN stub in the lower half, COUT stub in the upper half) and ${name}_odd (the reverse), electrically the same; placed alternately and flipped in Y, as in a compressor row, COUT of one bit faces CIN of the next across their shared rail." ""
    lappend out {*}[Pins $lay]
    lappend out [format "Size vector (%s) um, both adders: %s. Area %d sites x 1 row = %.2f x %.2f um = %.2f um^2: two mirror28 slices at this vector are 2 x %s sites; the kit composition %.2f um^2, ratio %.2f." \
        [join $groups " "] [join $vec " "] [dict get $lay sites] [dict get $lay width] [mezadd::template::get H] $area \
        [expr {$adder_sites eq "" ? "?" : $adder_sites}] [dict get $kit area_um2] [expr {$area / [dict get $kit area_um2]}]] ""
    lappend out {*}[BenchTable $name $res $kit [expr {$pair eq "" ? {} : [list "two mirror28_x1, s1 wired (extracted C)" $pair]}]]
    set r [dict get $res sim pex tt]
    lappend out "" "Bench: [dict get $r load_fF] fF on SUM, CARRY and COUT, [dict get $r slew_ps] ps input ramps, pattern\
        '[dict get $r pattern]' ([dict get $r vectors] vectors: every one of the 160 single-input toggles of the 32 rows),\
        one vector per [dict get $r period_ns] ns; delays 50 %-50 %, each output's worst over any input; CIN->SUM/CARRY\
        the worst from CIN."
    lappend out "Verified: run_drc.py (full set, no density) [dict get $res even klayout_drc] errors and Magic DRC\
        [dict get $res even magic_drc]; netgen [expr {[dict get $res even netgen] ? "match" : "MISMATCH"}] and\
        KLayout LVS [expr {[dict get $res even klayout_lvs] ? "match" : "MISMATCH"}] against the hierarchical schematic\
        (two mirror28 instances); the LEF checked pin by pin against the layout of both variants."
    lappend out "The kit composition is two of the full adder's (2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1 each,\
        FA1's sum into FA2), each kit cell's own layout extracted by Magic with coupling C, no wiring added. The\
        pair row is two extracted mirror28_x1 slices wired the same way (no wire between them): the same adders\
        the compressor draws, apart."
    if {[llength $drive]} { lappend out "" {*}$drive }
    lappend out "" {*}[liberty_section $name 0 {X1 X2 X3 X4 CIN} {SUM CARRY COUT}] ""
    lappend out "Layout: build/views/${name}_even.png (\`make views\`)." ""
    return [join $out \n]
}

# The Liberty figures of a cell (every Liberty corner) and, for the domino, what its model means.
#   ins outs  the combinational cell's pins (a full adder's by default)
proc mezadd::datasheet::liberty_section {name clocked {ins {A B CIN}} {outs {SUM COUT}}} {
    set corners [dict keys $mezadd::liberty::corners]
    set out [list "## Liberty ([join [lmap c $corners {string cat lib/mezadd_$c.lib}] {, }])" ""]
    lappend out "Characterized by flow/liberty.tcl from the even macro's Magic extraction (coupling C) in ngspice:\
        NLDM 7 x 7 tables on the kit's index (input slew 0.0186-2.5074 ns, load 0.001-0.3 pF), delay 50 %,\
        transition 20-80 %, the input edges shaped like a kit inverter's output. The odd macro carries the same\
        tables; \`make test\` re-simulates both macros from their own extractions against them (within 10 %).\
        Figures below at input slew 0.0966 ns and load 0.0234 pF, worst over the arcs' conditions." ""
    set cell ${name}_even
    if {$clocked} {
        lappend out "| corner | CLK->SUM rise ns | CLK->COUT rise ns | CLK fall->SUM/COUT fall ns | setup A/B/CIN ns (rise, fall) | hold A/B/CIN ns (rise, fall) | min pulse high/low ns | C(CLK) fF | C(A/B/CIN) fF |"
        lappend out "|---|---|---|---|---|---|---|---|---|"
    } else {
        # a full adder: every input to every output; a wider cell: each output's worst input, and CIN's
        set pairs [expr {$ins eq {A B CIN} ? [concat {*}[lmap o $outs {lmap i $ins {list $i $o}}]] \
            : [concat [lmap o $outs {list * $o}] [lmap o $outs {if {$o eq "COUT"} continue; list CIN $o}]]}]
        lappend out "| corner | [join [lmap p $pairs {string cat [expr {[lindex $p 0] eq "*" ? "any" : [lindex $p 0]}] -> [lindex $p 1] " ns"}] { | }] | C([join $ins /]) fF | leakage nW |"
        lappend out "|---|[string repeat ---| [expr {[llength $pairs] + 2}]]"
    }
    foreach corner $corners {
        set lib [mezadd::path lib mezadd_$corner.lib]
        set f [open $lib]; set lt [read $f]; close $f
        set cs [string first "cell ($cell)" $lt]
        set body [string range $lt $cs [mezadd::liberty::Close $lt [string first "\{" $lt $cs]]]
        set cap {apply {{body p} {
            set ps [string first "pin ($p)" $body]
            regexp -start $ps {capacitance : ([0-9.e-]+);} $body -> c
            format %.2f [expr {$c * 1000}]
        }}}
        set caps [join [lmap p $ins {{*}$cap $body $p}] /]
        if {$clocked} {
            set e {apply {{lib cell o key} { format %.3f [mezadd::views::Entry $lib $cell $o CLK "" $key {1 1}] }}}
            set su [join [lmap p {A B CIN} {format "%.3f, %.3f" [mezadd::views::Constraint $body $p setup_rising rise_constraint] [mezadd::views::Constraint $body $p setup_rising fall_constraint]}] " / "]
            set ho [join [lmap p {A B CIN} {format "%.3f, %.3f" [mezadd::views::Constraint $body $p hold_falling rise_constraint] [mezadd::views::Constraint $body $p hold_falling fall_constraint]}] " / "]
            regexp {min_pulse_width_high : ([0-9.e-]+);} $body -> mh
            regexp {min_pulse_width_low : ([0-9.e-]+);} $body -> ml
            lappend out "| $corner | [{*}$e $lib $cell SUM cell_rise] | [{*}$e $lib $cell COUT cell_rise] | [{*}$e $lib $cell SUM cell_fall] / [{*}$e $lib $cell COUT cell_fall] | $su | $ho | [format %.3f $mh] / [format %.3f $ml] | [{*}$cap $body CLK] | $caps |"
        } else {
            set row {}
            foreach p $pairs {
                lassign $p pi o
                set w 0.0
                foreach i [expr {$pi eq "*" ? $ins : [list $pi]}] {
                    if {![mezadd::views::Depends $ins $i $o]} continue
                    foreach c [mezadd::views::Whens $body $o $i] {
                        set w [expr {max($w, [mezadd::views::Entry $lib $cell $o $i $c cell_rise {1 1}], [mezadd::views::Entry $lib $cell $o $i $c cell_fall {1 1}])}]
                    }
                }
                lappend row [format %.3f $w]
            }
            regexp {cell_leakage_power : ([0-9.e-]+);} $body -> lk
            lappend out "| $corner | [join $row { | }] | $caps | [format %.3f [expr {$lk / 1000.0}]] |"
        }
    }
    if {$clocked} {
        lappend out "" "The clocked model: CLK is a clock pin. Its rising edge (evaluate) launches SUM and COUT\
            (rising_edge arcs: an output that evaluates to 1 rises, one that evaluates to 0 stays low; the tables\
            are the worst over the data states); its falling edge (precharge) returns both to 0 (falling_edge\
            arcs). A, B and CIN are data pins checked against CLK: setup_rising (the data's 50 % point at least\
            'setup' before CLK rises; a negative value means it may come that much after) and hold_falling (the\
            data must not change until 'hold' after CLK falls; negative: that much before). A trial passes when\
            both outputs end right, an output that must stay low never passes 0.2 VDD, and for setup an output\
            that rises does so within 1.1 x its settled CLK->output delay. Minimum pulse widths: CLK high until\
            the outputs reach 80 % (evaluation complete), low until they fall to 20 % (precharge complete). The\
            CLK pin's internal power is the cell's energy per CLK edge (mean over the data states, load\
            charging removed); the functions give the evaluated value. In STA the cell behaves like a register\
            clocked by CLK: its outputs are valid while CLK is high and 0 while it is low, so the next stage\
            must sample them during the high phase (e.g. on the falling edge). The Verilog model is stricter:\
            any input change while CLK is high makes the outputs X."
        lappend out "" "Not a ripple-carry slice: in a 4-bit stack (tests/cell_domino27.test) a carry that arrives\
            while the next bit is already evaluating flips its K = XNOR(B, CIN) node after SUM's dynamic node\
            has discharged on the old value, and the rippled sums come out wrong (right where no carry\
            ripples). Use it where A, B and CIN are all settled before CLK rises (as the setup says), e.g.\
            fed by registers, one bit per clock phase."
    }
    return $out
}

# A compressor's two adders apart: subckt twofa (the compressor's ports) of two instances of an
# extracted full-adder slice, FA1's SUM wired to FA2's A (s1) and nothing else added.
#   pex  the slice's extraction;  sub  its subckt. Returns the netlist's path.
proc mezadd::datasheet::Pair {pex sub} {
    set ports [mezadd::bench::subckt_ports $pex $sub]
    set t "* two $sub slices wired as a 4:2 compressor (flow/datasheet.tcl)\n.include [file normalize $pex]\n"
    append t ".subckt twofa X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS\n"
    foreach inst {Xfa1 Xfa2} m [list {A X1 B X2 CIN X3 SUM s1 COUT COUT} {A s1 B X4 CIN CIN SUM SUM COUT CARRY}] {
        dict set m VDD VDD; dict set m VSS VSS; dict set m VSUBS VSS
        append t "$inst [lmap p $ports {dict get $m [string toupper $p]}] $sub\n"
    }
    append t ".ends twofa\n"
    set p [file join [mezadd::build_dir datasheet] twofa.spice]
    set f [open $p w]; puts -nonewline $f $t; close $f
    return $p
}

# ---- Drive section -------------------------------------------------------------------------

# The drive N of a library cell, from its name's _xN suffix.
proc mezadd::datasheet::drive_of {name} {
    if {![regexp {^\w+?_x([1-9][0-9]*)$} $name -> n]} {
        error "cell name '$name' has no drive suffix _xN (e.g. mirror28_x2)"
    }
    return $n
}

# The load (fF) drive xN of a cell was sized for: N x the sizing loop's load_default.
proc mezadd::datasheet::drive_load {name} {
    return [expr {[drive_of $name] * $mezadd::sweep::load_default}]
}

# Fingers a device of width w (um) is drawn in: ceil(w / limit), limit its row's one-finger
# width (um), as flow/netlist.tcl splits it.
proc mezadd::datasheet::fingers {w limit} {
    if {![string is double -strict $w] || $w <= 0} { error "width '$w' is not a positive number of um" }
    if {![string is double -strict $limit] || $limit <= 0} { error "row limit '$limit' is not a positive number of um" }
    return [expr {int(ceil($w / $limit - 1e-9))}]
}

# The output-stage groups of a topology: read_sizes' `outputs`, else the variable read from its
# sizes.tcl in a safe interpreter. A topology without them is an error naming the file.
proc mezadd::datasheet::Outputs {topo} {
    set s [mezadd::netlist::read_sizes $topo]
    if {[dict exists $s outputs]} { return [dict get $s outputs] }
    set file [mezadd::path cells $topo sizes.tcl]
    set i [interp create -safe]
    set rc [catch {
        interp invokehidden $i source $file
        expr {[$i eval {info exists outputs}] ? [$i eval {set outputs}] : {}}
    } out]
    interp delete $i
    if {$rc} { error "cannot read $file: $out" }
    if {![llength $out]} { error "$file names no output stages (variable outputs): the Drive section needs them" }
    return $out
}

# The output inverters: the output groups paired by the nets their devices drive.
#   cards    the topology's flat netlist cards, widths still W={group}
#   outputs  the output groups
# Returns a list of {nets {net ...} n group p group}, in the order of outputs.
proc mezadd::datasheet::Inverters {cards outputs} {
    set nets [dict create]; set kind [dict create]
    foreach l $cards {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_([np])mos\s.*\mw=\{?(\w+)\}?} $l -> d s k g]} continue
        if {$g ni $outputs} continue
        dict set kind $g [string tolower $k]
        foreach x [list $d $s] {
            if {$x in {VDD VSS}} continue
            if {![dict exists $nets $g] || $x ni [dict get $nets $g]} { dict lappend nets $g $x }
        }
    }
    # paired by the set of nets (in any order); shown in the order the first group's cards give
    set invs [dict create]; set shown [dict create]
    foreach g $outputs {
        if {![dict exists $kind $g]} { error "output group $g sizes no device in the schematic" }
        set key [lsort [dict get $nets $g]]
        set k [dict get $kind $g]
        if {[dict exists $invs $key $k]} {
            error "output groups [dict get $invs $key $k] and $g both size the [string toupper $k]MOS driving [join $key {, }]"
        }
        dict set invs $key $k $g
        if {![dict exists $shown $key]} { dict set shown $key [dict get $nets $g] }
    }
    set out {}
    dict for {key kg} $invs {
        foreach k {n p} {
            if {![dict exists $kg $k]} {
                error "the output inverter driving [join [dict get $shown $key] {, }] has no [string toupper $k]MOS group among the outputs"
            }
        }
        lappend out [dict create nets [dict get $shown $key] n [dict get $kg n] p [dict get $kg p]]
    }
    return $out
}

# The output stage table: each inverter's NMOS and PMOS W and fingers.
#   invs  Inverters;  groups vec  the size vector;  limits  mezadd::layout::row_limits
proc mezadd::datasheet::StageTable {invs groups vec limits} {
    set w [dict create]
    foreach g $groups v $vec { dict set w $g $v }
    set out [list "| output inverter | drives | NMOS W um | NMOS fingers | PMOS W um | PMOS fingers |" "|---|---|---|---|---|---|"]
    foreach inv $invs {
        set row [list "[dict get $inv n], [dict get $inv p]" [join [dict get $inv nets] ", "]]
        foreach k {n p} model {sg13_lv_nmos sg13_lv_pmos} {
            set wk [dict get $w [dict get $inv $k]]
            lappend row [format %.2f $wk] [fingers $wk [dict get $limits $model]]
        }
        lappend out "| [join $row { | }] |"
    }
    return $out
}

# One delay figure: the bench result's key, or "rows wrong" when the bench saw a wrong output.
proc mezadd::datasheet::Delay {r key what} {
    if {![dict get $r rows_ok]} { return "rows wrong" }
    if {![dict exists $r $key]} { error "datasheet: $what has no $key" }
    return [format %.1f [dict get $r $key]]
}

# The delay table: a row per load (ascending), per corner and output ours beside the kit's.
#   outs     output names (key d_<out>_ps): SUM COUT, a compressor's SUM CARRY COUT
#   corners  bench corners;  ours kit  dict load -> corner -> bench result
proc mezadd::datasheet::DelayTable {outs corners ours kit} {
    set loads [lsort -real [dict keys $ours]]
    foreach l $loads {
        if {![dict exists $kit $l]} { error "datasheet: the kit composition has no run at $l fF" }
    }
    set head [list "load fF"]
    foreach c $corners { foreach o $outs { lappend head "ours $o $c" "kit $o $c" } }
    set out [list "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"]
    foreach l $loads {
        set row [list [format "%g (x%g)" $l [expr {$l / double($mezadd::sweep::load_default)}]]]
        foreach c $corners {
            foreach o $outs {
                set key d_[string tolower $o]_ps
                foreach who {ours kit} {
                    set d [set $who]
                    if {![dict exists $d $l $c]} { error "datasheet: $who has no run at $l fF $c" }
                    lappend row [Delay [dict get $d $l $c] $key "$who at $l fF $c"]
                }
            }
        }
        lappend out "| [join $row { | }] |"
    }
    return $out
}

# A composition as a sum of kit cells, in order of first appearance: "2 x sg13g2_xor2_1 + ...".
proc mezadd::datasheet::CompText {comp} {
    set n [dict create]
    foreach c [mezadd::kit::cells $comp] { dict incr n $c }
    return [join [lmap {c k} $n {expr {$k > 1 ? "$k x $c" : $c}}] " + "]
}

# The sentence on the kit composition of drive xN: its cells, area and the cell driving each output.
#   which  the composition at the drive (mezadd::kit::at_drive);  n  the drive;  outs  its outputs
proc mezadd::datasheet::KitSentence {which n outs} {
    set comp [mezadd::kit::composition $which]
    set inv [mezadd::kit::inverter $n]
    set by [dict create $inv {}]
    foreach i $comp {
        lassign $i iname cell conns
        set net [dict get $conns [mezadd::kit::OutPin $cell [dict keys $conns]]]
        if {$net in $outs} { dict lappend by $cell $net }
    }
    set parts [list "[join [dict get $by $inv] { and }] driven by $inv, the kit's inverter of drive $n (in its stdcell LEF and SPICE)"]
    dict for {cell nets} $by {
        if {$cell ne $inv} { lappend parts "[join $nets { and }] by $cell, the same cell at every drive" }
    }
    return [format "Kit composition at x%d (the kit columns): %s, %.2f um^2; %s. Measured as above: each kit cell's own layout extracted by Magic with coupling C, no wiring added." \
        $n [CompText $comp] [mezadd::kit::area $which] [join $parts "; "]]
}

# The Drive section of one cell.
#   name topo vec  the lib/cells.tcl line;  outs  its outputs;  clocked  a domino
#   ours kit       dict load -> corner -> bench result;  which  its kit composition at the drive
proc mezadd::datasheet::DriveSection {name topo vec outs clocked ours kit which} {
    variable drive_corners
    set n [drive_of $name]
    set lim [mezadd::layout::row_limits]
    set groups [dict get [mezadd::netlist::read_sizes $topo] groups]
    lassign [mezadd::netlist::xschem $topo] sim
    set f [open $sim]; set text [read $f]; close $f
    set invs [Inverters [mezadd::netlist::flat_cards $text $topo] [Outputs $topo]]
    set out [list "## Drive" ""]
    lappend out [format "Drive x%d: sized by the loop for %g fF on every output (%d x %g fF, x1's load, the bench's default). Output stages (W of the whole device; one finger holds up to NMOS %.2f / PMOS %.2f um, the template's rows, a wider device is drawn as that many fingers side by side):" \
        $n [drive_load $name] $n $mezadd::sweep::load_default [dict get $lim sg13_lv_nmos] [dict get $lim sg13_lv_pmos]] ""
    lappend out {*}[StageTable $invs $groups $vec $lim] ""
    set what [expr {[llength $outs] > 2 ? "each output's worst delay over any input" \
        : ($clocked ? "ours from CLK rising to SUM and to COUT (a domino), the kit's worst input to SUM and CIN to COUT" \
        : "worst input to SUM and CIN to COUT")}]
    set r0 [dict get $ours [lindex [dict keys $ours] 0] [lindex $drive_corners 0]]
    lappend out "Delay (ps, 50 %-50 %) against the load on every output, at the three drives' sizing loads: $what;\
        the project's bench on the extracted even slice (coupling C), [dict get $r0 slew_ps] ps input ramps, the pattern of the table above."
    lappend out "" {*}[DelayTable $outs $drive_corners $ours $kit] ""
    lappend out [KitSentence $which $n $outs]
    return $out
}

# The kit composition a cell is compared with: the compressor's for a compressor, else the reference.
proc mezadd::datasheet::KitBase {fn} {
    return [expr {$fn eq "comp42" ? "comp42" : $mezadd::kit::reference}]
}

# Bench runs at most par at once (one run folder each, checked). specs: list of dicts
# {key netlist subckt opts}. Returns dict key -> result.
proc mezadd::datasheet::Launch {specs par} {
    if {![llength $specs]} { return {} }
    set jobs [lmap s $specs {mezadd::bench::prepare [dict get $s netlist] [dict get $s subckt] \
        [mezadd::bench::Options {*}[dict get $s opts]]}]
    set dirs [lmap j $jobs {dict get $j dir}]
    if {[llength [lsort -unique $dirs]] != [llength $dirs]} { error "datasheet: two bench runs share a run folder: $dirs" }
    set t0 [clock milliseconds]
    set out [dict create]
    foreach s $specs j [mezadd::bench::launch $jobs $par] { dict set out [dict get $s key] [mezadd::bench::analyse $j] }
    puts [format "\[datasheet\] drive: %d bench runs, %d at once, %.1f s" [llength $specs] $par [expr {([clock milliseconds] - $t0) / 1000.0}]]
    flush stdout
    return $out
}

# The Drive sections' delays: every cell and its kit composition at every drive load and corner.
#   cells  {name topo vec} ...;  R  the sweep's results;  known  dict who -> corner -> result,
#          who {ours NAME} or {kit WHICH}: runs already made (each at its own load_fF), reused
# Returns dict who -> load -> corner -> result, and {which NAME} -> the cell's kit composition.
proc mezadd::datasheet::DriveRuns {cells R known} {
    variable drive_loads; variable drive_corners
    set loads [lmap m $drive_loads {expr {$m * $mezadd::sweep::load_default}}]
    set D [dict create]; set specs {}; set queued {}
    # a run already made: taken when its load is one of the table's
    dict for {who rc} $known {
        dict for {c r} $rc {
            foreach l $loads { if {$c in $drive_corners && abs([dict get $r load_fF] - $l) < 1e-9} { dict set D $who $l $c $r } }
        }
    }
    foreach cell $cells {
        lassign $cell name topo vec
        set res [dict get $R [list $topo [mezadd::sweep::key $vec]]]
        set pex [dict get $res even extracted pex]
        set fn [mezadd::bench::Function [mezadd::bench::subckt_ports $pex ${topo}_even]]
        set which [mezadd::kit::at_drive [KitBase $fn] [drive_of $name]]
        dict set D [list which $name] $which
        set kitnl [mezadd::kit::netlist $which "" extracted]
        foreach {who nl sub tag} [list [list ours $name] $pex ${topo}_even ds_$name \
                                       [list kit $which] $kitnl [lindex [mezadd::kit::Wrapper $which] 1] ds_kit_$which] {
            foreach l $loads {
                foreach c $drive_corners {
                    if {[dict exists $D $who $l $c] || [list $who $l $c] in $queued} continue
                    lappend queued [list $who $l $c]
                    lappend specs [dict create key [list $who $l $c] netlist $nl subckt $sub \
                        opts [list -corner $c -load_fF $l -tag ${tag}_[format %g $l]fF]]
                }
            }
        }
    }
    dict for {k r} [Launch $specs [expr {max(1, [mezadd::bench::nproc] / 2)}]] {
        lassign $k who l c
        dict set D $who $l $c $r
    }
    return $D
}

# Datasheets of the library's cells. Returns the list of files written.
#   outdir  default lib/datasheets;  only  names of lib/cells.tcl to write (default all of them)
proc mezadd::datasheet::all {{outdir ""} {only {}}} {
    if {$outdir eq ""} { set outdir [mezadd::path lib datasheets] }
    file mkdir $outdir
    set cells [mezadd::views::cells]
    if {[llength $only]} {
        set names [lmap c $cells {lindex $c 0}]
        foreach n $only { if {$n ni $names} { error "datasheet: no cell $n in lib/cells.tcl (cells: $names)" } }
        set cells [lmap c $cells {expr {[lindex $c 0] in $only ? $c : [continue]}}]
    }
    set R [mezadd::sweep::run [lmap c $cells {list [lindex $c 1] [lindex $c 2]}] \
        [expr {max(1, [exec nproc] / 2)}]]
    foreach c $cells {
        lassign $c name topo vec
        set res [dict get $R [list $topo [mezadd::sweep::key $vec]]]
        if {[dict exists $res failed]} { error "datasheet: $name {$vec} did not build: [dict get $res failed]" }
    }
    set kit [mezadd::kit::measure {tt ss} "" extracted]
    set known [dict create [list kit $mezadd::kit::reference] [dict get $kit results]]
    set kc ""
    foreach c $cells {
        lassign $c name topo vec
        set res [dict get $R [list $topo [mezadd::sweep::key $vec]]]
        dict set known [list ours $name] [dict get $res sim pex]
        if {$kc eq "" && [mezadd::bench::Function [mezadd::bench::subckt_ports [dict get $res even extracted pex] ${topo}_even]] eq "comp42"} {
            set kc [mezadd::kit::measure {tt ss} comp42 extracted]
            dict set known {kit comp42} [dict get $kc results]
        }
    }
    set D [DriveRuns $cells $R $known]
    set files {}
    foreach c $cells {
        lassign $c name topo vec
        set res [dict get $R [list $topo [mezadd::sweep::key $vec]]]
        set lay [mezadd::layout::build $topo $vec even]
        set pins [lmap p [dict get $lay pins] {lindex $p 0}]
        set fn [mezadd::bench::Function $pins]
        set k $kit; set pair ""; set asites ""
        if {$fn eq "comp42"} {
            set k $kc
            # its two adders apart: the mirror28 slice at the same vector, twice
            set ar [lindex [dict values [mezadd::sweep::run [list [list mirror28 $vec]] 1]] 0]
            set pair [mezadd::bench::run_corners [Pair [dict get $ar even extracted pex] mirror28_even] twofa {tt ss}]
            set asites [dict get $ar sites]
        }
        set which [dict get $D [list which $name]]
        set drive [DriveSection $name $topo $vec [dict get $mezadd::bench::functions $fn outputs] [expr {"CLK" in $pins}] \
            [dict get $D [list ours $name]] [dict get $D [list kit $which]] $which]
        set gds [mezadd::path build views ${name}_even.gds]
        if {[file exists $gds]} {
            mezadd::run [list $mezadd::python [mezadd::path flow render.py] $gds ${name}_even \
                [mezadd::path build views ${name}_even.png] 900]
        }
        set p [file join $outdir $name.md]
        set f [open $p w]; puts -nonewline $f [md $name $topo $vec $res $k $lay $pair $asites $drive]; close $f
        lappend files $p
    }
    return $files
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mezadd::datasheet::all [lindex $::argv 0] [lrange $::argv 1 end]} m]} { puts stderr "datasheet: $m"; exit 2 }
    puts "datasheets: [join $m {, }]"
}
