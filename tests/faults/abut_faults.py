"""abut_faults.py -- faults tests/abut.test plants on copies of library macros (KLayout Python).

Each command reads a macro GDS and writes a damaged copy; nothing in flow/ calls it, and the
copies live in the test's build folder. The product's checks (flow/abut.tcl) then run on a
macros dict in which one macro's GDS is such a copy.

Parameters (command line):
  nwell IN.gds CELL Y OUT.gds      the NWell's bottom edge moved to Y um (down: the lowest
                                   polygons extended; up: cut)
  psd   IN.gds CELL OUT.gds        the P-row pSD cut at its lower left corner (DX 0.25 um inside
                                   the cell, DY 0.34 um up from its bottom)
  carry IN.gds CELL LEF OUT.gds    the carry pins' (CIN/COUT) Metal2 stubs run to both edges
  move  IN.gds CELL OUT.gds        one shape of CELL (the first of its lowest-numbered layer
                                   holding shapes) moved 10 nm
  stamp IN.gds DATE OUT.gds        the bytes of IN with every BGNLIB and BGNSTR date (modified
                                   and accessed) set to DATE, YYYY-MM-DDTHH:MM:SS; prints
                                   "stamped N" (records patched)
  stamps GDS                       "stamp RECORD DATE" per BGNLIB/BGNSTR date pair
Layers by the kit's names: NWell 31/0, pSD 14/0, Metal2 10/0, prBoundary 189/4.
"""
import os, re, struct, sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow"))
import klayout.db as db
from abut_checks import BOUNDARY

NWELL, PSD, METAL2 = (31, 0), (14, 0), (10, 0)
BGNLIB, BGNSTR = 0x0102, 0x0502          # record type and data type (2-byte signed integers)


def nwell(src, cell, y, out):
    """Move the NWell's bottom edge to y um (down: extend the lowest polygons; up: cut)."""
    ly = db.Layout(); ly.read(src)
    c = ly.cell(cell); li = ly.layer(*NWELL)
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
    else:
        sys.exit(f"abut_faults.py nwell: {cell}'s NWell bottom is already at {y * ly.dbu} um")
    c.shapes(li).clear()
    c.shapes(li).insert(r.merged())
    ly.write(out)


def carry(src, cell, lef, out):
    """Run the carry pins' Metal2 stubs (the narrowest CIN/COUT port shapes) to both edges."""
    ly = db.Layout(); ly.read(src)
    c = ly.cell(cell); li = ly.layer(*METAL2)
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
    c = ly.cell(cell); li = ly.layer(*PSD)
    r = db.Region(c.shapes(li)).merged()
    b = c.bbox_per_layer(ly.layer(*BOUNDARY))
    rows = [p.bbox() for p in r.each() if p.bbox().bottom > b.bottom + b.height() // 4]
    if len(rows) != 1:
        sys.exit(f"abut_faults.py psd: {cell} has {len(rows)} P-row pSD polygons, not 1")
    q = rows[0]
    cut = db.Box(q.left - 1, q.bottom - 1, b.left + round(float(dx) / ly.dbu), q.bottom + round(float(dy) / ly.dbu))
    c.shapes(li).clear()
    c.shapes(li).insert(r - db.Region(cut))
    ly.write(out)


def move(src, cell, out):
    """One shape of CELL (the first of its lowest-numbered layer holding shapes) moved 10 nm."""
    ly = db.Layout(); ly.read(src)
    c = ly.cell(cell)
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        if not c.shapes(li).is_empty():
            next(iter(c.shapes(li).each())).transform(db.Trans(10, 0))
            break
    else:
        sys.exit(f"abut_faults.py move: {cell} holds no shapes")
    ly.write(out)


def records(data):
    """(offset, record and data type, length) of each GDS record in data, up to ENDLIB."""
    i = 0
    while i + 4 <= len(data):
        n, rt = struct.unpack(">HH", data[i:i + 4])
        if n < 4:
            sys.exit(f"abut_faults.py: bad GDS record length {n} at byte {i}")
        yield i, rt, n
        if rt == 0x0400:                       # ENDLIB
            return
        i += n


def stamp(src, date, out):
    """Copy src's bytes with every BGNLIB/BGNSTR date pair set to date (the layout unchanged)."""
    t = [int(v) for v in re.fullmatch(r"(\d{4})-(\d\d)-(\d\d)T(\d\d):(\d\d):(\d\d)", date).groups()]
    data = bytearray(open(src, "rb").read())
    n = 0
    for i, rt, size in records(data):
        if rt in (BGNLIB, BGNSTR):
            if size != 28:
                sys.exit(f"abut_faults.py stamp: date record of {size} bytes at byte {i}")
            data[i + 4:i + 28] = struct.pack(">12h", *(t + t))
            n += 1
    if not n:
        sys.exit(f"abut_faults.py stamp: {src} has no BGNLIB/BGNSTR record")
    open(out, "wb").write(bytes(data))
    print(f"stamped {n}")


def stamps(gds):
    data = open(gds, "rb").read()
    for i, rt, size in records(data):
        if rt in (BGNLIB, BGNSTR):
            v = struct.unpack(">12h", data[i + 4:i + 28])
            name = "BGNLIB" if rt == BGNLIB else "BGNSTR"
            print("stamp", name, "%04d-%02d-%02dT%02d:%02d:%02d" % v[:6])


if __name__ == "__main__":
    cmds = {"nwell": nwell, "psd": psd, "carry": carry, "move": move, "stamp": stamp, "stamps": stamps}
    if len(sys.argv) < 2 or sys.argv[1] not in cmds:
        sys.exit(f"abut_faults.py: command one of {' '.join(cmds)}")
    cmds[sys.argv[1]](*sys.argv[2:])
