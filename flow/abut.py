"""abut.py -- exhaustive abutment GDS for the library macros (KLayout Python).

Rows as a placer builds them: row r is R0 when r is even and MX (flipped in Y) when odd, so
neighbouring rows share a rail; a cell "mirrored" is MY in an R0 row and R180 in an MX row;
row ends are filled with the kit's fill cells (SPACER cells named *fill*). One part per
macro mirror m (0, 1): a block B of rows (an even number) and its three images MX, MY and R180,
GAP apart, so every placement of B appears in both row orientations and both X-mirrors (the
deck's deep mode still makes orientation variants of B: the images cost ~1.5 x B). Without the
images (IMAGES 0) B alone holds every placement up to its MX/MY image. B, bottom to top:
  pairs    half of an Euler circuit over (macro, mirror): every ordered pair side by side;
  beside   one row per macro: M k1 M' k2 M'' ... k84 M: macros cycle through the library so
           that over the rows every kit cell has every macro on its left and on its right;
           macros mirrored m, kit cells unmirrored (the images give the other X-mirrors).
           Kit order is shuffled within position classes to spread kit/macro pairs across
           the shared rails;
  stacked  macro-only rows, one macro type and mirror per row, pitches (macro + fill sites)
           coprime between neighbouring rows and rows as long as the product: every macro
           over every macro at every site offset, both rails, relative mirror m.
kit_stacked: per macro, rows M K M K ... M (kit_stacked_rows): every kit cell, both X-mirrors,
  above and below the macro at every site offset, both rails; cut into parts abut_ks_<i>.
usage:
  abut.py build  OUTDIR KIT.gds KIT.lef IMAGES KS NAME=GDS ...  writes OUTDIR/abut_<m>.gds (top
           abut_<m>; IMAGES 1: B and its images, 0: B alone) and, unless KS is 0, with KS =
           KROWS,LENGTH the parts abut_ks_<i> (KROWS K rows of ~LENGTH sites); prints "cover KEY n of m classes
           n of m" (literal placements; classes: placements up to MX/MY images, see canon)
  abut.py shorts GDS TOP RAIL_HW MACRO ...           "short L cellA cellB x y" lines, "shorts n"
  abut.py where  LYRDB GDS TOP                        "item RULE cell ..." (cells at each item)
  abut.py small  OUT.gds TOP KIT.gds KIT.lef NAME=GDS ... ROW ...   rows "cell,cell:1,..." (":1"
           mirrored) bottom up, row ends filled
  abut.py digest NAME=FILE|NAME=CELL@GDS ...          "sha256 NAME HEX" (files, folders, geometry)
(shorts, where, small, digest live in flow/abut_checks.py; no command builds a fault: the tests
plant them on copies, tests/faults/abut_faults.py)
"""
import sys, re, random
import klayout.db as db

SITE, ROWH = 480, 3780           # CoreSite in dbu (checked against the kit LEF on load)
GAP = 14                         # rows (and 110 sites) between B and its images: farther than
                                 # any rule reaches (LU.a, 20 um)
SHORT_LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}


