# Draws doc/CELL.png from build/gds/CELL.gds with the kit's layer colours; run
# by "make picture" through klayout -zz.
import os
import pya

cell = os.environ["CELL"]
view = pya.LayoutView()
view.load_layout(f"build/gds/{cell}.gds", 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.tech/klayout/tech", os.environ["PDK"] + ".lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(f"doc/{cell}.png", 1000, 800)
