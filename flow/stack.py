"""stack.py -- an N-bit ripple stack of one topology, batched into one GDS (KLayout Python).

Bit r uses the even slice when r is even and the odd slice, mirrored in Y, when r is odd (the
two may be different cells: an inverting carry chain alternates mirror26, carry out COUT_N, and
mirror32, carry in CIN_N):
neighbours share a rail, and COUT of bit r and CIN of bit r+1 are stubs on the same carry
track on either side of it. The stack draws the joint: one Metal2 piece across the shared
rail from the one stub to the other (in a placed block the router draws it). The top
cell gets text labels for its ports (A<r>, B<r>, S<r>, a compressor's X1_<r> ... CARRY_<r>, CIN of
bit 0, COUT of the last bit, VDD, VSS), copied from each slice's pin labels, so both LVS tools see the stack's pins; a
Metal1 power comb outside the slices joins the VDD rails (left) and the VSS rails (right).

usage: python stack.py OUT.gds TOP EVEN.gds EVEN_CELL ODD.gds ODD_CELL NBITS
"""
import sys
import klayout.db as db


def trans(r, h):
    """Placement of bit r: even bits upright, odd bits mirrored in Y onto the shared rail."""
    return db.Trans(0, r * h) if r % 2 == 0 else db.Trans(db.Trans.M0, 0, (r + 1) * h)


def pin_box(ly, cell, name, layer, tr):
    """The shape on LAYER under CELL's label NAME, placed by TR."""
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each(db.Shapes.STexts):
            if s.text.string != name:
                continue
            p = s.text.trans.disp
            # the stub is the tallest Metal2 shape under the label (Via2 landings overlap it)
            hits = [m.bbox() for m in cell.shapes(layer).each_touching(db.Box(p.x, p.y, p.x, p.y))]
            if hits:
                return max(hits, key=lambda b: b.height()).transformed(tr)
    sys.exit(f"stack.py: no pin {name} on layer {ly.get_info(layer)} in {cell.name}")


CARRY_IN = ("CIN", "CIN_N")
CARRY_OUT = ("COUT", "COUT_N")


def label_of(ly, cell, names):
    """The one of NAMES that CELL has a label for (a bit of an inverting chain: CIN_N, COUT_N)."""
    have = {s.text.string for li in ly.layer_indexes() for s in cell.shapes(li).each(db.Shapes.STexts)}
    found = [x for x in names if x in have]
    if len(found) != 1:
        sys.exit(f"stack.py: {cell.name} has labels {found} of {names} (need exactly one)")
    return found[0]


