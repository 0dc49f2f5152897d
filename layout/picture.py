"""Picture of the drawn core for the documents (python layout/picture.py OUT.png)."""
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

BLOCKS = ["tiltrim_ota", "tiltrim_comparator", "tiltrim_mirror", "tiltrim_rnet"]
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SPACING = 10.0


def main(out, folder="build/gds"):
    core = kdb.Layout()
    core.dbu = 0.001
    top = core.create_cell("tiltrim_core")
    x = 0.0
    for block in BLOCKS:
        part = kdb.Layout()
        part.read(os.path.join(folder, block + ".gds"))
        cell = core.create_cell(block)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACING

    view = klay.LayoutView()
    view.load_layout_layout = None
    index = view.create_layout(True)
    view.cellview(index).layout().assign(core)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(out, 1600, 700, 0, 0, 0, kdb.DBox(), False)
    print("wrote %s" % out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/core.png")
