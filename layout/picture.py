# Layout picture
# Renders a GDS as a small PNG with the kit's layer colours (klayout -zz -r layout/picture.py -rd gds=... -rd png=...)
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load and fit
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# write at a width that keeps the file small
view.save_image(png, 640, 480)
print(f"wrote {png}")
