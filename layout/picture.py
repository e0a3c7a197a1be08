# Draws a GDS to a PNG with the kit's layer colours, for doc/ (make picture).
# klayout -zz -rd gds=build/layout/mdac_core.gds -rd png=doc/mdac_core.png -r layout/picture.py
import os

import pya

SIDE = 800           # pixels along the longer side

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# vias hide the plates at this scale
hidden = {"Vmim", "Via3", "Via4", "TopVia1", "TopVia2"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = properties.visible and properties.source_layer > 0 and not any(
        properties.name.startswith(name + ".") for name in hidden)
    view.set_layer_properties(layer, properties)
    layer.next()

box = view.active_cellview().cell.dbbox()
scale = SIDE / max(box.width(), box.height())
width, height = round(scale * box.width()), round(scale * box.height())
view.save_image(png, width, height)
print(f"{png}: {width} x {height}")
