# abut.test -- every library macro abuts the kit's own cells in a row: for each macro, a GDS with
# two rows sharing the VDD rail (the upper row flipped in Y, as a placer builds them), in each
# row kit cells butted to both sides of the macro (sg13g2_inv_1, sg13g2_decap_4, sg13g2_nand2_1,
# sg13g2_fill_1, sg13g2_dfrbpq_1), passes the kit's run_drc.py (full set, no density) with zero
# items in the lyrdb.
# Planted fault: the same rows with the macro's full-width pSD rectangle (flow/implant.py)
# removed again - Magic's own pSD recedes at the row ends - must fail pSD.b.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow views.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow drc.tcl]

set dir [mezadd::build_dir abut]
set macros [mezadd::views::build [file join $dir views]]
set kitgds [mezadd::kit_path libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set neighbours {sg13g2_inv_1 sg13g2_decap_4 sg13g2_nand2_1 sg13g2_fill_1 sg13g2_dfrbpq_1}

# Write the two-row GDS around one macro; strip 1 removes the macro's pSD rectangle.
proc rows_gds {macro gds out strip} {
    set py [file join [file dirname $out] [file rootname [file tail $out]].py]
    set f [open $py w]
    puts $f [string map [list @KIT@ $::kitgds @GDS@ $gds @M@ $macro @OUT@ $out @N@ $::neighbours @STRIP@ $strip \
        @Y0@ [mezadd::template::get psd_bot] @Y1@ [mezadd::template::get psd_top] @H@ [mezadd::template::get H]] {
import klayout.db as db
ly = db.Layout()
ly.read("@KIT@")
m = db.Layout(); m.read("@GDS@")
mc = ly.create_cell("@M@")
mc.copy_tree(m.cell("@M@"))
if @STRIP@:
    li = ly.layer(14, 0)
    for s in list(mc.shapes(li).each()):
        b = s.dbox
        if abs(b.bottom - @Y0@) < 1e-6 and abs(b.top - @Y1@) < 1e-6 and b.left == 0:
            mc.shapes(li).erase(s)
top = ly.create_cell("abut_@M@")
H = int(round(@H@ / ly.dbu))
def width(c):
    return c.bbox_per_layer(ly.layer(189, 4)).width()
names = "@N@".split()
for row, trans in ((0, lambda x: db.Trans(db.Trans.R0, x, 0)), (1, lambda x: db.Trans(db.Trans.M0, x, 2 * H))):
    x = 0
    for n in names[:3] + ["@M@"] + names[3:] + ["@M@"] + names[:1]:
        c = ly.cell(n)
        top.insert(db.CellInstArray(c.cell_index(), trans(x)))
        x += width(c)
keep = set([top.cell_index()]) | set(top.called_cells())
ly.delete_cells([c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep])
ly.write("@OUT@")
}]
    close $f
    lassign [mezadd::run [list $mezadd::python $py]] code log
    if {$code != 0} { error "abut.test: building $out failed: $log" }
    return $out
}

foreach m [dict keys $macros] {
    set gds [rows_gds $m [dict get $macros $m gds] [file join $dir abut_$m.gds] 0]
    set d [mezadd::drc::klayout $gds abut_$m [file join $dir drc_$m]]
    test abut-$m "$m between kit cells in two rows sharing VDD (upper row flipped): zero run_drc.py items" {
        list [dict get $d errors] [dict get $d by_rule]
    } {0 {}}
}

set m0 [lindex [dict keys $macros] 0]
set bad [rows_gds $m0 [dict get $macros $m0 gds] [file join $dir abut_bad_$m0.gds] 1]
set d [mezadd::drc::klayout $bad abut_$m0 [file join $dir drc_bad_$m0]]
test abut-fault "planted fault: $m0 without its full-width pSD rectangle fails pSD.b beside the kit cells" {
    expr {[dict exists $d by_rule pSD.b] && [dict get $d by_rule pSD.b] > 0}
} 1
cleanupTests
