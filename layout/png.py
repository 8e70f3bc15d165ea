import os
import sys
from pathlib import Path

import klayout.lay as lay


def render(gds, png, width=900, height=700):
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not Path(gds).is_file():
        raise SystemExit(f"{gds} does not exist (run 'make layout')")
    if not properties.is_file():
        raise SystemExit(f"{properties} does not exist")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/png.py CELL.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
