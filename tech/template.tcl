# template.tcl -- the one fixed bit-slice template every Mezadd topology obeys.
#
# Numbers come from the kit's tech LEF (routing pitches, widths, offsets), its stdcell
# LEF (CoreSite) and the design rules in rules.tcl. Nothing else in the project
# hard-codes a template coordinate: ask here with [mezadd::template::y NAME],
# [mezadd::template::grid_x K] etc. All values in um, origin at the slice's lower left.
#
# Vertical plan (bit pitch = CoreSite height = 9 Metal1 pitches):
#   VSS rail (Metal1) centred on y=0, ptap strip under it
#   N row: diffusion grows up from nrow_bot; contacts at ncont
#   channel: four Metal1 tracks t1..t4 for gate nets (poly contacts sit on them)
#   P row: diffusion grows down from prow_top; contacts at pcont
#   VDD rail (Metal1) centred on y=H, ntap strip under it, n-well from nwell_bot up
#   carry lanes lb/lt: Metal2, horizontal, inside the rails' span
#   CLK: one Metal3 track reserved in every slice (used by the domino cell)
#   Metal2 pins (A, B, SUM, CIN/COUT) on x = offset + k * Metal2 pitch.

source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] .. flow env.tcl]

namespace eval mezadd::template {
    variable t [dict create]
    namespace export snap
}

# Read PITCH, OFFSET and WIDTH of the routing layers from the tech LEF.
#   path  tech LEF file
# Returns a dict {Metal1 {pitch p offset o width w} ...}.
proc mezadd::template::read_tech_lef {path} {
    set f [open $path]; set text [read $f]; close $f
    set out [dict create]
    foreach layer {Metal1 Metal2 Metal3} {
        if {![regexp "LAYER $layer\\s.*?END $layer" $text body]} {
            error "tech LEF $path has no LAYER $layer"
        }
        foreach key {PITCH OFFSET WIDTH DIRECTION} {
            if {![regexp "\\n\\s*$key\\s+(\\S+)\\s*;" $body -> v]} {
                error "tech LEF $path: $layer has no $key"
            }
            dict set out $layer [string tolower $key] $v
        }
    }
    return $out
}

# Read the SITE size (width height) of CoreSite from the stdcell LEF.
proc mezadd::template::read_site {path} {
    set f [open $path]; set text [read $f]; close $f
    # the SITE block runs from "SITE CoreSite" to "END CoreSite"
    if {![regexp -indices {SITE\s+CoreSite\s} $text at]
        || ![regexp -indices {END\s+CoreSite} $text to]
        || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} \
                 [string range $text [lindex $at 0] [lindex $to 0]] -> w h]} {
        error "stdcell LEF $path has no SITE CoreSite SIZE"
    }
    return [list $w $h]
}

# Round to the manufacturing grid.
proc mezadd::template::snap {v} {
    set g [mezadd::rule::get grid]
    return [expr {round($v / $g) * $g}]
}

