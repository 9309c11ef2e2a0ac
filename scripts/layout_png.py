import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS file to PNG in the kit's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
parser.add_argument("--height", type=int, default=400)
parser.add_argument("--box", help="x0,y0,x1,y1 in um; the whole top cell if left out")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                   "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

if args.box:
    view.zoom_box(db.DBox(*(float(value) for value in args.box.split(","))))
else:
    view.zoom_fit()
view.save_image(args.png, args.width, args.height)
