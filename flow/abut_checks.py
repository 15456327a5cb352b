"""abut_checks.py -- the short check, rows, DRC item places and digest of flow/abut.py (KLayout Python).

shorts: same-layer merges are not DRC errors, so every merged shape on Metal1 (outside the
rails' bands, within RAIL_HW of a cell's top or bottom edge), Via1, Metal2, Via2 or Metal3 that touches shapes of two
different instances is a short between cells. A via of one cell on a metal of another is
caught as a metal merge (a via is enclosed by its own cell's metal). One line per instance
pair and layer: "short LAYER CELL_A CELL_B X Y" (um), then "shorts N" (pairs with a library
macro) and "kit_shorts N" (kit cell against kit cell, reported apart).
small: a few rows of given cells (the live checks of flow/abut.tcl).
where: the cells beside each DRC item.
digest: SHA-256 of the verdict's inputs (macro geometry, files, folders).
No fault is built here: tests/abut.test plants them on copies (tests/faults/abut_faults.py).
"""
import sys, re, os, hashlib
import klayout.db as db
import abut

BOUNDARY = (189, 4)


def leaves(ly, top):
    """Placed row cells (those holding their own prBoundary) under TOP: [(cell, trans, box)]."""
    pr, out = ly.layer(*BOUNDARY), []

    def walk(cell, tr):
        for inst in cell.each_inst():
            t = tr * inst.trans
            c = inst.cell
            if c.shapes(pr).is_empty():
                walk(c, t)
            else:
                out.append((c, t, c.bbox().transformed(t)))
    walk(ly.cell(top), db.Trans())
    return out


