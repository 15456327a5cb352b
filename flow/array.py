"""array.py -- abutment array of slices, batched into one GDS (KLayout Python).

Rows are bits: row r uses the even slice when r is even and the odd slice, mirrored
in Y, when r is odd, so neighbours share a rail and COUT of bit r faces CIN of bit r+1
across it on the carry track (not joined here: the array is a DRC check of the abutment). Columns alternate plain and mirrored in X, so every edge of
a slice meets a flipped neighbour.

usage: python array.py OUT.gds TOP EVEN.gds EVEN_CELL ODD.gds ODD_CELL COLS ROWS
"""
import sys
import klayout.db as db


def main(argv):
    out, top, even_gds, even_cell, odd_gds, odd_cell, cols, rows = argv
    cols, rows = int(cols), int(rows)
    ly = db.Layout()
    ly.read(even_gds)
    if odd_gds != even_gds:
        ly.read(odd_gds)
    cells = {}
    for name in (even_cell, odd_cell):
        c = ly.cell(name)
        if c is None:
            sys.exit(f"array.py: cell {name} not found in {even_gds} / {odd_gds}")
        cells[name] = c
    # the abutment box is the prBoundary (189/4) of the even slice
    pr = ly.layer(189, 4)
    box = cells[even_cell].bbox_per_layer(pr)
    if box.empty():
        sys.exit(f"array.py: {even_cell} has no prBoundary (189/4)")
    w, h = box.width(), box.height()
    t = ly.create_cell(top)
    for r in range(rows):
        cell = cells[even_cell if r % 2 == 0 else odd_cell]
        for c in range(cols):
            mx, my = c % 2 == 1, r % 2 == 1
            dx = (c + 1) * w if mx else c * w
            dy = (r + 1) * h if my else r * h
            if mx and my:
                tr = db.Trans(db.Trans.R180, dx, dy)
            elif mx:
                tr = db.Trans(db.Trans.M90, dx, dy)
            elif my:
                tr = db.Trans(db.Trans.M0, dx, dy)
            else:
                tr = db.Trans(dx, dy)
            t.insert(db.CellInstArray(cell.cell_index(), tr))
    ly.write(out)
    print(f"array.py: {top} {cols}x{rows} of {w * ly.dbu:.3f} x {h * ly.dbu:.3f} um written to {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
