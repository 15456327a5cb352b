# implant.py -- completes a slice's pSD in its GDS with full-width rectangles on the kit's pSD
# layer (14/0): over the P row and over the VSS tap strip, each reaching psd_x past both sides,
# as the kit's own cells draw them (tech/template.tcl: psd_bot, psd_top, ptap_psd_hw, psd_x).
# Magic's cifoutput grows pSD from each P diffusion and recedes at the row ends; the rectangles
# let the slice meet any neighbour's pSD exactly as the kit's cells meet each other.
#
#   python implant.py CELL.gds CELL X0 Y0 X1 Y1 [X0 Y0 X1 Y1 ...]      (um)
# Python because KLayout edits the GDS.
import sys

import klayout.db as db

PSD = (14, 0)


def main(gds, cell, coords):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit("implant.py: no cell %s in %s" % (cell, gds))
    li = ly.layer(*PSD)
    for i in range(0, len(coords), 4):
        top.shapes(li).insert(db.DBox(*[float(v) for v in coords[i:i + 4]]))
    ly.write(gds)


if __name__ == "__main__":
    if len(sys.argv) < 7 or (len(sys.argv) - 3) % 4:
        raise SystemExit("usage: implant.py CELL.gds CELL X0 Y0 X1 Y1 [X0 Y0 X1 Y1 ...]")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
