# ============================================================================
# layout_png.py   layout picture in the kit's layer colours
# ============================================================================
# KLayout runs this in batch mode and sets gds and png with -rd.
import os

import pya

# ---- view ------------------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# ---- picture ---------------------------------------------------------------------------------
view.save_image(png, 800, 800)
