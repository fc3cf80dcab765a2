# Valgap core layout plot

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH_PX = 800

# Layers drawn, so the picture stays legible at this size
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0), (128, 0)}


def main(arguments):
    gds = Path(arguments[0]) if arguments else Path("build/valgap_core.gds")
    png = Path(arguments[1]) if len(arguments) > 1 else Path("doc/plots/core_layout.png")
    png.parent.mkdir(parents=True, exist_ok=True)

    # Load the layout with the kit's colours
    print(f"plot_core_layout: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Hide the marker and text layers
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Render at the width asked, keeping the aspect
    box = view.active_cellview().cell.dbbox()
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
    view.save_image_with_options(str(png), WIDTH_PX, height_px, 0, 0, 0, db.DBox(), False)
    print(f"plot_core_layout: wrote {png} ({png.stat().st_size // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
