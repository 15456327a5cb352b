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
#   rails, taps, n-well and pSD edges are the kit cells' own (read from its GDS)
#   keep-out: no metal but the rails within M2.b of the rails' span (keep_lo, keep_hi)
#   carry lanes cl_lo/cl_hi: Metal3, horizontal, the first tracks clear of the keep-out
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

# The kit's row profile (flow/kitprofile.py on the kit's stdcell GDS), cached in
# build/kit/profile.tcl until the GDS or the script changes. Every process reads the same
# cache: it is written under a temporary name and renamed into place. Returns a dict (um).
proc mezadd::template::kit_profile {} {
    set gds [mezadd::kit_path libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set py [file join $mezadd::root flow kitprofile.py]
    set cache [file join $mezadd::root build kit profile.tcl]
    if {![file exists $cache] || [file mtime $cache] < [file mtime $gds] || [file mtime $cache] < [file mtime $py]} {
        file mkdir [file dirname $cache]
        set tmp $cache.tmp[pid]
        if {[catch {exec $mezadd::python $py $gds $tmp 2>@1} msg]} {
            file delete $tmp
            error "template: reading the kit's row profile failed (flow/kitprofile.py): $msg"
        }
        file rename -force $tmp $cache
    }
    set f [open $cache]; set lines [split [read $f] \n]; close $f
    set out [dict create]
    foreach l $lines {
        if {[regexp {^(\w+)\s+([-0-9.eE]+)} $l -> k v]} { dict set out $k $v }
    }
    return $out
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
    # Rails, taps, well and implant edges: the kit's own cells' (flow/kitprofile.py reads them
    # from the kit's stdcell GDS), so that any kit cell abuts a slice as it abuts its own kind.
    set kp [kit_profile]
    foreach k {rail_hw tap_hw nwell_top nwell_x ptap_psd_hw psd_x} { dict set t $k [dict get $kp $k] }
    set rail_hw [dict get $kp rail_hw]
    set tap_hw [dict get $kp tap_hw]
    if {$tap_hw < [$R Cnt.a] / 2.0 + [$R Cnt.c] - 1e-9} { error "kit tap strip (half height $tap_hw) cannot hold a contact" }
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
    # Keep-out: no metal of ours but the rails within M2.b of the rails' span, so a power grid
    # may drop a via stack (Metal2..Metal5 pads the rail's height) anywhere on a rail.
    dict set t keep_lo [snap [expr {$rail_hw + [$R M2.b]}]]
    dict set t keep_hi [snap [expr {$H - $rail_hw - [$R M2.b]}]]
    # Carry lanes: the lowest Metal3 track clear of the keep-out, and its mirror image (the
    # slice height is a whole number of Metal3 pitches, so both are on the grid). CIN/COUT
    # stubs on the carry track join the cell through them (flow/layout.tcl CarryRoutes).
    set p3 [dict get $m3 pitch]
    set k [expr {int(ceil(([dict get $t keep_lo] + [$R M2.a] / 2.0) / $p3 - 1e-9))}]
    dict set t cl_lo [snap [expr {$k * $p3}]]
    dict set t cl_hi [snap [expr {$H - $k * $p3}]]
    if {abs($H / $p3 - round($H / $p3)) > 1e-6} { error "CoreSite height $H is not a whole number of Metal3 pitches" }
    # n-well and pSD over the P row: the kit's (NWell from nwell_bot to nwell_top, nwell_x past
    # each side; pSD from psd_bot to psd_top, psd_x past each side, and ptap_psd_hw about the
    # VSS tap), added as full-width rectangles (flow/implant.py adds the pSD ones to the GDS:
    # Magic grows pSD from each P diffusion and recedes at the row ends).
    foreach k {nwell_bot psd_bot psd_top} { dict set t $k [dict get $kp $k] }
    if {[dict get $t nrow_topmax] + [$R NW.d] > [dict get $t nwell_bot] + 1e-9} {
        error "template: the N row (top [dict get $t nrow_topmax]) comes within NW.d of the kit's NWell ([dict get $t nwell_bot])"
    }
    if {[dict get $t prow_botmin] - [$R NW.c] < [dict get $t nwell_bot] - 1e-9} {
        error "template: the P row (bottom [dict get $t prow_botmin]) is not NW.c inside the kit's NWell ([dict get $t nwell_bot])"
    }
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
