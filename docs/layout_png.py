"""Small PNG pictures of the drawn blocks, from the GDS that `make layout` builds.

Run with KLayout's Python module ($PYTHON_EXE):
    $PYTHON_EXE docs/layout_png.py build/gds doc/layout
writes doc/layout/CELL.png for each CELL.gds, drawn with the kit's layer colours
(sky130A.lyp), all levels of the hierarchy, at most 800 pixels on its longer side.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["pisco_ota", "pisco_cmfb", "pisco_flip", "pisco_bias", "pisco_trimcap", "pisco_trimdec",
         "pisco_phase", "pisco_hold", "pisco_range"]
SIDE = 800


def picture(gds, lyp, png):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0:
        raise SystemExit(f"{gds}: the top cell is empty")
    scale = SIDE / max(box.width(), box.height())
    width, height = max(100, int(box.width() * scale)), max(100, int(box.height() * scale))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: layout_png.py GDS_DIR PNG_DIR")
    gds_dir, png_dir = argv[1], argv[2]
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                       "tech", "sky130A.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"the kit's layer properties are missing: {lyp}")
    os.makedirs(png_dir, exist_ok=True)
    for cell in CELLS:
        gds = os.path.join(gds_dir, cell + ".gds")
        if not os.path.isfile(gds):
            raise SystemExit(f"{gds} is missing: run make layout")
        picture(gds, lyp, os.path.join(png_dir, cell + ".png"))
        print(f"wrote {os.path.join(png_dir, cell + '.png')}")


if __name__ == "__main__":
    main(sys.argv)
