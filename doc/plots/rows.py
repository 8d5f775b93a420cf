# Renders each row's GDS to a PNG for doc/layout.rst:
#   klayout -zz -rd gds=build/sky130/gds -rd out=doc/plots/rows -r doc/plots/rows.py
# The kit's layer colours come from its KLayout set-up under PDK_ROOT.
import os
import pya

ROWS = ["bias", "p_tail", "p_sources", "p_cascodes", "p_cascode_replica", "ota_pair", "pair_replica",
        "n_cascodes", "n_cascode_replica", "ota_sinks", "cmfb", "wake"]
PIXELS_PER_UM = 8

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
os.makedirs(out, exist_ok=True)
for row in ROWS:
    view = pya.LayoutView()
    view.load_layout(os.path.join(gds, row + ".gds"), 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = max(int(box.width() * PIXELS_PER_UM), 1)
    height = max(int(box.height() * PIXELS_PER_UM), 1)
    view.save_image(os.path.join(out, row + ".png"), width, height)
