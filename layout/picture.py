# klayout -zz -rd gds=build/extracted/core.gds -rd png=doc/core_layout.png -r layout/picture.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# marker layers that the gds writer grows back hide the devices
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.source_layer in (81, 75):
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 900)
