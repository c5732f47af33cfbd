# ============================================================================
# ribit_core_png.py -- picture of the drawn core for the docs
# ============================================================================

# Writes doc/ribit_core_layout.png from build/layout/ribit_core.gds with the
# kit's layer colours. Run as klayout -zz -r layout/ribit_core_png.py.

import os
import pathlib

import pya

GDS = os.environ.get("RIBIT_GDS", "build/layout/ribit_core.gds")
PNG = os.environ.get("RIBIT_PNG", "doc/ribit_core_layout.png")
LYP = pathlib.Path(os.environ["KLAYOUT_PATH"].split(":")[0]) / "tech" / "sg13g2.lyp"
WIDTH = 1000

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(str(LYP))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)
print(f"{PNG}: {WIDTH} x {height} pixels from {GDS}")
