# magic.tcl -- paint a slice built by flow/layout.tcl in Magic, write .mag and GDS,
# run Magic's own DRC, and extract (devices only, with C, with R+C).
#
# Magic runs in batch with the kit's magicrc; every script is written to the cell's
# build folder first so a failure can be replayed by hand.

source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval mezadd::magic {
    # paint order: later layers compose over earlier ones (poly then fet, etc.)
    variable order {nwell psd nsd poly ndiff pdiff nfet pfet ndc pdc psc nsc pc metal1 via1 metal2 via2 metal3}
}

# Run a Magic batch script in dir; returns the log text. Raises on a crash.
#   dir   working folder (build/<cell>/...)
#   name  script name without .tcl
#   body  script text (without the final quit)
proc mezadd::magic::batch {dir name body} {
    set script [file join $dir $name.tcl]
    set f [open $script w]; puts $f $body; puts $f "quit -noprompt"; close $f
    set rc [mezadd::kit_path libs.tech magic ihp-sg13g2.magicrc]
    lassign [mezadd::run [list magic -dnull -noconsole -rcfile $rc $script] \
        [file join $dir $name.log] $dir] code log
    if {$code != 0 || [regexp {(?n)^Error|couldn't|can't read|invalid command} $log]} {
        error "magic $name failed in $dir (exit $code): see [file join $dir $name.log]"
    }
    return $log
}

# Magic commands that paint one slice.
#   layout  dict from mezadd::layout::build
#   name    cell name to create
proc mezadd::magic::paint_script {layout name} {
    variable order
    set out [list "drc off" "load $name -silent" "box 0 0 0 0"]
    set byl [dict create]
    foreach r [dict get $layout rects] { dict lappend byl [lindex $r 0] [lrange $r 1 end] }
    foreach layer [dict keys $byl] {
        if {$layer ni $order} { error "layout uses unknown layer $layer" }
    }
    foreach layer $order {
        if {![dict exists $byl $layer]} { continue }
        foreach r [dict get $byl $layer] {
            lassign $r x0 y0 x1 y1
            lappend out [format "box %.3fum %.3fum %.3fum %.3fum; paint %s" $x0 $y0 $x1 $y1 $layer]
        }
    }
    # pins: signal pins in schematic order, then the rails
    set W [dict get $layout width]; set H [mezadd::template::get H]
    set rh [mezadd::template::get rail_hw]
    set pins [dict get $layout pins]
    lappend pins [list VDD inout metal1 0 [expr {$H - $rh}] $W [expr {$H + $rh}]]
    lappend pins [list VSS inout metal1 0 [expr {-$rh}] $W $rh]
    set idx 0
    foreach p $pins {
        lassign $p pname class layer x0 y0 x1 y1
        incr idx
        lappend out [format "box %.3fum %.3fum %.3fum %.3fum" $x0 $y0 $x1 $y1]
        lappend out "label $pname FreeSans 0.1um 0 0 0 c $layer"
        lappend out "port make $idx"
        set use [expr {$pname eq "VDD" ? "power" : $pname eq "VSS" ? "ground" : "signal"}]
        lappend out "port class $class" "port use $use"
    }
    lappend out [format {property FIXED_BBOX "0 0 %.3f %.3f"} $W $H]
    lappend out "property LEFclass CORE" "property LEFsite CoreSite" {property LEFsymmetry "X Y"}
    return [join $out \n]
}

# Paint, save .mag and GDS (pSD completed by flow/implant.py), run Magic's full DRC.
#   layout  dict from mezadd::layout::build;  dir  output folder;  name  cell name
# Returns dict mag gds drc_count drc_log.
proc mezadd::magic::write_cell {layout dir name} {
    file mkdir $dir
    foreach ext {mag gds ext} { file delete -force [file join $dir $name.$ext] }
    set body [paint_script $layout $name]
    append body "\nsave $name\ngds write $name.gds\n"
    append body [drc_script]
    set log [batch $dir paint_$name $body]
    set gds [file join $dir $name.gds]
    if {![file exists $gds]} { error "magic wrote no $gds (log [file join $dir paint_$name.log])" }
    lassign [mezadd::run [list $mezadd::python [mezadd::path flow implant.py] $gds $name {*}[implants $layout]]] code out
    if {$code != 0} { error "flow/implant.py failed on $gds: $out" }
    return [dict create mag [file join $dir $name.mag] gds [file join $dir $name.gds] \
        drc_count [drc_count $log] drc_log [file join $dir paint_$name.log]]
}