def main(argv):
    out, top, even_gds, even_cell, odd_gds, odd_cell, nbits = argv
    n = int(nbits)
    ly = db.Layout()
    ly.read(even_gds)
    if odd_gds != even_gds:
        ly.read(odd_gds)
    cells = {c: ly.cell(c) for c in (even_cell, odd_cell)}
    for name, c in cells.items():
        if c is None:
            sys.exit(f"stack.py: cell {name} not found")
    box = cells[even_cell].bbox_per_layer(ly.layer(189, 4))
    if box.empty():
        sys.exit(f"stack.py: {even_cell} has no prBoundary (189/4)")
    h = box.height()
    t = ly.create_cell(top)
    rename = {"A": "A{r}", "B": "B{r}", "SUM": "S{r}", "VDD": "VDD", "VSS": "VSS", "CLK": "CLK"}
    rename.update({c: c for c in CARRY_IN + CARRY_OUT})
    for r in range(n):
        cell = cells[even_cell if r % 2 == 0 else odd_cell]
        tr = trans(r, h)
        t.insert(db.CellInstArray(cell.cell_index(), tr))
        for li in ly.layer_indexes():
            for s in cell.shapes(li).each(db.Shapes.STexts):
                name = s.text.string
                if name in CARRY_IN and r != 0:
                    continue
                if name in CARRY_OUT and r != n - 1:
                    continue
                # A, B, SUM -> A<r>, B<r>, S<r>; another cell's own pin (a compressor's X1,
                # CARRY ...) -> X1_<r>; the rails and the clock keep their names
                new = rename.get(name, name + "_{r}").format(r=r)
                txt = s.text.transformed(tr)
                txt.string = new
                t.shapes(li).insert(txt)
    # Carry joints: COUT's stub of bit r to CIN's stub of bit r+1, across their shared rail.
    m2 = ly.layer(10, 0)
    for r in range(n - 1):
        ca, cb = cells[even_cell if r % 2 == 0 else odd_cell], cells[even_cell if (r + 1) % 2 == 0 else odd_cell]
        a = pin_box(ly, ca, label_of(ly, ca, CARRY_OUT), m2, trans(r, h))
        b = pin_box(ly, cb, label_of(ly, cb, CARRY_IN), m2, trans(r + 1, h))
        if a.left != b.left or a.right != b.right:
            sys.exit(f"stack.py: COUT of bit {r} and CIN of bit {r + 1} are not on one track")
        if not (a.top <= (r + 1) * h <= b.bottom):
            # the stubs do not face each other across the rail (an even slice in an odd
            # place): no joint, the carry chain stays cut
            print(f"stack.py: bit {r} COUT and bit {r + 1} CIN do not face each other: not joined")
            continue
        t.shapes(m2).insert(db.Box(a.left, min(a.bottom, b.bottom), a.right, max(a.top, b.top)))
    # Power comb: in a block the power grid joins the rails; a bare stack joins them here so
    # that both LVS tools see one VDD and one VSS. VDD rails (odd multiples of the height)
    # reach left to a Metal1 bar, VSS rails (even multiples) right to another.
    # The slices may differ in width (an inverting chain's two bits): each VSS rail reaches from
    # the narrower of the slices beside it to the bar right of the widest.
    m1 = ly.layer(8, 0)
    widths = [cells[c].bbox_per_layer(ly.layer(189, 4)).width() for c in (even_cell, odd_cell)]
    w = max(widths)
    dbu = ly.dbu
    hw, ext, bar = int(round(0.22 / dbu)), int(round(0.9 / dbu)), int(round(0.4 / dbu))
    vdd = [k * h for k in range(1, n + 1, 2)]
    vss = [k * h for k in range(0, n + 1, 2)]
    for y in vdd:
        t.shapes(m1).insert(db.Box(-ext, y - hw, 0, y + hw))
    t.shapes(m1).insert(db.Box(-ext, min(vdd) - hw, -ext + bar, max(vdd) + hw))
    for y in vss:
        k = y // h
        x0 = min(widths[b % 2] for b in (k - 1, k) if 0 <= b < n)
        t.shapes(m1).insert(db.Box(x0, y - hw, w + ext, y + hw))
    t.shapes(m1).insert(db.Box(w + ext - bar, min(vss) - hw, w + ext, max(vss) + hw))
    # the domino clock: every bit's Metal3 CLK pin (it stops short of the slice's edges) is
    # extended left to one Metal3 bar
    m3 = ly.layer(30, 0)
    clk = []
    for r in range(n):
        cell = cells[even_cell if r % 2 == 0 else odd_cell]
        if any(s.text.string == "CLK" for li in ly.layer_indexes() for s in cell.shapes(li).each(db.Shapes.STexts)):
            clk.append(pin_box(ly, cell, "CLK", m3, trans(r, h)))
    for b in clk:
        t.shapes(m3).insert(db.Box(-ext, b.bottom, b.left, b.top))
    if clk:
        t.shapes(m3).insert(db.Box(-ext, min(b.bottom for b in clk), -ext + bar, max(b.top for b in clk)))
    ly.write(out)
    print(f"stack.py: {top}, {n} bits of {box.width() * ly.dbu:.3f} x {h * ly.dbu:.3f} um -> {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
