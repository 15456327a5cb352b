# kit.tcl -- the kit composition every Mezadd cell is compared against (the nearest sg13g2_stdcell
# composition: XOR2 cells plus majority logic).
#
# The kit (ihp-sg13g2, sg13g2_stdcell) has no full-adder cell. Its smallest composition is
#   SUM  = XOR2(XOR2(A,B), CIN)                     2 x sg13g2_xor2_1
#   COUT = INV(A22OI(A1=A, A2=B, B1=CIN, B2=A^B))    sg13g2_a22oi_1 + sg13g2_inv_1
#        = A.B + CIN.(A^B) = majority(A, B, CIN)
# (alternative, for the record: 2 x sg13g2_xor2_1 + sg13g2_mux2_1 with COUT = S ? A1 : A0,
#  S = A^B, A0 = A, A1 = CIN).
#
#   mezadd::kit::composition ?which?   -> the composition as data (the one place it is written);
#                                         comp42: the 4:2 compressor's, two reference compositions
#   mezadd::kit::cell_size cell        -> {w h} of a kit cell from the kit's stdcell LEF (um)
#   mezadd::kit::area ?which?          -> area of a composition, sum of its cells' LEF SIZE (um^2)
#   mezadd::kit::liberty_function cell pin ?lib?  -> the pin's `function` string in the kit's Liberty
#   mezadd::kit::truth ?comp?          -> {row {SUM COUT}} over the 8 rows, evaluated from the Liberty
#                                         functions of the composition's cells (no simulation)
#   mezadd::kit::kit_ports cell        -> port list of the cell's .subckt line in the kit's SPICE
#   mezadd::kit::netlist ?which? ?file?  -> writes build/kit/kitfa.spice (subckt kitfa), returns its path
#   mezadd::kit::extracted_cell cell  -> Magic extraction (coupling C) of a kit cell from the kit's GDS
#   mezadd::kit::measure ?corners? ?which? ?source?  -> dict: area_um2, netlist, subckt, source, results
#                                         (corner -> bench result dict of mezadd::bench::run_corners,
#                                         bench defaults); source spice (pre-layout) | extracted
#   mezadd::kit::inverter n            -> the kit's inverter of drive xN (drive_inverter), refused by
#                                         name when the kit's stdcell LEF or SPICE lacks it
#   mezadd::kit::substitute comp from to  -> the composition with every `from` cell made `to`
#   mezadd::kit::at_drive which n      -> name of composition `which` at drive xN: its output
#                                         inverters (drive_cell) made the kit's inverter of xN
#
# Everything kit-side (LEF, Liberty, SPICE) is read from $PDK_ROOT/ihp-sg13g2 at run time; nothing
# of the kit is copied into the repository. The wrapper .include's the kit SPICE file by its path.

source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] magic.tcl]

namespace eval mezadd::kit {
    # The compositions. Each: list of instances {name kit-cell {pin net ...}}; the wrapper's
    # ports are always A B CIN SUM COUT VDD VSS (what the bench instantiates by name); VDD/VSS of
    # every instance go to the wrapper's VDD/VSS. Internal nets: p = A^B, coutb = !COUT.
    variable compositions {
        a22oi {
            {X1 sg13g2_xor2_1  {A A B B X p}}
            {X2 sg13g2_xor2_1  {A p B CIN X SUM}}
            {X3 sg13g2_a22oi_1 {A1 A A2 B B1 CIN B2 p Y coutb}}
            {X4 sg13g2_inv_1   {A coutb Y COUT}}
        }
        mux2 {
            {X1 sg13g2_xor2_1  {A A B B X p}}
            {X2 sg13g2_xor2_1  {A p B CIN X SUM}}
            {X3 sg13g2_mux2_1  {A0 A A1 CIN S p X COUT}}
        }
        comp42 {
            {X1 sg13g2_xor2_1  {A X1 B X2 X p1}}
            {X2 sg13g2_xor2_1  {A p1 B X3 X s1}}
            {X3 sg13g2_a22oi_1 {A1 X1 A2 X2 B1 X3 B2 p1 Y cb1}}
            {X4 sg13g2_inv_1   {A cb1 Y COUT}}
            {X5 sg13g2_xor2_1  {A s1 B X4 X p2}}
            {X6 sg13g2_xor2_1  {A p2 B CIN X SUM}}
            {X7 sg13g2_a22oi_1 {A1 s1 A2 X4 B1 CIN B2 p2 Y cb2}}
            {X8 sg13g2_inv_1   {A cb2 Y CARRY}}
        }
    }
    # a composition's wrapper, when not the full adder's (ports, subckt): the 4:2 compressor is
    # two of the reference compositions, X1 + X2 + X3 -> s1, COUT and s1 + X4 + CIN -> SUM, CARRY
    variable wrappers {
        comp42 {{X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS} kitc42}
    }
    # the smallest one: the reference
    variable reference a22oi
    # A composition at a drive xN (a library cell's datasheet, flow/datasheet.tcl): its output
    # inverters, the instances of drive_cell, become the kit's inverter of that drive, the name
    # drive_inverter with N (sg13g2_inv_2 for x2); the kit has no such cell for some N (no inv_3),
    # and such a drive is refused by name. The other cells (XOR2, A22OI) stay as they are.
    variable drive_cell sg13g2_inv_1
    variable drive_inverter sg13g2_inv_%d
    variable ports {A B CIN SUM COUT VDD VSS}
    variable subckt kitfa
    # the kit's files (relative to $PDK_ROOT/ihp-sg13g2)
    variable lef     {libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef}
    variable spice   {libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice}
    variable liberty {libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib}
}

