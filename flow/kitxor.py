"""kitxor.py -- is any of our cells a copy of a kit cell? (KLayout Python)

For each top cell of OURS.gds, XOR its Activ (1/0), GatPoly (5/0) and Metal1 (8/0) against
every sg13g2_stdcell cell of the same width (prBoundary 189/4) and report the pairs whose XOR
is empty on all three layers. One line per comparison, then "EQUAL <ours> <kit>" per copy
found and a final "COPIES n".

usage: python kitxor.py KIT.gds OURS.gds [OURS.gds ...]
"""
import sys
import klayout.db as db

LAYERS = [(1, 0), (5, 0), (8, 0)]


def region(ly, cell, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def width(ly, cell):
    li = ly.find_layer(189, 4)
    if li is None:
        return None
    b = db.Region(cell.begin_shapes_rec(li)).bbox()
    return None if b.empty() else round(b.width() * ly.dbu, 3)


def main(argv):
    kit = db.Layout()
    kit.read(argv[0])
    kw = {}
    for c in kit.each_cell():
        if c.name.startswith("sg13g2_"):
            w = width(kit, c)
            if w is not None:
                kw.setdefault(w, []).append(c)
    copies = 0
    for path in argv[1:]:
        ours = db.Layout()
        ours.read(path)
        for c in ours.top_cells():
            w = width(ours, c)
            for k in kw.get(w, []):
                diff = 0
                for ld in LAYERS:
                    a = region(ours, c, ld)
                    b = region(kit, k, ld)
                    diff += (a ^ b).area()
                print(f"{c.name} vs {k.name} (width {w}): xor area {diff * ours.dbu * ours.dbu:.4f} um^2")
                if diff == 0:
                    print(f"EQUAL {c.name} {k.name}")
                    copies += 1
    print(f"COPIES {copies}")


if __name__ == "__main__":
    main(sys.argv[1:])
