# abstract.py -- the routing abstract of the Mezadd macros (lib/mezadd.lef): Magic's LEF with
# exact Metal2/Metal3 blockages taken from the layouts. Run by flow/views.tcl.
#
#   python abstract.py MAGIC_LEF GDS_DIR OUT_LEF
#
# Why: Magic `lef write -hide` (MAGIC_LEF) writes OBS are merged blobs that
# reach to one minimum spacing (0.21 um) from every Metal2 pin and, in the domino, cover
# Metal3 over the whole A pin except the CLK track. No Via2 of the kit's tech LEF (Metal2 pad
# 0.21 or 0.29 wide) fits on a 0.20 um pin between such blobs, so TritonRoute finds no access
# point (DRT-0073) although the layout has room. This writes the same macros with:
#   - SIZE, SITE, CLASS, every PIN (direction, use, antenna data) as in MAGIC_LEF; each Metal2 /
#     Metal3 pin port also gets the real shapes of that layer that touch the MAGIC_LEF pin
#     rectangle (the pin's own strap, so the router keeps its spacing to all of it);
#   - OBS: MAGIC_LEF's Metal1 and GatPoly OBS unchanged; Metal2, Metal3, Via1, Via2 replaced by
#     the layout's exact shapes on those layers (pin shapes above excluded).
# Nothing is shrunk: every drawn shape of those layers is either a pin or an OBS, and the
# merged GDS of the routed block goes through the kit's full DRC and LVS.
# Python because KLayout reads the GDS.
import os
import re
import sys

import klayout.db as db

LAYERS = {"Metal2": (10, 0), "Metal3": (30, 0), "Via1": (19, 0), "Via2": (29, 0)}
PIN_LAYERS = ("Metal2", "Metal3")


def fmt(v):
    return "%.3f" % v


def rects(region, dbu):
    out = []
    for poly in region.each_merged():
        for t in poly.decompose_trapezoids():
            b = t.bbox()
            if t.area() != b.area():
                raise SystemExit("abstract.py: non-Manhattan shape %s" % t)
            out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(out)


def macro_blocks(text):
    return re.findall(r"(MACRO\s+(\S+)\s.*?\nEND\s+\2\b)", text, re.S)


def main(magic_lef, gds_dir, out_lef):
    text = open(magic_lef).read()
    out = ["# Routing abstract from %s and the layouts (flow/abstract.py); see its header.\n"
           % os.path.basename(magic_lef), "VERSION 5.7 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\n"]
    for body, name in macro_blocks(text):
        lay = db.Layout()
        lay.read("%s/%s.gds" % (gds_dir, name))
        top = lay.cell(name)
        if top is None:
            raise SystemExit("abstract.py: no cell %s in %s/%s.gds" % (name, gds_dir, name))
        dbu = lay.dbu
        shapes = {}
        for ln, (l, d) in LAYERS.items():
            li = lay.find_layer(l, d)
            reg = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
            reg.merge()
            shapes[ln] = reg
        pinned = {ln: db.Region() for ln in LAYERS}

        def widen_pin(m):
            pin = m.group(0)
            new = []
            layer = None
            for line in pin.split("\n"):
                new.append(line)
                lm = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
                if lm:
                    layer = lm.group(1)
                rm = re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line)
                if rm and layer in PIN_LAYERS:
                    x1, y1, x2, y2 = (float(v) for v in rm.groups())
                    box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
                    touch = shapes[layer].interacting(box)
                    if touch.is_empty():
                        raise SystemExit("abstract.py: %s pin rect %s on %s touches no %s shape"
                                         % (name, rm.group(0).strip(), name, layer))
                    pinned[layer] += touch
                    for r in rects(touch, dbu):
                        new.append("        RECT %s ;" % " ".join(fmt(v) for v in r))
            return "\n".join(new)

        body = re.sub(r"  PIN \S+\n.*?\n  END \S+", widen_pin, body, flags=re.S)
        obs = re.search(r"\n  OBS\n(.*?)\n  END\n", body, re.S)
        if not obs:
            raise SystemExit("abstract.py: %s has no OBS in %s" % (name, magic_lef))
        kept = []
        layer = None
        for line in obs.group(1).split("\n"):
            lm = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
            if lm:
                layer = lm.group(1)
            if layer not in LAYERS:
                kept.append(line)
        for ln in LAYERS:
            rest = shapes[ln] - pinned[ln]
            rs = rects(rest, dbu)
            if rs:
                kept.append("      LAYER %s ;" % ln)
                kept += ["        RECT %s ;" % " ".join(fmt(v) for v in r) for r in rs]
        body = body[:obs.start()] + "\n  OBS\n" + "\n".join(kept) + "\n  END\n" + body[obs.end():]
        out.append("\n" + body + "\n")
    out.append("\nEND LIBRARY\n")
    open(out_lef, "w").write("".join(out))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: abstract.py MAGIC_LEF GDS_DIR OUT_LEF")
    main(*sys.argv[1:])
