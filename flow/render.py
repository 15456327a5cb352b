"""render.py -- PNG of a layout cell for the datasheets (KLayout, the kit's layer colours).

usage: python render.py IN.gds TOPCELL OUT.png [WIDTH_PX]
"""
import os
import sys
import klayout.db as db
import klayout.lay as lay


def main(argv):
    gds, top, png = argv[:3]
    width = int(argv[3]) if len(argv) > 3 else 900
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                       "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    ly = view.active_cellview().layout()
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"render.py: no cell {top} in {gds}")
    view.active_cellview().cell = cell
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"render.py: {top} -> {png} ({width}x{height})")


if __name__ == "__main__":
    main(sys.argv[1:])
