# template.test -- the slice template is derived from the kit's LEF, not typed in.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]
# damaged copies in this file's own build folder, never in the working folder
::tcltest::configure -tmpdir [file mkdir [mezadd::path build template]][mezadd::path build template]

proc tv {n} { mezadd::template::get $n }
proc close_to {a b} { expr {abs($a - $b) < 1e-6} }

test template-1 {bit pitch is the CoreSite height, nine Metal1 pitches} {
    list [close_to [tv H] 3.78] [close_to [expr {[tv H] / [tv m1_pitch]}] 9]
} {1 1}
test template-2 {site width equals the Metal2 pitch of the tech LEF} {
    list [close_to [tv site_w] 0.48] [close_to [tv m2_pitch] 0.48]
} {1 1}
test template-3 {four channel tracks, rising, at least M1 width + M1 space apart} {
    set ys [lmap t {t1 t2 t3 t4} {mezadd::template::y $t}]
    set ok 1
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < [mezadd::rule::get M1.a] + [mezadd::rule::get M1.b] - 1e-9} { set ok 0 }
    }
    set ok
} 1
test template-4 {rows leave room for a contacted device and meet the tap spacing} {
    list [expr {[tv nrow_topmax] - [tv nrow_bot] >= 0.30}] \
         [expr {[tv prow_top] - [tv prow_botmin] >= 0.30}] \
         [expr {[tv nrow_bot] - [tv tap_hw] >= [mezadd::rule::get pSD.j]}]
} {1 1 1}
test template-5 {keep-out = rail + M2.b; carry lanes on the Metal3 grid, clear of it, mirror images} {
    list [close_to [tv keep_lo] [expr {[tv rail_hw] + [mezadd::rule::get M2.b]}]] \
         [close_to [tv keep_hi] [expr {[tv H] - [tv keep_lo]}]] \
         [expr {[tv cl_lo] - [mezadd::rule::get M2.a] / 2 >= [tv keep_lo] - 1e-9}] \
         [close_to [expr {[tv H] - [tv cl_hi]}] [tv cl_lo]] \
         [close_to [expr {round([tv cl_lo] / [tv m3_pitch]) * [tv m3_pitch]}] [tv cl_lo]]
} {1 1 1 1 1}
# Well, implant, tap and rail edges are the kit's: measured here on sg13g2_inv_1 and
# sg13g2_xor2_1 in the kit's GDS, independently of flow/kitprofile.py.
set kitedges [exec $mezadd::python -c {
import klayout.db as db, sys
ly = db.Layout(); ly.read(sys.argv[1])
for name in ("sg13g2_inv_1", "sg13g2_xor2_1"):
    c = ly.cell(name)
    nw = db.Region(c.begin_shapes_rec(ly.find_layer(31, 0))).bbox()
    ps = db.Region(c.begin_shapes_rec(ly.find_layer(14, 0))).merged()
    up = max(ps.each(), key=lambda p: p.bbox().top).bbox()
    lo = min(ps.each(), key=lambda p: p.bbox().bottom).bbox()
    print(*[round(v * ly.dbu, 3) for v in (nw.bottom, nw.top, -nw.left, up.bottom, up.top, -up.left, lo.top)])
} [mezadd::kit_path libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]]
foreach line [split $kitedges \n] name {inv_1 xor2_1} {
    test template-10-$name "NWell, pSD and tap-pSD edges equal the kit's $name" {
        lmap v $line k {nwell_bot nwell_top nwell_x psd_bot psd_top psd_x ptap_psd_hw} { close_to $v [tv $k] }
    } {1 1 1 1 1 1 1}
}
test template-6 {CLK track is on the Metal3 grid} {
    close_to [expr {round([tv clk] / [tv m3_pitch]) * [tv m3_pitch]}] [tv clk]
} 1
test template-7 {Metal2 grid lines are multiples of the LEF pitch} {
    lmap k {0 1 7} {mezadd::template::grid_x $k}
} {0.0 0.48 3.36}
test template-8 {fit_width rounds up to whole sites} {
    list [mezadd::template::fit_width 7.68] [mezadd::template::fit_width 7.6801]
} {{16 7.68} {17 8.16}}
test template-9 {a tech LEF without Metal2 is refused, naming the file} -setup {
    set d [makeDirectory lefcase]
    set src [mezadd::kit_path libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set f [open $src]; set text [read $f]; close $f
    regsub -all {LAYER Metal2} $text {LAYER MetalX} text
    set bad [file join $d bad_tech.lef]
    set f [open $bad w]; puts $f $text; close $f
} -body {
    mezadd::template::read_tech_lef $bad
} -returnCodes error -match glob -result "*bad_tech.lef has no LAYER Metal2*"

cleanupTests
