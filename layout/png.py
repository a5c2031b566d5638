import os

import pya

# GDS, PNG and the picture's SIZE ("700x900") come from klayout -rd
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(os.path.join(kit, "tech", "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
width, height = (int(value) for value in SIZE.split("x"))
view.save_image(PNG, width, height)