# The full-width pSD rectangles of a slice (x0 y0 x1 y1 ...): over the P row and over the VSS
# tap, psd_x past both sides, as the kit's cells draw them.
proc mezadd::magic::implants {layout} {
    set T mezadd::template::get
    set W [dict get $layout width]; set x [$T psd_x]
    return [list [expr {-$x}] [$T psd_bot] [expr {$W + $x}] [$T psd_top] \
                 [expr {-$x}] [expr {-[$T ptap_psd_hw]}] [expr {$W + $x}] [$T ptap_psd_hw]]
}

# Magic DRC commands; the count is printed on a MEZADD_DRC line, errors on MEZADD_WHY.
proc mezadd::magic::drc_script {} {
    return {
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set mezadd_n [drc list count total]
puts "MEZADD_DRC $mezadd_n"
foreach {why boxes} [drc listall why] { puts "MEZADD_WHY [llength $boxes] $why" }
}
}

# DRC count from a Magic log: Magic counts error tiles, not violations (one spacing error can
# count 2; the toolchain notes, "The toolchain on these machines", section "Magic").
proc mezadd::magic::drc_count {log} {
    if {![regexp {MEZADD_DRC (\d+)} $log -> n]} {
        if {[regexp {MEZADD_DRC\s*$} $log] || [regexp {MEZADD_DRC \{\}} $log]} { return 0 }
        error "magic DRC printed no count"
    }
    return $n
}

# Run Magic DRC on a GDS file (e.g. an array or a damaged copy).
proc mezadd::magic::drc_gds {gds top dir} {
    file mkdir $dir
    set body "drc off\ngds read [file normalize $gds]\nload $top\n[drc_script]"
    set log [batch $dir drc_$top $body]
    return [drc_count $log]
}

# Extract a saved cell three ways, each into its own netlist:
#   <name>_lvs.spice  devices only (for netgen)
#   <name>_pex.spice  devices + parasitic C, coupling included (cthresh 0)
#   <name>_rc.spice   devices + R + C (extresist), where Magic manages it
#   dir  folder holding <name>.mag
# Returns a dict lvs pex rc (rc is "" when extresist produced nothing usable).
proc mezadd::magic::extract {dir name} {
    foreach s {lvs pex rc} { file delete -force [file join $dir ${name}_$s.spice] }
    set body [string map [list @N@ $name] {
load @N@
select top cell
extract all
ext2spice lvs
ext2spice -o @N@_lvs.spice
ext2spice cthresh 0
ext2spice -o @N@_pex.spice
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o @N@_rc.spice
}]
    batch $dir extract_$name $body
    set out [dict create]
    foreach s {lvs pex rc} {
        set p [file join $dir ${name}_$s.spice]
        if {![file exists $p] || [file size $p] == 0} {
            if {$s eq "rc"} { dict set out rc ""; continue }
            error "magic extraction wrote no $p"
        }
        dict set out $s $p
    }
    return $out
}

# Extraction of a GDS top cell (a damaged copy, a stack), hierarchical, its labels made ports.
#   gds, top  layout;  dir  work folder
#   kind      lvs (devices only, for netgen) or pex (with coupling C, for simulation)
# Returns the netlist path.
proc mezadd::magic::extract_gds {gds top dir {kind lvs}} {
    if {$kind ni {lvs pex}} { error "extract_gds: kind must be lvs or pex, not '$kind'" }
    file mkdir $dir
    set out [file join $dir ${top}_$kind.spice]
    file delete -force $out
    set cth [expr {$kind eq "pex" ? "ext2spice cthresh 0" : ""}]
    batch $dir extract_${kind}_$top [string map [list @G@ [file normalize $gds] @T@ $top @K@ $kind @C@ $cth] {
drc off
gds read @G@
load @T@
select top cell
port makeall
extract all
ext2spice lvs
@C@
ext2spice -o @T@_@K@.spice
}]
    if {![file exists $out]} { error "magic wrote no extraction of $top from $gds" }
    return $out
}
