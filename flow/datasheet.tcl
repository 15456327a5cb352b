# datasheet.tcl -- one-page datasheet per library cell (lib/datasheets/<cell>.md) and a
# picture of its layout (build/views/<cell>_even.png, KLayout with the kit's colours).
# Figures come from the candidate pipeline of the sizing loop (cached by size vector): the
# even slice, extracted, on the project's bench at tt and ss, beside the kit composition.

source [file join [file dirname [info script]] views.tcl]
source [file join [file dirname [info script]] sweep.tcl]
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] liberty.tcl]

namespace eval mezadd::datasheet {}

# Markdown of one library cell.
#   name topo vec  the lib/cells.tcl line;  res  candidate result;  kit  mezadd::kit::measure
#   lay            the even slice (dict of mezadd::layout::build)
#   pair           a compressor's two adders measured apart (a bench result dict per corner), or ""
proc mezadd::datasheet::md {name topo vec res kit lay {pair ""} {adder_sites ""}} {
    set groups [dict get [mezadd::netlist::read_sizes $topo] groups]
    set pins [lmap p [dict get $lay pins] {lindex $p 0}]
    set clocked [expr {"CLK" in $pins}]
    if {[mezadd::bench::Function $pins] eq "comp42"} { return [Compressor $name $topo $vec $res $kit $lay $pair $adder_sites] }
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
proc mezadd::datasheet::Compressor {name topo vec res kit lay pair {adder_sites ""}} {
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

# Datasheets of every library cell. Returns the list of files written.
proc mezadd::datasheet::all {{outdir ""}} {
    if {$outdir eq ""} { set outdir [mezadd::path lib datasheets] }
    file mkdir $outdir
    set cells [mezadd::views::cells]
    set R [mezadd::sweep::run [lmap c $cells {list [lindex $c 1] [lindex $c 2]}] \
        [expr {max(1, [exec nproc] / 2)}]]
    set kit [mezadd::kit::measure {tt ss} "" extracted]
    set files {}
    foreach c $cells {
        lassign $c name topo vec
        set res [dict get $R [list $topo [mezadd::sweep::key $vec]]]
        if {[dict exists $res failed]} { error "datasheet: $name {$vec} did not build: [dict get $res failed]" }
        set lay [mezadd::layout::build $topo $vec even]
        set k $kit; set pair ""; set asites ""
        if {[mezadd::bench::Function [lmap p [dict get $lay pins] {lindex $p 0}]] eq "comp42"} {
            set k [mezadd::kit::measure {tt ss} comp42 extracted]
            # its two adders apart: the mirror28 slice at the same vector, twice
            set ar [lindex [dict values [mezadd::sweep::run [list [list mirror28 $vec]] 1]] 0]
            set pair [mezadd::bench::run_corners [Pair [dict get $ar even extracted pex] mirror28_even] twofa {tt ss}]
            set asites [dict get $ar sites]
        }
        set gds [mezadd::path build views ${name}_even.gds]
        if {[file exists $gds]} {
            mezadd::run [list $mezadd::python [mezadd::path flow render.py] $gds ${name}_even \
                [mezadd::path build views ${name}_even.png] 900]
        }
        set p [file join $outdir $name.md]
        set f [open $p w]; puts -nonewline $f [md $name $topo $vec $res $k $lay $pair $asites]; close $f
        lappend files $p
    }
    return $files
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mezadd::datasheet::all} m]} { puts stderr "datasheet: $m"; exit 2 }
    puts "datasheets: [join $m {, }]"
}