# The composition as data.
#   which  a22oi (default, the reference) | mux2 (alternative, for the record)
# Returns the list of instances {name kit-cell {pin net ...}}.
proc mezadd::kit::composition {{which ""}} {
    variable compositions; variable reference
    if {$which eq ""} { set which $reference }
    if {![dict exists $compositions $which]} {
        error "unknown kit composition \"$which\": known [dict keys $compositions]"
    }
    return [dict get $compositions $which]
}

# Kit cells of a composition, in instance order (duplicates kept).
proc mezadd::kit::cells {comp} {
    return [lmap i $comp {lindex $i 1}]
}

# {w h} in um of a kit cell, from `SIZE w BY h` of its MACRO in the kit's stdcell LEF.
#   cell  kit cell name, e.g. sg13g2_xor2_1
proc mezadd::kit::cell_size {cell} {
    variable lef; variable LefCache
    if {![info exists LefCache]} {
        set f [open [mezadd::kit_path {*}$lef] r]; set txt [read $f]; close $f
        set LefCache [dict create]
        set cur ""
        foreach l [split $txt \n] {
            if {[regexp {^\s*MACRO\s+(\S+)} $l -> m]} { set cur $m; continue }
            if {$cur ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $l -> w h]} {
                dict set LefCache $cur [list $w $h]; set cur ""
            }
            if {[regexp {^\s*END\s+(\S+)} $l -> e] && $e eq $cur} { set cur "" }
        }
    }
    if {![dict exists $LefCache $cell]} { error "kit LEF has no MACRO $cell with a SIZE" }
    return [dict get $LefCache $cell]
}

# Area in um^2 of a composition: sum over its instances of w x h from the kit LEF.
#   which  as for `composition`
proc mezadd::kit::area {{which ""}} {
    set a 0.0
    foreach c [cells [composition $which]] {
        lassign [cell_size $c] w h
        set a [expr {$a + $w*$h}]
    }
    return [format %.4f $a]
}

# `function` string of an output pin of a kit cell in the kit's Liberty (typ by default).
#   cell  kit cell;  pin  output pin;  lib  path of another Liberty file (optional)
proc mezadd::kit::liberty_function {cell pin {lib ""}} {
    variable liberty; variable LibCache
    if {$lib eq ""} { set lib [mezadd::kit_path {*}$liberty] }
    if {![info exists LibCache($lib)]} {
        set f [open $lib r]; set LibCache($lib) [read $f]; close $f
    }
    set txt $LibCache($lib)
    set s [string first "cell ($cell)" $txt]
    if {$s < 0} { set s [string first "cell (\"$cell\")" $txt] }
    if {$s < 0} { error "kit Liberty $lib has no cell $cell" }
    set e [string first "\n  cell (" $txt [expr {$s + 1}]]
    if {$e < 0} { set e [string length $txt] }
    set body [string range $txt $s $e]
    # the pin's own block: from its `pin (...)` to the next `pin (` (or the cell's end)
    if {![regexp -indices "pin \\(\"?$pin\"?\\)" $body m]} {
        error "kit Liberty: cell $cell has no pin $pin"
    }
    set pe [string first "pin (" $body [expr {[lindex $m 1] + 1}]]
    if {$pe < 0} { set pe end }
    set pb [string range $body [lindex $m 0] $pe]
    if {![regexp {function\s*:\s*"([^"]+)"} $pb -> fn]} {
        error "kit Liberty: cell $cell has no function on pin $pin"
    }
    return $fn
}

