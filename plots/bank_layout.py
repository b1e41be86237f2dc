"""Draws plots/bank_layout.png from build/layout/bank.gds."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/bank.gds"
PNG = "plots/bank_layout.png"
WIDTH = 800

if not os.path.isfile(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(properties):
    sys.exit(f"{properties} is missing: PDK_ROOT must hold the sky130A kit")

layout = db.Layout()
layout.read(GDS)
if not layout.has_cell("bank"):
    sys.exit(f"{GDS} has no cell bank")

# The bank is drawn turned a quarter, with the tank end on the right, so that
# the picture is wide rather than tall.
turned = layout.create_cell("bank_turned")
turned.insert(db.CellInstArray(layout.cell("bank").cell_index(), db.Trans(db.Trans.R270)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("no-stipple", "true")
view.show_layout(layout, False)
view.active_cellview().cell = turned
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = turned.dbbox()
view.save_image(PNG, WIDTH, round(WIDTH * box.height() / box.width()) + 20)
print(f"wrote {PNG}")