def lef_cells(lef):
    """Kit cells from the stdcell LEF: {name: (class, width in sites)}."""
    global SITE, ROWH
    text = open(lef).read()
    s = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    SITE, ROWH = round(float(s.group(1)) * 1000), round(float(s.group(2)) * 1000)
    out = {}
    for name, body in re.findall(r"\nMACRO\s+(\S+)(.*?)\nEND\s+\1", text, re.S):
        cls = re.search(r"CLASS\s+([^;]+);", body).group(1).split()
        w = float(re.search(r"SIZE\s+([\d.]+)\s+BY", body).group(1))
        out[name] = (" ".join(cls), round(w * 1000) // SITE)
    return out


def load(kitgds, macros):
    ly = db.Layout()
    ly.read(kitgds)
    for m, gds in macros:
        ly.read(gds)
        if ly.cell(m) is None:
            sys.exit(f"abut.py: {gds} has no cell {m}")
    return ly


def width(ly, name):
    b = ly.cell(name).bbox_per_layer(ly.layer(189, 4))
    if b.empty() or b.width() % SITE or b.height() != ROWH:
        sys.exit(f"abut.py: {name}: prBoundary {b} is not whole sites x one row")
    return b.width() // SITE


class Plan:
    def __init__(self, ly, kits, fills, macros):
        self.ly, self.kits, self.fills, self.macros = ly, kits, fills, macros
        self.w = {n: width(ly, n) for n in kits + fills + macros}

    def fill(self, n):
        out = []
        for f in sorted(self.fills, key=lambda f: -self.w[f]):
            while n >= self.w[f]:
                out.append((f, 0)); n -= self.w[f]
        return out

    def span(self, row):
        return sum(self.w[c] for c, _ in row)


def euler(nodes):
    """Euler circuit of the complete digraph with loops on nodes (Hierholzer)."""
    out_edges = {v: list(nodes) for v in nodes}
    stack, path = [nodes[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def pair_rows(p, m, width):
    nodes = [(c, k) for c in p.macros for k in (0, 1)]
    seq = euler(nodes)
    half = len(seq) // 2
    seq = seq[:half + 1] if m == 0 else seq[half:]
    rows, row = [], []
    for node in seq:
        if row and p.span(row) + p.w[node[0]] > width:
            rows.append(row); row = [row[-1]]
        row.append(node)
    return rows + [row]


def beside_rows(p, m, rng, trials):
    """Every kit cell with every macro on each side; kit order shuffled within classes mod n."""
    n, rows, seen = len(p.macros), [], set()
    for j in range(n):
        best = None
        for t in range(trials if j else 1):
            order = list(p.kits)
            if t:
                for r in range(n):
                    idx = list(range(r, len(order), n))
                    vals = [order[i] for i in idx]; rng.shuffle(vals)
                    for i, v in zip(idx, vals): order[i] = v
            row = [(p.macros[j % n], m)]
            for i, k in enumerate(order):
                row += [(k, 0), (p.macros[(i + 1 + j) % n], m)]
            got = kit_cover(p, rows[-1], row, len(rows) - 1) if rows else set()
            if best is None or len(got - seen) > best[0]:
                best = (len(got - seen), row, got)
        rows.append(best[1]); seen |= best[2]
    return rows


def kit_cover(p, lower, upper, r):
    """(kit, macro, rail, kit side) classes met across the rail between two rows."""
    got, kit = set(), set(p.kits)
    for (a, ma, xa), (b, mb, xb) in overlaps(p, placed(p, lower), placed(p, upper)):
        if (a in kit) != (b in kit):
            k, mac, side = (a, b, "below") if a in kit else (b, a, "above")
            got.add((k, mac, r % 2, side))
    return got


def placed(p, row):
    x, out = 0, []
    for c, m in row:
        out.append((c, m, x)); x += p.w[c]
    return out


def overlaps(p, lo, up):
    """Pairs (lower, upper) of placed cells, (cell, mirror, x), whose x ranges overlap."""
    j = 0
    for a in lo:
        while j < len(up) and up[j][2] + p.w[up[j][0]] <= a[2]:
            j += 1
        k = j
        while k < len(up) and up[k][2] < a[2] + p.w[a[0]]:
            yield a, up[k]; k += 1


def chain(p, need, start):
    """One row sequence whose neighbour pairs cover need = {({X, Y}, rail)}; interface i
    (between rows i and i+1, the first row at index start) has rail (start + i) % 2."""
    def left(y, rail):
        return [e for e in need if y in e[0] and e[1] == rail]
    rows = [min(min(e[0]) for e in need)]          # not a set's order: PYTHONHASHSEED varies it
    while need:
        rail = (start + len(rows) - 1) % 2
        cand = [y for y in p.macros if (frozenset((rows[-1], y)), rail) in need]
        if not cand:                                   # a step that covers nothing new
            cand = [y for y in p.macros if left(y, 1 - rail)] or [y for y in p.macros if left(y, rail)]
        y = max(cand, key=lambda y: (len(left(y, 1 - rail)), -p.macros.index(y)))
        need.discard((frozenset((rows[-1], y)), rail))
        rows.append(y)
    return rows


def stacked_rows(p, m, width, start):
    """Macro-only rows from row index start: one chain per pair of macro widths, cut into
    columns of L rows (L odd, each column repeating the row it was cut at), side by side."""
    groups = {}
    for a in p.macros:
        for b in p.macros:
            for r in (0, 1):
                groups.setdefault(tuple(sorted((p.w[a], p.w[b]))), set()).add((frozenset((a, b)), r))
    chains = [chain(p, groups[k], start) for k in sorted(groups)]
    best = None
    for L in range(5, 40, 2):
        cols = []
        for ch in chains:
            for s in range(0, max(len(ch) - 1, 1), L - 1):
                cols.append(pitches(p, ch[s:s + L], 0, m))
        total = sum(c[1] for c in cols)
        cost = L * max(width, total)
        if best is None or cost < best[0]:
            best = (cost, L, cols)
    _, L, cols = best
    rows = []
    for i in range(L):
        row = []
        for col, w in cols:
            seg = []
            if i < len(col):
                c, mir, pitch = col[i]
                while p.span(seg) + pitch <= w:
                    seg += [(c, mir)] + p.fill(pitch - p.w[c])
            row += seg + p.fill(w - p.span(seg))
        rows.append(row)
    return rows


def pitches(p, cells, mir0, rel):
    """Rows (cell, mirror, pitch): pitch >= width, coprime with the row below; the column is as
    wide as the longest pitch product (every residue of one row's pitch under the other)."""
    out, prev, mir = [], None, mir0
    for c in cells:
        pitch = p.w[c]
        while prev and gcd(pitch, prev) != 1:
            pitch += 1
        out.append((c, mir, pitch)); prev = pitch; mir ^= rel
    w = max([a[2] * b[2] + max(a[2], b[2]) for a, b in zip(out, out[1:])] or [out[0][2]])
    return out, w


def gcd(a, b):
    while b:
        a, b = b, a % b
    return a


def block(p, m, trials=60):
    rng = random.Random(1 + m)
    beside = beside_rows(p, m, rng, trials)
    width = max(p.span(r) for r in beside)
    rows = pair_rows(p, m, width) + beside
    rows += stacked_rows(p, m, width, len(rows))
    if len(rows) % 2:
        rows.append([])
    width = max(p.span(r) for r in rows)
    return [r + p.fill(width - p.span(r)) for r in rows], width


def kit_stacked_rows(p, mac, L):
    """Rows M K M K ... M for one macro: M rows are the macro unmirrored at pitch W (its width),
    L sites long (L a multiple of W); K rows (odd, MX) hold kit cells (both X-mirrors) so that
    every (kit cell, mirror) starts at every residue x mod W: each K instance then meets macros
    below (one rail) and above (the other) at every site offset from 1 - w_k to W - 1. Greedy:
    at position x the next cell is an uncovered (cell, mirror) for residue x mod W that fits,
    the one with most residues left (then the widest); fill_1 only when none fits."""
    W = p.w[mac]
    need = {(k, mk): set(range(W)) for k in p.kits for mk in (0, 1)}
    by_res = [set(need) for _ in range(W)]
    f1 = min(p.fills, key=lambda f: p.w[f])
    mrow = [(mac, 0)] * (L // W)
    rows, row, x = [mrow], [], 0
    while any(by_res):
        res = x % W
        cand = [c for c in by_res[res] if x + p.w[c[0]] <= L]
        if cand:
            c = max(cand, key=lambda c: (len(need[c]), p.w[c[0]], c))
            need[c].discard(res); by_res[res].discard(c)
        elif x + p.w[f1] <= L and any(x + p.w[c[0]] <= L for r in by_res for c in r):
            c = (f1, 0)
        else:                                  # nothing fits in this row: close it
            rows += [row + p.fill(L - x), mrow]; row, x = [], 0
            continue
        row.append(c); x += p.w[c[0]]
    if row:
        rows += [row + p.fill(L - x), mrow]
    return rows


def kit_stacked_parts(p, krows, length):
    """kit_stacked_rows of every macro, L the multiple of W nearest length sites, cut into
    parts of at most krows K rows (each part M K M ... M): [(macro, rows)]."""
    out = []
    for mac in p.macros:
        W = p.w[mac]
        rows = kit_stacked_rows(p, mac, max(1, round(length / W)) * W)
        ks = (len(rows) - 1) // 2
        n = -(-ks // krows)
        cut = [round(i * ks / n) for i in range(n + 1)]
        for a, b in zip(cut, cut[1:]):
            out.append((mac, rows[2 * a:2 * b + 1]))
    return out


def images(p, rows, width):
    """B, MX(B), MY(B), R180(B) as separate blocks of rows of (cell, mirror, x) (coverage only:
    the blocks stand GAP apart, so nothing meets across them)."""
    mx = [placed(p, r) for r in rows[::-1]]
    my = lambda rs: [[(c, 1 - mi, width - x - p.w[c]) for c, mi, x in r[::-1]] for r in rs]
    return [[placed(p, r) for r in rows], mx, my([placed(p, r) for r in rows]), my(mx)]


def trans(p, c, mirror, x, r):
    w = p.w[c] * SITE
    if r % 2 == 0:
        return db.Trans(db.Trans.M90, x * SITE + w, r * ROWH) if mirror else db.Trans(db.Trans.R0, x * SITE, r * ROWH)
    return db.Trans(db.Trans.R180, x * SITE + w, (r + 1) * ROWH) if mirror else db.Trans(db.Trans.M0, x * SITE, (r + 1) * ROWH)


def write(ly, p, rows, top, out, width=None):
    """rows of (cell, mirror, x) into cell TOP; with width, rows are block B (cell TOP_b) and
    TOP holds B and its three images: the deck's deep mode computes B's inside once."""
    assert not width or len(rows) % 2 == 0, "B needs an even number of rows"
    t = ly.create_cell(top)
    b = ly.create_cell(top + "_b") if width else t
    for r, row in enumerate(rows):
        for c, mirror, x in row:
            b.insert(db.CellInstArray(ly.cell(c).cell_index(), trans(p, c, mirror, x, r)))
    if width:
        gx, gy = 110 * SITE, GAP * ROWH
        X, Y = 2 * width * SITE + gx, 2 * len(rows) * ROWH + gy
        for tr in (db.Trans(db.Trans.R0, 0, 0), db.Trans(db.Trans.M0, 0, Y),
                   db.Trans(db.Trans.M90, X, 0), db.Trans(db.Trans.R180, X, Y)):
            t.insert(db.CellInstArray(b.cell_index(), tr))
    keep = {t.cell_index()} | set(t.called_cells())
    w = db.SaveLayoutOptions()
    w.select_all_layers(); w.clear_cells()
    for ci in keep:
        w.add_cell(ci)
    ly.write(out, w)
    ly.delete_cell(t.cell_index())
    if width:
        ly.delete_cell(b.cell_index())


def canon(p, kind, t):
    """The class of a placement: the least of it and its images under MY (X-mirror of all) and
    MX (flip of the rows), which the deck's rules cannot tell apart."""
    if kind == "vertical":                     # (lower, m, upper, m, lower row odd, offset)
        lo, ml, up, mu, r, o = t
        my = (lo, 1 - ml, up, 1 - mu, r, p.w[lo] - p.w[up] - o)
        mx = lambda v: (v[2], v[3], v[0], v[1], v[4], -v[5])
        return min(t, my, mx(t), mx(my))
    if kind == "beside":                       # (macro, m, kit, m, macro's side it is on, row odd)
        a, ma, k, mk, side, r = t
        my = (a, 1 - ma, k, 1 - mk, "L" if side == "R" else "R", r)
        return min(t, my, t[:5] + (1 - r,), my[:5] + (1 - r,))
    a, ma, b, mb, r = t                        # pairs: (left, m, right, m, row odd)
    my = (b, 1 - mb, a, 1 - ma, r)
    return min(t, my, t[:4] + (1 - r,), my[:4] + (1 - r,))


def universe(p):
    M, K = [(c, m) for c in p.macros for m in (0, 1)], [(c, m) for c in p.kits for m in (0, 1)]
    off = lambda lo, up: range(1 - p.w[up], p.w[lo])
    return {
        "beside": [(a, ma, k, mk, s, r) for a, ma in M for k, mk in K for s in "LR" for r in (0, 1)],
        "pairs": [(a, ma, b, mb, r) for a, ma in M for b, mb in M for r in (0, 1)],
        "stacked": [(a, ma, b, mb, r, o) for a, ma in M for b, mb in M for r in (0, 1) for o in off(a, b)],
        "kit_stacked": [t for a, ma in M for k, mk in K for r in (0, 1)
                        for t in [(a, ma, k, mk, r, o) for o in off(a, k)] + [(k, mk, a, ma, r, o) for o in off(k, a)]]}


def found(p, blocks):
    """Literal placements in blocks of rows of (cell, mirror, x)."""
    kit, mac = set(p.kits), set(p.macros)
    got = {k: set() for k in ("beside", "pairs", "stacked", "kit_stacked")}
    for rows in blocks:
        for r, row in enumerate(rows):
            for (a, ma, _), (b, mb, _) in zip(row, row[1:]):
                if a in mac and b in mac:
                    got["pairs"].add((a, ma, b, mb, r % 2))
                elif a in mac and b in kit:
                    got["beside"].add((a, ma, b, mb, "R", r % 2))
                elif b in mac and a in kit:
                    got["beside"].add((b, mb, a, ma, "L", r % 2))
            for (a, ma, xa), (b, mb, xb) in (overlaps(p, row, rows[r + 1]) if r + 1 < len(rows) else []):
                key = (a, ma, b, mb, r % 2, xb - xa)
                if a in mac and b in mac:
                    got["stacked"].add(key)
                elif (a in mac) != (b in mac) and kit & {a, b}:
                    got["kit_stacked"].add(key)
    return got


def coverage(p, blocks):
    """Per set: literal placements found of all, and classes (canon) found of all."""
    got, out = found(p, blocks), []
    for key, full in universe(p).items():
        kind = "vertical" if "stacked" in key else key
        classes = {canon(p, kind, t) for t in full}
        out.append((key, len(got[key]), len(full), len({canon(p, kind, t) for t in got[key]}), len(classes)))
    # kit cell and macro across a rail at >= 1 offset: (kit, macro, rail, relative mirror)
    kp = {(a, b, r, (ma + mb) % 2) if a in p.kits else (b, a, r, (ma + mb) % 2)
          for a, ma, b, mb, r, o in got["kit_stacked"]}
    n = len(p.kits) * len(p.macros) * 4
    out.append(("kit_pairs", len(kp), n, len(kp), n))
    return out


def build(argv):
    outdir, kitgds, lef, imgs, ks = argv[:5]
    macros = [a.split("=", 1) for a in argv[5:]]
    cells = lef_cells(lef)
    kits = sorted(n for n, (cls, w) in cells.items() if cls.startswith("CORE"))
    fills = [n for n in kits if cells[n][0] == "CORE SPACER" and "fill" in n]
    ly = load(kitgds, macros)
    missing = [k for k in kits if ly.cell(k) is None]
    if missing:
        sys.exit(f"abut.py: kit GDS lacks {missing}")
    p = Plan(ly, kits, fills, [m for m, _ in macros])
    parts = []
    for m in (0, 1):
        rows, width = block(p, m)
        blocks = images(p, rows, width) if imgs == "1" else [[placed(p, r) for r in rows]]
        write(ly, p, blocks[0], f"abut_{m}", f"{outdir}/abut_{m}.gds", width if imgs == "1" else None)
        n = sum(len(r) for r in blocks[0])
        print(f"part abut_{m}: block of {len(rows)} rows x {width * SITE / 1000:.2f} um, {n} placements"
              + (", and its MX, MY, R180 images" if imgs == "1" else ""))
        parts += blocks
    if ks != "0":
        krows, length = (int(v) for v in ks.split(","))
        n = sites = kinst = 0
        for i, (mac, rows) in enumerate(kit_stacked_parts(p, krows, length)):
            b = [placed(p, r) for r in rows]
            write(ly, p, b, f"abut_ks_{i}", f"{outdir}/abut_ks_{i}.gds")
            print(f"part abut_ks_{i}: {mac}, {len(rows)} rows x {p.span(rows[0]) * SITE / 1000:.2f} um")
            parts.append(b)
            n += 1; sites += sum(p.span(r) for r in rows); kinst += sum(len(r) for r in rows[1::2])
        print(f"kit_stacked parts abut_ks_0..{n - 1}: {kinst} kit cells in K rows between macro rows,"
              f" {sites} sites of rows ({sites * SITE * ROWH / 1e12:.3f} mm2)")
    print(f"kit cells {len(kits)} (from {lef}), fill {' '.join(fills)}, macros {' '.join(p.macros)}")
    for key, n, m, cn, cm in coverage(p, parts):
        print(f"cover {key} {n} of {m} classes {cn} of {cm}")


if __name__ == "__main__":
    cmd = sys.argv[1]
    if cmd == "build":
        build(sys.argv[2:])
    else:
        import abut_checks
        abut_checks.main(cmd, sys.argv[2:])
