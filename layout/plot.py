# ---------------------------------------------------------------------------
# plot.py  datasheet picture of a drawn leaf
# ---------------------------------------------------------------------------
# Run by KLayout in batch: klayout -zz -rd gds=... -rd png=... -r plot.py

import os
import pya

properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# ---- view of the whole leaf, kit colours ----
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Implants, markers and the kit's id layers hide the devices; only
# diffusion, poly, wells, contacts and metals are shown.
shown = ("nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
         "met1.drawing", "met2.drawing", "met3.drawing", "capm.drawing", "met4.drawing",
         "met1.label", "met3.label", "met4.label")
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = node.name.split(" ")[0] in shown
    iterator.next()

view.save_image_with_options(png, 1400, 800, 0, 0, 0, pya.DBox(), False)
print("plot: wrote " + png)
