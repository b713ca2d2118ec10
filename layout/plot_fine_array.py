"""Picture of the fine array for the docs: $PYTHON_EXE layout/plot_fine_array.py GDS PNG"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Implants, wells and markers hide the wiring at this scale
hidden = {"nSD", "pSD", "NWell", "PWell", "Substrate", "prBoundary", "EdgeSeal", "ThickGateOx", "nBuLay", "PolyRes"}
for layer in view.each_layer():
    if layer.name.split(".")[0] in hidden:
        layer.visible = False
view.zoom_fit()
view.save_image(png, 900, 930)
