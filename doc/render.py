# Renders one GDS cell to PNG with the kit's layer colours: klayout -zz -r doc/render.py -rd gds=IN -rd png=OUT
import os
import pya

layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
