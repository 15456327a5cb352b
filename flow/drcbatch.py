"""drcbatch.py -- many candidate slices in one GDS, so that one run of the kit's run_drc.py
checks them all (its fixed cost, loading the rule tables, is paid once), and the items of its
lyrdb handed back to the candidate they lie in.

usage:
  drcbatch.py merge OUT.gds TOP GAP NAME=GDS:CELL ...
        each CELL of GDS copied (its whole hierarchy) into a cell NAME, the NAMEs placed in one
        row GAP um apart; prints "cell NAME X0 X1" (um) for each
  drcbatch.py merge-labelled OUT.gds TOP GAP NAME=GDS:CELL ...
        the same, and for the kit's LVS deck: every port label of a slice (A B CIN CLK SUM COUT
        VDD VSS) copied into TOP over it as PORT_k (k: the slice's place in the row, VSS kept as
        VSS: the substrate joins them), so that the slices' nets become pins of their cells
  drcbatch.py items LYRDB
        one line per item: "item CATEGORY CELL X" (X: the first x of its first value, um,
        in the coordinates of CELL)
"""
import re
import sys

import klayout.db as db


PORTS = ("A", "B", "CIN", "CLK", "SUM", "COUT", "VDD", "VSS")


def label(ly, t):
    """Port labels of each placed slice, copied into the top cell t (see merge-labelled)."""
    for k, inst in enumerate(t.each_inst()):
        for li in ly.layer_indexes():
            for it in inst.cell.begin_shapes_rec(li):
                if not it.shape().is_text() or it.shape().text.string not in PORTS:
                    continue
                tx = it.shape().text
                p = (inst.cplx_trans * it.trans()) * tx.trans.disp.to_p()
                name = tx.string if tx.string == "VSS" else f"{tx.string}_{k}"
                t.shapes(li).insert(db.Text(name, db.Trans(db.Vector(p.x, p.y))))


def merge(out, top, gap, specs, labelled=False):
    ly = db.Layout()
    ly.dbu = 0.001
    t = ly.create_cell(top)
    x = 0.0
    for spec in specs:
        name, rest = spec.split("=", 1)
        path, cell = rest.rsplit(":", 1)
        src = db.Layout()
        src.read(path)
        sc = src.cell(cell)
        if sc is None:
            sys.exit(f"drcbatch.py: {path} has no cell {cell}")
        if src.dbu != ly.dbu:
            sys.exit(f"drcbatch.py: {path} has dbu {src.dbu}, not {ly.dbu}")
        c = ly.create_cell(name)
        c.copy_tree(sc)
        box = c.bbox()
        dx = round(x * 1000) - box.left
        t.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(dx, 0))))
        x0, x1 = (box.left + dx) / 1000.0, (box.right + dx) / 1000.0
        print(f"cell {name} {x0:.3f} {x1:.3f}")
        x = x1 + gap
    if labelled:
        label(ly, t)
    ly.write(out)


def items(lyrdb):
    text = open(lyrdb).read()
    for body in re.findall(r"<item>(.*?)</item>", text, re.S):
        cat = re.search(r"<category>'?([^<']+)'?</category>", body)
        cell = re.search(r"<cell>([^<]*)</cell>", body)
        val = re.search(r"<value>[^:<]*:\s*\(?\s*(-?[\d.]+)\s*,", body)
        print("item %s %s %s" % (cat.group(1) if cat else "?", cell.group(1) if cell else "?",
                                 val.group(1) if val else "?"))


if __name__ == "__main__":
    cmd = sys.argv[1] if len(sys.argv) > 1 else ""
    if cmd in ("merge", "merge-labelled") and len(sys.argv) >= 6:
        merge(sys.argv[2], sys.argv[3], float(sys.argv[4]), sys.argv[5:], cmd == "merge-labelled")
    elif cmd == "items" and len(sys.argv) == 3:
        items(sys.argv[2])
    else:
        sys.exit(__doc__)