def grid(items, step=20000):
    g = {}
    for n, (_, _, b) in enumerate(items):
        for gx in range(b.left // step, b.right // step + 1):
            for gy in range(b.bottom // step, b.top // step + 1):
                g.setdefault((gx, gy), []).append(n)
    return lambda b: {n for gx in range(b.left // step, b.right // step + 1)
                      for gy in range(b.bottom // step, b.top // step + 1) for n in g.get((gx, gy), [])}


def shorts(gds, top, rail_hw, macros):
    ly = db.Layout(); ly.read(gds)
    H, hw = abut.ROWH, round(float(rail_hw) / ly.dbu)
    insts = leaves(ly, top)
    near = grid(insts)
    base, cache = {}, {}

    def region(i, ld):
        if (i, ld) not in cache:
            c, tr, _ = insts[i]
            if (c.cell_index(), ld) not in base:
                li = ly.find_layer(*ld)
                base[(c.cell_index(), ld)] = db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
            r = base[(c.cell_index(), ld)].transformed(tr)
            if ld == (8, 0) and not r.is_empty():      # the rails' bands: about the row edges
                b = insts[i][2]
                e = c.bbox_per_layer(ly.layer(*BOUNDARY)).transformed(tr)
                band = db.Region()
                for y in (e.bottom, e.top):
                    band.insert(db.Box(b.left - 1, y - hw, b.right + 1, y + hw))
                r = r - band
            cache[(i, ld)] = r
        return cache[(i, ld)]

    found, kitkit = [], 0
    for i, (ca, ta, ba) in enumerate(insts):
        for j in sorted(near(ba.enlarged(1, 1))):
            cb, tb, bb = insts[j]
            if j <= i or not bb.touches(ba.enlarged(1, 1)):
                continue
            for name, ld in abut.SHORT_LAYERS.items():
                ra, rb = region(i, ld), region(j, ld)
                if ra.is_empty() or rb.is_empty():
                    continue
                hit = ra.interacting(rb)
                if hit.is_empty():
                    continue
                c = (hit.bbox() & rb.interacting(ra).bbox()).center()
                line = f"{name} {ca.name} {cb.name} {c.x * ly.dbu:.3f} {c.y * ly.dbu:.3f}"
                if ca.name in macros or cb.name in macros:
                    found.append("short " + line)
                else:
                    kitkit += 1
                    print("kit_short " + line)
    for line in found:
        print(line)
    print(f"shorts {len(found)}")
    print(f"kit_shorts {kitkit}")


def geometry(gds, cell):
    """SHA-256 of CELL's geometry, flattened: per layer (sorted) the merged polygons, and the
    texts, each sorted as strings; independent of GDS bytes (Magic writes a timestamp)."""
    ly = db.Layout(); ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        sys.exit(f"abut.py digest: {gds} has no cell {cell}")
    h = hashlib.sha256(f"dbu {ly.dbu}\n".encode())
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        info = ly.get_info(li)
        polys = sorted(str(p) for p in db.Region(c.begin_shapes_rec(li)).merged().each())
        texts = sorted(str(t) for t in db.Texts(c.begin_shapes_rec(li)).each())
        if polys or texts:
            h.update(f"layer {info.layer}/{info.datatype}\n".encode())
            h.update(("\n".join(polys + ["texts"] + texts) + "\n").encode())
    return h.hexdigest()


def filehash(path):
    """SHA-256 of a file's bytes, or of a folder: its files (relative path and hash, sorted;
    __pycache__ and *.pyc left out)."""
    if os.path.isfile(path):
        return hashlib.sha256(open(path, "rb").read()).hexdigest()
    lines = []
    for d, dirs, files in os.walk(path):
        dirs[:] = [x for x in dirs if x != "__pycache__"]
        for f in files:
            if not f.endswith(".pyc"):
                q = os.path.join(d, f)
                lines.append(f"{os.path.relpath(q, path)} {filehash(q)}")
    if not lines:
        sys.exit(f"abut.py digest: {path} is empty or missing")
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


def digest(args):
    """args NAME=PATH (file or folder) or NAME=CELL@GDS (geometry): "sha256 NAME HEX" lines."""
    for a in args:
        name, what = a.split("=", 1)
        if "@" in what:
            cell, gds = what.split("@", 1)
            print(f"sha256 {name} {geometry(gds, cell)}")
        else:
            print(f"sha256 {name} {filehash(what)}")


def small(out, top, kitgds, lef, args):
    """Rows bottom up, each "cell[:mirror],..."; NAME=GDS arguments add macros."""
    macros = [a.split("=", 1) for a in args if "=" in a]
    rows = [[(s.split(":")[0], int(s.split(":")[1]) if ":" in s else 0) for s in a.split(",")]
            for a in args if "=" not in a]
    cells = abut.lef_cells(lef)
    fills = [n for n, (cls, w) in cells.items() if cls == "CORE SPACER" and "fill" in n]
    ly = abut.load(kitgds, macros)
    p = abut.Plan(ly, [], fills, sorted({c for r in rows for c, _ in r}))
    width = max(p.span(r) for r in rows)
    final = [abut.placed(p, r + p.fill(width - p.span(r))) for r in rows]
    abut.write(ly, p, final, top, out)


def where(lyrdb, gds, top, reach=0.1):
    """Each DRC item of LYRDB with the cells whose prBoundary lies within REACH um of it:
    "item RULE CELL ...", so a report can say beside which neighbours a rule fired. An item the
    deck reports inside a cell ("<cell>CELL:VARIANT</cell>", its coordinates the cell's own) is
    looked up at every instance of CELL in that orientation."""
    ly = db.Layout(); ly.read(gds)
    pr = ly.layer(*BOUNDARY)
    leaf = leaves(ly, top)
    insts = [(c, c.bbox_per_layer(pr).transformed(t)) for c, t, _ in leaf]
    near = grid([(c, None, b) for c, b in insts])
    text = open(lyrdb).read()
    items = re.findall(r"<item>.*?<category>'?([^<']+)'?</category>\s*<cell>([^<]*)</cell>.*?<value>(.*?)</value>", text, re.S)
    for cat, cell, val in items:
        nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", val.split(":", 1)[-1])]
        box = db.DBox(min(nums[0::2]), min(nums[1::2]), max(nums[0::2]), max(nums[1::2])).enlarged(reach, reach)
        box = box.to_itype(ly.dbu)
        name, _, var = cell.partition(":")
        if name == top:
            boxes = [box]
        else:
            boxes = [box.transformed(t) for c, t, _ in leaf
                     if c.name == name and (not var or str(t).split()[0].lower() == var.lower())]
            if not boxes:
                sys.exit(f"abut.py where: item in cell {cell}: no such instance under {top}")
        names = sorted({insts[n][0].name for ib in boxes for n in near(ib) if insts[n][1].touches(ib)})
        print("item", cat, " ".join(names))


def main(cmd, argv):
    if cmd == "shorts":
        gds, top, hw = argv[:3]
        shorts(gds, top, hw, set(argv[3:]))
    elif cmd == "where":
        where(*argv)
    elif cmd == "digest":
        digest(argv)
    elif cmd == "small":
        small(argv[0], argv[1], argv[2], argv[3], argv[4:])
    else:
        sys.exit(f"abut.py: unknown command {cmd}")
