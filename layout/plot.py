# ----------------------------------------------------------------------------
# plot.py  PNG view of the mixer core layout
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, whose Python has the klayout module
import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS    = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds"
PNG    = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
WIDTH  = 900
HEIGHT = 950
PROPS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawn layers only, so contacts and markers do not hide the floorplan
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (89, 44), (79, 20), (86, 20)}

view = lay.LayoutView()
view.load_layout(GDS, 0)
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
