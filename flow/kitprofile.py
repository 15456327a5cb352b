# kitprofile.py -- the kit's row profile, read from its own standard cells' GDS: where the
# NWell, the implants, the taps and the rails of sg13g2_stdcell cells lie, so that the slice
# template (tech/template.tcl) draws its wells and implants exactly where a neighbour's are.
#
#   python kitprofile.py STDCELL.gds OUT.tcl
#
# For each quantity the value most kit cells share (the mode over the sg13g2_* cells) is
# taken, with how many cells share it and the range seen; the result is a Tcl dict (um):
#   nwell_bot     NWell bottom at the cell's left edge        nwell_top  NWell top
#   nwell_x       NWell overhang past the left/right boundary
#   psd_bot       bottom of the pSD over the P row at the edge psd_top   its top
#   psd_x         pSD overhang past the boundary
#   ptap_psd_hw   half height of the pSD over the VSS tap strip (centred on y = 0)
#   tap_hw        half height of the tap Activ strips          rail_hw   half height of the rails
#   cells         number of cells read
import collections
import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "prB": (189, 4)}


def profile(c, ly, li):
    um = lambda v: round(v * ly.dbu, 3)
    bnd = db.Region(c.begin_shapes_rec(li["prB"])).bbox()
    w, h = bnd.width(), bnd.height()
    out = {}
    nw = db.Region(c.begin_shapes_rec(li["NWell"])).merged()
    # the NWell and the P-row pSD at the left edge, in a 1-dbu strip just inside the boundary
    edge = nw & db.Region(db.Box(0, 0, 1, 2 * h))
    if not edge.is_empty():
        out["nwell_bot"] = um(edge.bbox().bottom)
        out["nwell_top"] = um(edge.bbox().top)
    out["nwell_x"] = um(-nw.bbox().left)
    ps = db.Region(c.begin_shapes_rec(li["pSD"])).merged()
    upper = (ps & db.Region(db.Box(0, h // 4, 1, 2 * h)))
    if not upper.is_empty():
        out["psd_bot"] = um(upper.bbox().bottom)
        out["psd_top"] = um(upper.bbox().top)
    lower = ps & db.Region(db.Box(-w, -h, 2 * w, h // 4))
    if not lower.is_empty():
        out["ptap_psd_hw"] = um(lower.bbox().top)
    out["psd_x"] = um(-(ps & db.Region(db.Box(-w, h // 2, w // 2, h))).bbox().left)
    act = db.Region(c.begin_shapes_rec(li["Activ"])).merged()
    m1 = db.Region(c.begin_shapes_rec(li["Metal1"])).merged()
    for key, region in (("tap_hw", act), ("rail_hw", m1)):
        top = full_width_top(region, w, h)
        if top is not None:
            out[key] = um(top)
    return out


def full_width_top(region, w, h):
    """Top of the strip of REGION that spans the whole width 0..w upward from y = 0."""
    band = db.Region(db.Box(0, 0, w, h // 2))
    gaps = band - region
    if not (db.Region(db.Box(0, 0, w, 1)) - region).is_empty():
        return None
    return min((p.bbox().bottom for p in gaps.each() if p.bbox().bottom > 0), default=h // 2)


def main(gds, outpath):
    ly = db.Layout()
    ly.read(gds)
    li = {k: ly.find_layer(*v) for k, v in LAYERS.items()}
    missing = [k for k, v in li.items() if v is None]
    if missing:
        raise SystemExit("kitprofile.py: %s has no layer %s" % (gds, ", ".join(missing)))
    seen = collections.defaultdict(collections.Counter)
    n = 0
    for c in ly.each_cell():
        if not c.name.startswith("sg13g2_") or db.Region(c.begin_shapes_rec(li["prB"])).is_empty():
            continue
        n += 1
        for k, v in profile(c, ly, li).items():
            seen[k][v] += 1
    if n == 0:
        raise SystemExit("kitprofile.py: no sg13g2_* cell with a boundary in %s" % gds)
    keys = ["nwell_bot", "nwell_top", "nwell_x", "psd_bot", "psd_top", "psd_x", "ptap_psd_hw", "tap_hw", "rail_hw"]
    lines = ["# kit row profile from %s (%d cells): value, cells sharing it, range" % (gds, n)]
    for k in keys:
        if not seen[k]:
            raise SystemExit("kitprofile.py: could not read %s from any cell of %s" % (k, gds))
        v, cnt = seen[k].most_common(1)[0]
        lines.append("%s %g ;# %d of %d cells, range %g .. %g" % (k, v, cnt, n, min(seen[k]), max(seen[k])))
    # a private temporary name: test files started together each write the cache at once,
    # and a shared one let a reader see another writer's half-written file
    tmp = "%s.%d.tmp" % (outpath, os.getpid())
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\ncells %d\n" % n)
    os.replace(tmp, outpath)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: kitprofile.py STDCELL.gds OUT.tcl")
    main(*sys.argv[1:])
