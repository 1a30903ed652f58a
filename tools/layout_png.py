"""Draw a GDS into a small PNG with the kit's layer colours."""

import sys
from pathlib import Path

import klayout.lay as lay

PDK_ROOT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def draw(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds CELL.png")
    if not Path(sys.argv[1]).is_file():
        sys.exit(f"no layout: {sys.argv[1]}")
    draw(sys.argv[1], sys.argv[2])
