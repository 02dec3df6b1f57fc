# Writes doc/plots/layout_{cell}.png from build/gds/{cell}.gds for every drawn block.
import os

import pya

CELLS = ["pa_bias", "trx_switch", "pa_output"]
WIDTH = 1200
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

os.makedirs("doc/plots", exist_ok=True)
for cell in CELLS:
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds", "sg13g2", False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = min(900, int(WIDTH * box.height() / box.width()) + 20)
    path = f"doc/plots/layout_{cell}.png"
    view.save_image(path, WIDTH, height)
    print(f"wrote {path}")
