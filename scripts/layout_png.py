import argparse
import os

import klayout.lay as lay


parser = argparse.ArgumentParser(description="Render a GDS file to PNG with the kit's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
parser.add_argument("--height", type=int, default=400)
parser.add_argument("--box", help="x0,y0,x1,y1 in um, default the whole cell")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if args.box:
    x0, y0, x1, y1 = (float(v) for v in args.box.split(","))
    view.zoom_box(lay.DBox(x0, y0, x1, y1) if hasattr(lay, "DBox") else __import__("klayout.db").db.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
view.save_image(args.png, args.width, args.height)
