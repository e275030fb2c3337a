# Picture of the drawn core
import os

import pya

source = os.environ.get("BIQUAD1_GDS", "build/layout/biquad1.gds")
target = os.environ.get("BIQUAD1_PNG", "doc/biquad1_layout.png")

# Load the drawing with the kit's layer colours
view = pya.LayoutView()
view.load_layout(source, True)
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
else:
    view.add_missing_layers()
view.max_hier()
view.zoom_fit()

# Write a small picture of the whole core
view.save_image(target, 900, 650)
print(f"plot: wrote {target} from {source}")
