"""Generated doc/pa_array.png, the picture of the drawn output array, from the GDS that make layout writes."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 330)
