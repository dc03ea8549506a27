"""PNG of a drawn block, with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, width=900, height=675):
    if db.Layout().read(gds) is None:
        raise RuntimeError(f"{gds} holds no layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
