"""Layout picture"""

import os
import sys

import pya

# Arguments come from klayout -rd gds=... -rd png=...
GDS = globals().get("gds")
PNG = globals().get("png")
PIXELS = 1200


def main():
    if not GDS or not PNG:
        sys.exit("picture: give -rd gds=LAYOUT.gds -rd png=PICTURE.png")
    if not os.path.isfile(GDS):
        sys.exit(f"picture: no layout {GDS}")

    # draw every level with the kit's layer colours
    view = pya.LayoutView()
    view.load_layout(GDS, 0)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
    view.save_image(PNG, PIXELS, PIXELS)
    print("wrote", PNG)


main()
