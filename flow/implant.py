# implant.py -- completes a slice's pSD in its GDS: one rectangle on the kit's pSD layer (14/0)
# across the whole slice over the P row (tech/template.tcl: psd_bot, psd_top; x 0 .. width).
# Magic's cifoutput grows pSD from each P diffusion and recedes at the row ends; the rectangle
# lets the slice abut any neighbour's pSD edge to edge (see the template).
#
#   python implant.py CELL.gds CELL X0 Y0 X1 Y1      (um)
# Python because KLayout edits the GDS.
import sys

import klayout.db as db

PSD = (14, 0)


def main(gds, cell, x0, y0, x1, y1):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit("implant.py: no cell %s in %s" % (cell, gds))
    li = ly.layer(*PSD)
    top.shapes(li).insert(db.DBox(float(x0), float(y0), float(x1), float(y1)))
    ly.write(gds)


if __name__ == "__main__":
    if len(sys.argv) != 7:
        raise SystemExit("usage: implant.py CELL.gds CELL X0 Y0 X1 Y1")
    main(*sys.argv[1:])
