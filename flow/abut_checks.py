"""abut_checks.py -- the short check and the planted faults of flow/abut.py (KLayout Python).

shorts: same-layer merges are not DRC errors, so every merged shape on Metal1 (outside the
rails' bands, within RAIL_HW of a cell's top or bottom edge), Via1, Metal2, Via2 or Metal3 that touches shapes of two
different instances is a short between cells. A via of one cell on a metal of another is
caught as a metal merge (a via is enclosed by its own cell's metal). One line per instance
pair and layer: "short LAYER CELL_A CELL_B X Y" (um), then "shorts N" (pairs with a library
macro) and "kit_shorts N" (kit cell against kit cell, reported apart).
nwell/carry/psd: the planted faults (see flow/abut.tcl); small: a few rows for them.
digest: SHA-256 of the verdict's inputs (macro geometry, files, folders); rewrite/move: the
digest's planted faults (the same GDS written again; one shape moved).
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


def nwell(src, cell, y, out):
    """Move the NWell's bottom edge to y um (down: extend the lowest polygons; up: cut)."""
    ly = db.Layout(); ly.read(src)
    c = ly.cell(cell); li = ly.layer(31, 0)
    r = db.Region(c.shapes(li)).merged()
    y = round(float(y) / ly.dbu)
    bot = r.bbox().bottom
    if y < bot:
        for poly in r.each():
            b = poly.bbox()
            if b.bottom == bot:
                r.insert(db.Box(b.left, y, b.right, bot))
    elif y > bot:
        b = r.bbox()
        r -= db.Region(db.Box(b.left - 1, bot - 1, b.right + 1, y))
    c.shapes(li).clear()
    c.shapes(li).insert(r.merged())
    ly.write(out)


def carry(src, cell, lef, out):
    """Run the carry pins' Metal2 stubs (the narrowest CIN/COUT port shapes) to both edges."""
    ly = db.Layout(); ly.read(src)
    c = ly.cell(cell); li = ly.layer(10, 0)
    text = open(lef).read()
    body = re.search(rf"\nMACRO\s+{cell}\s(.*?)\nEND\s+{cell}", text, re.S).group(1)
    stubs = []
    for pin in ("CIN", "COUT"):
        pb = re.search(rf"PIN\s+{pin}\s(.*?)END\s+{pin}", body, re.S).group(1)
        rects = [tuple(round(float(v) / ly.dbu) for v in r) for r in
                 re.findall(r"RECT\s+([\d.-]+)\s+([\d.-]+)\s+([\d.-]+)\s+([\d.-]+)", pb)]
        stubs.append(min(rects, key=lambda r: r[2] - r[0]))
    H = c.bbox_per_layer(ly.layer(*BOUNDARY)).top
    lo, hi = min(stubs, key=lambda r: r[1]), max(stubs, key=lambda r: r[3])
    c.shapes(li).insert(db.Box(lo[0], 0, lo[2], lo[3]))
    c.shapes(li).insert(db.Box(hi[0], hi[1], hi[2], H))
    ly.write(out)


def psd(src, cell, out, dx="0.25", dy="0.34"):
    """Shrink the macro's P-row pSD (the one above a quarter row) at its lower left corner: cut
    from its left end to DX um inside the cell, from its bottom up DY um (below the P
    diffusion by more than pSD.c and its gates by more than pSD.i). Alone the pSD only gains
    a corner; beside a kit cell on the left, whose pSD reaches 0.07 um into the macro, it
    leaves a notch narrower than pSD.b."""
    ly = db.Layout(); ly.read(src)
    c = ly.cell(cell); li = ly.layer(14, 0)
    r = db.Region(c.shapes(li)).merged()
    b = c.bbox_per_layer(ly.layer(*BOUNDARY))
    rows = [p.bbox() for p in r.each() if p.bbox().bottom > b.bottom + b.height() // 4]
    if len(rows) != 1:
        sys.exit(f"abut.py psd: {cell} has {len(rows)} P-row pSD polygons, not 1")
    q = rows[0]
    cut = db.Box(q.left - 1, q.bottom - 1, b.left + round(float(dx) / ly.dbu), q.bottom + round(float(dy) / ly.dbu))
    c.shapes(li).clear()
    c.shapes(li).insert(r - db.Region(cut))
    ly.write(out)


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


def rewrite(src, out):
    """The same layout written again (KLayout stamps the time)."""
    ly = db.Layout(); ly.read(src); ly.write(out)


def move(src, cell, out):
    """One shape of CELL (the first of its lowest-numbered layer holding shapes) moved 10 nm."""
    ly = db.Layout(); ly.read(src)
    c = ly.cell(cell)
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        if not c.shapes(li).is_empty():
            next(iter(c.shapes(li).each())).transform(db.Trans(10, 0))
            break
    else:
        sys.exit(f"abut.py move: {cell} holds no shapes")
    ly.write(out)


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
    elif cmd == "nwell":
        nwell(*argv)
    elif cmd == "carry":
        carry(*argv)
    elif cmd == "where":
        where(*argv)
    elif cmd == "psd":
        psd(*argv)
    elif cmd == "digest":
        digest(argv)
    elif cmd == "rewrite":
        rewrite(*argv)
    elif cmd == "move":
        move(*argv)
    elif cmd == "small":
        small(argv[0], argv[1], argv[2], argv[3], argv[4:])
    else:
        sys.exit(f"abut.py: unknown command {cmd}")
