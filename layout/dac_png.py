"""Renders build/gds/dac.gds to a PNG with the kit's layer colours (run with $PYTHON_EXE)."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--gds", default="build/gds/dac.gds")
parser.add_argument("--out", default="doc/dac_layout.png")
parser.add_argument("--width", type=int, default=700)
parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                    help="window in um, default the whole cell")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

if args.box:
    box = db.DBox(*args.box)
else:
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1, 1)
height = max(1, round(args.width * box.height() / box.width()))
view.save_image_with_options(args.out, args.width, height, 0, 0, 0, box, False)
print(f"{args.out}: {args.width} x {height} px")
