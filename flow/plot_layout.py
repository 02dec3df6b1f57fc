# Writes doc/plots/layout_unapa28_seq.png from the flow's final GDS in build/flow.
import os

import pya

GDS = "build/flow/results/ihp-sg13g2/unapa28_seq/base/6_final.gds"
PATH = "doc/plots/layout_unapa28_seq.png"
SIZE = 800
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2", False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PATH, SIZE, SIZE)
print(f"wrote {PATH}")