# Build the template from the kit files. Called once on load.
proc mezadd::template::init {} {
    variable t
    set lefdir [mezadd::kit_path libs.ref sg13g2_stdcell lef]
    set tech [read_tech_lef [file join $lefdir sg13g2_tech.lef]]
    lassign [read_site [file join $lefdir sg13g2_stdcell.lef]] site_w site_h
    set m1 [dict get $tech Metal1]; set m2 [dict get $tech Metal2]; set m3 [dict get $tech Metal3]
    set R mezadd::rule::get
    dict set t site_w $site_w
    dict set t H $site_h
    dict set t m1_pitch [dict get $m1 pitch]
    dict set t m2_pitch [dict get $m2 pitch]
    dict set t m2_offset [dict get $m2 offset]
    dict set t m3_pitch [dict get $m3 pitch]
    if {abs($site_h / [dict get $m1 pitch] - round($site_h / [dict get $m1 pitch])) > 1e-6} {
        error "CoreSite height $site_h is not a whole number of Metal1 pitches"
    }
    set H $site_h
    # Rails: Metal1, one Metal1 pitch plus a width... the kit's rows use 0.44 um rails centred
    # on the row edge; we take rail width = m1 pitch + 0.02 so the rail covers its track.
    set rail_hw [snap [expr {([dict get $m1 pitch] + 0.02) / 2.0}]]
    dict set t rail_hw $rail_hw
    # Tap strips: diffusion centred on each rail, contacts one per site.
    set tap_hw [snap [expr {[$R Cnt.a] / 2.0 + [$R Cnt.c]}]]
    dict set t tap_hw $tap_hw
    # Rows: FET diffusion keeps the FET-to-tap distance from the tap strips.
    set nrow_bot [snap [expr {$tap_hw + [$R pSD.jtap]}]]
    set prow_top [snap [expr {$H - $tap_hw - [$R pSD.jtap]}]]
    dict set t nrow_bot $nrow_bot
    dict set t prow_top $prow_top
    # Channel tracks: pitch = Metal1 width + spacing, widened so a Via1 landing
    # (V1.a + 2*V1.c wide) keeps M1.b to a plain wire on the next track.
    set vpad_w [expr {[$R V1.a] + 2 * [$R V1.c] + 0.01}]
    set tp [snap [expr {[$R M1.a] / 2.0 + [$R M1.b] + $vpad_w / 2.0}]]
    dict set t track_pitch $tp
    # Four tracks stacked up the channel. The space left for diffusion is shared
    # 1:2 between the N and P rows (the paper's Wp = 2 Wn rule), which fixes t1.
    set pc_half [expr {[$R Cnt.a] / 2.0}]
    set gap [expr {$pc_half + [$R Cnt.e]}]
    set free [expr {$prow_top - $nrow_bot - 3 * $tp - 2 * $gap}]
    set wn_max [expr {floor($free / 3.0 / [$R grid]) * [$R grid]}]
    dict set t t1 [snap [expr {$nrow_bot + $wn_max + $gap}]]
    foreach i {2 3 4} {
        dict set t t$i [snap [expr {[dict get $t t1] + ($i - 1) * $tp}]]
    }
    # Row limits: a poly contact on t1/t4 stays Cnt.e from the diffusion.
    dict set t nrow_topmax [snap [expr {[dict get $t t1] - $gap}]]
    dict set t prow_botmin [snap [expr {[dict get $t t4] + $gap}]]
    # Diffusion contacts sit mid-diffusion, but no closer to the channel than where
    # a Via1 landing on them keeps M1.b to t1/t4.
    set vpad_h [expr {[$R V1.a] + 2 * [$R V1.c1]}]
    dict set t ncont_max [snap [expr {[dict get $t t1] - [$R M1.a] / 2.0 - [$R M1.b] - $vpad_h / 2.0}]]
    dict set t pcont_min [snap [expr {[dict get $t t4] + [$R M1.a] / 2.0 + [$R M1.b] + $vpad_h / 2.0}]]
    # Carry lanes (Metal2, horizontal): half a spacing in from the edge so the
    # mirrored neighbour's lane keeps M2.b.
    dict set t lb [snap [expr {[$R M2.b] / 2.0 + [$R M2.a] / 2.0}]]
    dict set t lt [snap [expr {$H - [$R M2.b] / 2.0 - [$R M2.a] / 2.0}]]
    # n-well: from mid-channel to past the VDD tap (NW.e beyond the ntap strip).
    dict set t nwell_bot [snap [expr {([dict get $t t2] + [dict get $t t3]) / 2.0}]]
    dict set t nwell_top [snap [expr {$H + $tap_hw + [$R NW.e]}]]
    dict set t nwell_x [$R NW.e]
    # pSD over the P row: one rectangle across the whole slice, from the n-well's bottom to
    # pSD.d1 short of the ntap strip (flow/implant.py adds it to the GDS). Magic's own pSD
    # (grown from each P diffusion) recedes at the row ends, so a kit cell abutted to a
    # slice left a pSD notch narrower than pSD.b; with the full-width rectangle the slice
    # meets a neighbour's pSD edge to edge, as the kit's cells meet each other.
    dict set t psd_bot [dict get $t nwell_bot]
    dict set t psd_top [snap [expr {$H - $tap_hw - [$R pSD.d1]}]]
    # CLK: the Metal3 track nearest mid-height, reserved in every slice.
    set mid [expr {$H / 2.0}]
    dict set t clk [snap [expr {round($mid / [dict get $m3 pitch]) * [dict get $m3 pitch]}]]
    # Edge margin for diffusion: half the diffusion spacing.
    dict set t edge [snap [expr {[$R Act.b] / 2.0}]]
    return $t
}

# A named y coordinate: t1..t4, ncont_max, pcont_min, lb, lt, vss (0), vdd (H), clk, ...
proc mezadd::template::y {name} {
    variable t
    switch -- $name {
        vss { return 0.0 }
        vdd { return [dict get $t H] }
    }
    if {![dict exists $t $name]} { error "template has no y coordinate named '$name'" }
    return [dict get $t $name]
}

# Any template value by name.
proc mezadd::template::get {name} {
    variable t
    if {![dict exists $t $name]} { error "template has no value '$name'" }
    return [dict get $t $name]
}

# x of Metal2 grid line k (the tech LEF's Metal2 offset + k pitches).
proc mezadd::template::grid_x {k} {
    variable t
    return [snap [expr {[dict get $t m2_offset] + $k * [dict get $t m2_pitch]}]]
}

# Slice width for a drawn extent: whole CoreSites. Returns {sites width_um}.
proc mezadd::template::fit_width {extent} {
    variable t
    set sw [dict get $t site_w]
    set n [expr {int(ceil($extent / $sw - 1e-9))}]
    return [list $n [snap [expr {$n * $sw}]]]
}

mezadd::template::init
