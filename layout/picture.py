# Writes a PNG of a GDS with the kit's layer colours: klayout -zz -r layout/picture.py -rd gds=IN -rd png=OUT
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# the implant, threshold and marker layers hide the devices, so only wells, diffusion, poly and metals are shown
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(node, properties)
    node.next()

view.save_image(png, 1200, 900)
