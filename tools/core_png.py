"""Draw the core's five leaf cells side by side into doc/img/core.png (KLayout's Python module).

    $PYTHON_EXE tools/core_png.py [GDS_DIR] [PNG]      (make core-png; after make layout)

Reads build/gds/{pa_cell,bank_pri,bank_sec,trim_pri,trim_sec}.gds, places them left to right 30 um apart with their
names, and renders them with the kit's layer colours. A missing GDS is an error, never a blank picture.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["pa_cell", "bank_pri", "bank_sec", "trim_pri", "trim_sec"]
GAP = 30.0      # um between cells
WIDTH = 1400    # pixels


def main(argv):
    gds_dir = argv[1] if len(argv) > 1 else "build/gds"
    png = argv[2] if len(argv) > 2 else "doc/img/core.png"
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("core_png: PDK_ROOT is not set (the kit's layer colours are needed)")
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("core")
    text_layer = out.layer(db.LayerInfo(235, 4))
    x = 0.0
    for name in CELLS:
        path = os.path.join(gds_dir, f"{name}.gds")
        if not os.path.isfile(path):
            sys.exit(f"core_png: {path} is missing (run make layout)")
        src = db.Layout()
        src.read(path)
        cell = src.cell(name)
        if cell is None:
            sys.exit(f"core_png: {path} has no cell {name}")
        target = out.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        trans = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), trans))
        label = db.DText(f"{name}  {box.width():.0f} x {box.height():.0f} um", x, box.height() + 8)
        label.size = 12
        top.shapes(text_layer).insert(label)
        x += box.width() + GAP
    tmp = png + ".gds"
    out.write(tmp)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(tmp, True)
    view.load_layer_props(os.path.join(kit, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    bbox = top.dbbox()
    height = int(WIDTH * (bbox.height() + 40) / (bbox.width() + 40))
    view.save_image(png, WIDTH, height)
    os.remove(tmp)
    print(f"core_png: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main(sys.argv)
