#------------------------------------------------------------------------
# merge.py  Routed block merged with the cell layouts
#------------------------------------------------------------------------

# Run as: TUB_BLOCK=FOLDER klayout -zz -r block/merge.py
# FOLDER (default build/block) holds routed.def and takes routed.gds and
# routed.png. Run from the project's root.

import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

out = os.environ.get("TUB_BLOCK", "build/block")
kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
top = "sensor_if"

# routing metals in the picture: Metal1 to Metal5
picture_layers = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}
picture_size = 480


def fail(message):
    print(f"merge: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    return path


#------------------------------------------------------------------------
# Cell layouts
#------------------------------------------------------------------------

cells = {}
for path in sorted(glob.glob("build/gds/*.gds")):
    name = os.path.splitext(os.path.basename(path))[0]
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(name):
        fail(f"{path} holds no cell {name}")
    cells[name] = layout
if not cells:
    fail("build/gds holds no cell layout; run make views first")

#------------------------------------------------------------------------
# Routed DEF over the cells
#------------------------------------------------------------------------

# The LEF macros name their cells in FOREIGN, so KLayout takes each one
# from the cell layouts instead of drawing its LEF abstract.
options = db.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = need(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.map"))
config.lef_files = [
    need(os.path.join(kit, "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")),
    need(os.path.abspath("lef/tubsmith_site.lef")),
    need(os.path.abspath("lef/tubsmith.lef")),
]
config.read_lef_with_def = False
config.macro_layouts = list(cells.values())

block = db.Layout()
block.read(need(os.path.join(out, "routed.def")), options)
if not block.has_cell(top):
    fail(f"the routed DEF holds no design {top}")

masters = {block.cell(index).name for index in block.cell(top).each_child_cell()}
for name in sorted(masters):
    if name.startswith("VIA_"):
        continue
    if name not in cells:
        fail(f"{name} is placed but build/gds has no layout of it")
    if block.cell(name).is_empty():
        fail(f"{name} came out empty")

gds = os.path.join(out, "routed.gds")
save = db.SaveLayoutOptions()
save.select_cell(block.cell(top).cell_index())
block.write(gds, save)
print(f"merge: {gds}, {len(masters)} cells under {top}")

#------------------------------------------------------------------------
# Picture
#------------------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.load_layout(gds)
view.load_layer_props(need(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp")))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in picture_layers
view.max_hier()
view.zoom_fit()

png = os.path.join(out, "routed.png")
view.save_image(png, picture_size, picture_size)
print(f"merge: {png}")
