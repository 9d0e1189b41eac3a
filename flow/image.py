# Writes doc/bist_routed.png, the routed rf_bist, from the GDS of bash flow/run.sh
# From the project's root: klayout -zz -r flow/image.py [-rd gds=GDS] [-rd png=PNG]

import os

import pya

gds = globals().get("gds", "build/flow/run/results/sky130hd/rf_bist/base/6_final.gds")
png = globals().get("png", "doc/bist_routed.png")
layers = os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp")
if not os.path.isfile(gds):
    raise RuntimeError(f"no routed layout at {gds}: run bash flow/run.sh first")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
