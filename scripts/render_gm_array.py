# ==============================================================================
# render_gm_array.py -- picture of the drawn transconductor array
# ==============================================================================

import os
import pathlib
import sys

import klayout.lay as lay

LAYERS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # device and routing layers only, so the picture stays small
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 640)
    print(f"{png}: {pathlib.Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
