# ----------------------------------------------------------------------------
# plot_layout.py   Picture of the drawn core cells
# ----------------------------------------------------------------------------
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
OUT = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/core_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# both cells side by side in one layout
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
x = 0.0
for name in ("integrator", "gain_cell"):
    part = db.Layout()
    part.read(os.path.join(GDS, name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0

# the view reads a file, so the pair goes through a scratch GDS
scratch = tempfile.NamedTemporaryFile(suffix=".gds", delete=False)
layout.write(scratch.name)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(scratch.name, True)
view.load_layer_props(LYP)
os.unlink(scratch.name)
view.max_hier()

# the device layers and the routing, with the fill and marker layers hidden
shown = {(1, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.zoom_fit()
view.save_image(OUT, 1400, 560)
print(OUT)
