# ----------------------------------------------------------------------------
# plot.py  PNG view of the drawn mixer blocks
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, whose Python has the klayout module:
#   plot.py OUT.png BLOCK.gds [BLOCK.gds ...]
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PNG    = sys.argv[1] if len(sys.argv) > 1 else "doc/layout.png"
GDS    = sys.argv[2:] or ["build/gds/mixer_core.gds"]
WIDTH  = 1200
HEIGHT = 800
GAP    = 10.0
PROPS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawn layers only, so contacts and markers do not hide the floorplan
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (89, 44), (79, 20), (86, 20)}

# Blocks side by side, bottoms aligned, in the order given
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("blocks")
x = 0.0
for path in GDS:
    block = db.Layout()
    block.read(path)
    source = block.top_cell()
    box = source.dbbox()
    target = sheet.create_cell(source.name)
    target.copy_tree(source)
    shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
    top.insert(db.DCellInstArray(target.cell_index(), shift))
    x += box.width() + GAP

view = lay.LayoutView()
view.show_layout(sheet, False)
if PROPS.exists():
    view.load_layer_props(str(PROPS))
else:
    view.add_missing_layers()

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
Path(PNG).parent.mkdir(parents=True, exist_ok=True)
view.save_image(PNG, WIDTH, HEIGHT)
print("wrote %s" % PNG)
