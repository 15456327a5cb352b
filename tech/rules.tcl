# rules.tcl -- the SG13G2 design-rule numbers the slice generator spaces by (um).
#
# Each value carries the kit's rule name. These are the foundry's rules, not template
# choices; tech/template.tcl derives every slice coordinate from them and the tech LEF.
namespace eval mezadd::rule {
    variable r [dict create \
        grid        0.005 \
        Lmin        0.13 \
        Wmin        0.15 \
        Act.b       0.21 \
        Gat.b       0.18 \
        Gat.c       0.18 \
        Gat.d       0.07 \
        Cnt.a       0.16 \
        Cnt.b       0.18 \
        Cnt.c       0.07 \
        Cnt.d       0.07 \
        Cnt.e       0.14 \
        Cnt.f       0.11 \
        M1.a        0.16 \
        M1.b        0.18 \
        M1.c1       0.05 \
        V1.a        0.19 \
        V1.c        0.01 \
        V1.c1       0.05 \
        M2.a        0.20 \
        M2.b        0.21 \
        M2.c1       0.05 \
        NW.c        0.31 \
        NW.d        0.31 \
        NW.e        0.24 \
        pSD.j       0.30 \
        pSD.jtap    0.33 \
        pSD.d1      0.03 \
    ]
}

# Value of one rule, e.g. [mezadd::rule::get Gat.b].
proc mezadd::rule::get {name} {
    variable r
    if {![dict exists $r $name]} { error "unknown design rule $name" }
    return [dict get $r $name]
}
