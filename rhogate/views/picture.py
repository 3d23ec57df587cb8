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

    # keep the layout's aspect, the longer side at PIXELS
    extent = view.active_cellview().layout().top_cell().dbbox()
    scale = PIXELS / max(extent.width(), extent.height())
    width, height = max(1, round(extent.width() * scale)), max(1, round(extent.height() * scale))

    os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
    view.save_image(PNG, width, height)
    print("wrote", PNG)


main()
