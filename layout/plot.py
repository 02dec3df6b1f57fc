import os

import pya

BLOCKS = ["pa_bias", "trx_switch", "pa_output"]
PASSIVES = ["xfmr_in", "xfmr_is", "balun_out", "lambda4", "ct_feed", "le_line"]
WIDTH = 1200            # image width of a block
PASSIVE_WIDTH = 400     # passives are square and read well small
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# CELLS
# The names come from -rd cells="lambda4 ct_feed ...". Without it the drawn blocks are
# plotted, which is what make plots asks for.
names = globals().get("cells", " ".join(BLOCKS)).split()
if not names:
    raise RuntimeError("plot.py: -rd cells names no cell")
missing = [f"build/gds/{cell}.gds" for cell in names if not os.path.isfile(f"build/gds/{cell}.gds")]
if not os.path.isfile(LAYER_PROPERTIES):
    missing.append(LAYER_PROPERTIES)
if missing:
    raise RuntimeError("plot.py: missing " + ", ".join(missing))

# PLOTS
os.makedirs("doc/plots", exist_ok=True)
for cell in names:
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds", "sg13g2", False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    width = PASSIVE_WIDTH if cell in PASSIVES else WIDTH
    height = min(900, int(width * box.height() / box.width()) + 20)
    path = f"doc/plots/layout_{cell}.png"
    view.save_image(path, width, height)
    if not os.path.getsize(path):
        raise RuntimeError(f"plot.py: {path} is empty")
    print(f"wrote {path}")
