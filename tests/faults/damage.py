"""damage.py -- planted faults: write a damaged copy of one cell's GDS (KLayout Python).

usage:
  python damage.py IN.gds TOP OUT.gds add LAYER DATATYPE X0 Y0 X1 Y1    add a box (um)
  python damage.py IN.gds TOP OUT.gds remove LAYER DATATYPE X Y          delete shapes under (x, y)
  python damage.py IN.gds TOP OUT.gds rename NEW                         the top cell renamed NEW

The copy keeps the top cell's name (but for rename) so every check runs on it unchanged. It exits
non-zero when the damage could not be applied (e.g. nothing under the point), so a
planted fault can never silently be a no-op.
"""
import sys
import klayout.db as db


def main(argv):
    src, top, out, op, *rest = argv
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"damage.py: no cell {top} in {src}")
    if op == "rename":
        if len(rest) != 1 or ly.cell(rest[0]) is not None:
            sys.exit(f"damage.py: rename needs one new name not in {src}, got {rest}")
        cell.name = rest[0]
        ly.write(out)
        print(f"damage.py: {top} renamed {rest[0]} -> {out}")
        return
    layer, dt, *coords = rest
    li = ly.layer(int(layer), int(dt))
    c = [float(v) for v in coords]
    if op == "add":
        cell.shapes(li).insert(db.DBox(*c))
    elif op == "remove":
        p = db.DPoint(*c)
        hits = [s for s in cell.shapes(li).each() if s.dbbox().contains(p)]
        if not hits:
            sys.exit(f"damage.py: nothing on {layer}/{dt} under ({c[0]}, {c[1]}) in {top}")
        for s in hits:
            cell.shapes(li).erase(s)
    else:
        sys.exit(f"damage.py: unknown operation {op}")
    ly.write(out)
    print(f"damage.py: {op} {layer}/{dt} {c} -> {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