# Output pin of a kit cell (the pin with a Liberty function among the instance's pins).
proc mezadd::kit::OutPin {cell pins} {
    foreach p $pins {
        if {![catch {liberty_function $cell $p}]} { return $p }
    }
    error "kit cell $cell: none of $pins has a Liberty function"
}

# Truth table of a composition from the Liberty functions of its cells (Liberty syntax: ! * + ^).
#   comp  instance list (default: the reference composition); may be a damaged copy
# Returns a dict "A B CIN" -> {SUM COUT} for the 8 rows.
proc mezadd::kit::truth {{comp ""}} {
    if {$comp eq ""} { set comp [composition] }
    # each instance: output net and a Tcl expr over nets
    set gates {}
    foreach inst $comp {
        lassign $inst name cell conns
        set op [OutPin $cell [dict keys $conns]]
        set fn [liberty_function $cell $op]
        set ex [string map {* " && " + " || "} $fn]
        # pin names -> net variables (longest first so A1 is not read as A)
        foreach p [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $conns]] {
            if {$p eq $op} continue
            regsub -all "\\m$p\\M" $ex "\$N([dict get $conns $p])" ex
        }
        lappend gates [list [dict get $conns $op] $ex]
    }
    set tt [dict create]
    foreach r {0 1 2 3 4 5 6 7} {
        array unset N
        set N(A) [expr {($r>>2)&1}]; set N(B) [expr {($r>>1)&1}]; set N(CIN) [expr {$r&1}]
        # evaluate in dependency order (a few passes; the compositions are tiny)
        for {set pass 0} {$pass < [llength $gates]} {incr pass} {
            foreach g $gates {
                lassign $g out ex
                if {![catch {expr $ex} v]} { set N($out) [expr {$v ? 1 : 0}] }
            }
        }
        foreach o {SUM COUT} { if {![info exists N($o)]} { set N($o) x } }
        dict set tt "$N(A) $N(B) $N(CIN)" [list $N(SUM) $N(COUT)]
    }
    return $tt
}

# Port list of a kit cell's .subckt line in the kit's SPICE (read, never assumed).
proc mezadd::kit::kit_ports {cell} {
    variable spice
    return [mezadd::bench::subckt_ports [mezadd::kit_path {*}$spice] $cell]
}

