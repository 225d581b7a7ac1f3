import os
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/gds/csa_core.gds", True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image("doc/csa_core.png", 900, 560)
