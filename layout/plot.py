# klayout -zz -r layout/plot.py -rd gds=build/layout/vco.gds -rd png=doc/layout.png
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# labels, implants and the outline only clutter a picture this small
hidden = ("text", "label", "pin", "implant", "marker", "boundary", "mask", "areaid", "hvtp", "lvtn", "npc", "psdm", "nsdm")
for item in view.each_layer():
    if any(word in item.name.lower() for word in hidden):
        item.visible = False

view.save_image(png, 1600, 260)
