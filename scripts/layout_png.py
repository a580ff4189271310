# Generates doc/sbdi_core.png from build/gds/sbdi_core.gds: klayout -zz -r scripts/layout_png.py
import os

import pya

GDS = "build/gds/sbdi_core.gds"
PNG = "doc/sbdi_core.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# implants, blocks and markers hide the devices at this scale
hidden = {"pSD", "nSD", "EXTBlock", "SalBlock", "HeatTrans", "HeatRes", "Substrate", "PolyRes", "nBuLay", "TEXT"}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_name in hidden or node.name.split(".")[0] in hidden:
        node.visible = False
    layers.next()

view.zoom_fit()
view.save_image(PNG, 1200, 900)