# Magic extraction (coupling C, the cells' own layout read from the kit's GDS at run time) of
# one kit cell, into build/kit/extracted/p<pid>/. Returns the netlist path (subckt named as the cell).
proc mezadd::kit::extracted_cell {cell} {
    variable cache
    if {[info exists cache(x,$cell)]} { return $cache(x,$cell) }
    set gds [mezadd::kit_path libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    # a folder of this process's own: processes of one run extract the same cells side by side
    set n [mezadd::magic::extract_gds $gds $cell [mezadd::build_dir kit extracted p[pid]] pex]
    set cache(x,$cell) $n
    return $n
}

# Write the wrapper netlist.
#   which   composition (default the reference)
#   file    output path (default build/kit/kitfa.spice, kitfa_x.spice for the extracted source,
#           or kitfa_<which>... for another composition)
#   source  spice (the kit's pre-layout netlists, default) | extracted (extracted_cell: the
#           like-for-like path of our own cells; no wiring between the cells is added)
# The wrapper is `.subckt kitfa A B CIN SUM COUT VDD VSS`; each instance's nodes follow the port
# order of its .subckt line (matched by name); power pins (VDD, VSS) go to the wrapper's rails.
# Returns the path.
proc mezadd::kit::netlist {{which ""} {file ""} {source spice}} {
    variable spice; variable reference
    if {$which eq ""} { set which $reference }
    if {$source ni {spice extracted}} { error "kit netlist source must be spice or extracted, not '$source'" }
    set comp [composition $which]
    lassign [Wrapper $which] ports subckt
    if {$file eq ""} {
        set file [file join [mezadd::build_dir kit] \
            [expr {$which eq $reference ? "kitfa" : "kitfa_$which"}][expr {$source eq "extracted" ? "_x" : ""}].spice]
    }
    if {$source eq "spice"} {
        set kitspice [mezadd::kit_path {*}$spice]
        set t "* kitfa: the kit's nearest full adder ($which composition), cells from\n* $kitspice\n"
        append t ".include $kitspice\n"
    } else {
        set t "* kitfa: the kit's nearest full adder ($which composition), cells extracted by Magic\n* (coupling C) from the kit's GDS\n"
        foreach c [lsort -unique [cells $comp]] { append t ".include [extracted_cell $c]\n" }
    }
    append t ".subckt $subckt $ports\n"
    foreach inst $comp {
        lassign $inst name cell conns
        set kp [expr {$source eq "spice" ? [kit_ports $cell] : [mezadd::bench::subckt_ports [extracted_cell $cell] $cell]}]
        set need [lsort [concat [dict keys $conns] VDD VSS]]
        if {[lsort $kp] ne $need} {
            error "kit cell $cell ($source): .subckt ports are {$kp}, the composition connects {$need}"
        }
        set nodes [lmap p $kp {
            expr {$p in {VDD VSS} ? $p : [dict get $conns $p]}
        }]
        append t "$name $nodes $cell\n"
    }
    append t ".ends $subckt\n"
    # build/kit is shared by every process of a run: renamed into place whole
    return [mezadd::write_atomic $file $t]
}

# The wrapper of a composition: {ports subckt}.
proc mezadd::kit::Wrapper {which} {
    variable wrappers; variable ports; variable subckt
    if {[dict exists $wrappers $which]} { return [dict get $wrappers $which] }
    return [list $ports $subckt]
}

# Run the project's one bench (mezadd::bench::run_corners) on the wrapper.
#   corners  list of bench corners (default tt ss)
#   which    composition (default the reference)
#   source   spice (the kit's netlists) or extracted (Magic on the kit's GDS)
#   bench_opts  bench options (default none: the bench's defaults), e.g. {-load_fF 40}
# The bench raises when ngspice fails (e.g. the kit netlist does not load).
# Returns dict: composition, area_um2, netlist, subckt, results (corner -> bench result dict).
proc mezadd::kit::measure {{corners {tt ss}} {which ""} {source spice} {bench_opts {}}} {
    variable reference
    if {$which eq ""} { set which $reference }
    set subckt [lindex [Wrapper $which] 1]
    set nl [netlist $which "" $source]
    set res [mezadd::bench::run_corners $nl $subckt $corners {*}$bench_opts]
    return [dict create composition $which area_um2 [area $which] netlist $nl subckt $subckt results $res source $source]
}

# The kit's inverter of drive xN: drive_inverter with N, present in the kit's stdcell LEF and SPICE.
#   n  the drive (a positive whole number)
proc mezadd::kit::inverter {n} {
    variable drive_inverter
    if {![string is integer -strict $n] || $n < 1} { error "drive x$n: a drive is a positive whole number" }
    set cell [format $drive_inverter $n]
    if {[catch {cell_size $cell}]} {
        error "drive x$n: the kit has no inverter $cell (no MACRO $cell in its stdcell LEF)"
    }
    if {[catch {kit_ports $cell}]} {
        error "drive x$n: the kit has no inverter $cell (no .subckt $cell in its stdcell SPICE)"
    }
    return $cell
}

# A composition with every instance of kit cell `from` made kit cell `to` (names and nets kept).
#   comp  instance list {name kit-cell {pin net ...}} ...
proc mezadd::kit::substitute {comp from to} {
    return [lmap i $comp {
        lassign $i name cell conns
        list $name [expr {$cell eq $from ? $to : $cell}] $conns
    }]
}

# Composition `which` at drive xN: its drive_cell instances made the kit's inverter of xN. The
# result is registered (compositions, and wrappers when `which` has one) as <which>_<inverter>,
# so area, netlist and measure take it by name; at the drive of drive_cell it is `which` itself.
#   which  a composition with drive_cell in it (default the reference);  n  the drive
# Returns the composition's name.
proc mezadd::kit::at_drive {which n} {
    variable compositions; variable wrappers; variable drive_cell; variable reference
    if {$which eq ""} { set which $reference }
    set comp [composition $which]
    set inv [inverter $n]
    if {$drive_cell ni [cells $comp]} {
        error "kit composition $which has no $drive_cell to make $inv (drive x$n)"
    }
    if {$inv eq $drive_cell} { return $which }
    set name ${which}_$inv
    dict set compositions $name [substitute $comp $drive_cell $inv]
    if {[dict exists $wrappers $which]} { dict set wrappers $name [dict get $wrappers $which] }
    return $name
}
