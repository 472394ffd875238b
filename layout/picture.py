import glob
import os
import sys

import klayout.lay as lay

WIDTH = 800

if len(sys.argv) != 3:
    sys.exit("usage: picture.py CELL.gds PICTURE.png")
source, target = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"picture.py: {source} not found")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("no-stipple", "true")
view.load_layout(source)
properties = sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/*.lyp")))
if properties:
    view.load_layer_props(properties[0])
view.max_hier()

# the height follows the cell's aspect ratio, so the picture is at most WIDTH wide
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image_with_options(target, WIDTH, height, 0, 2, 0, box, False)
print(f"{target}: {WIDTH} x {height}")
