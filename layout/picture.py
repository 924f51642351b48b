# ============================================================================
# picture.py : PNG view of a drawn layout
# ============================================================================

# Generator of doc/img/layout.png, which is committed beside it.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX  = 900
HEIGHT_PX = 680
HIDDEN    = {(189, 0), (111, 0), (28, 0)}


def picture(gds, top_name, png):
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(top_name):
        raise SystemExit(f"picture: {gds} has no cell {top_name}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.active_cellview().cell_name = top_name

    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    else:
        view.add_missing_layers()
    for item in view.each_layer():
        source = (item.source_layer, item.source_datatype)
        item.visible = source not in HIDDEN

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    print(f"picture: {png} from cell {top_name} of {gds} (cellview {index})")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: picture.py GDS TOP_CELL PNG")
    picture(*sys.argv[1:])
