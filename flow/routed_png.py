"""Makes doc/figures/logic_routed.png, the routed calibration logic, from the flow's final GDS."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/ihp-sg13g2/qtank_cal/base/6_final.gds"
PNG = ROOT / "doc/figures/logic_routed.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# The power ring and straps on the top metals would hide the cells and their wiring, and the
# labels would cover the pins.
HIDDEN = ("TopMetal1", "TopMetal2", "TopVia1", "TopVia2")


def main():
    for path in (GDS, PROPERTIES):
        if not path.is_file():
            sys.exit(f"{path} does not exist (run 'make flow')")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        if layer.name.split(".")[0] in HIDDEN or layer.name.endswith(".text"):
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 640, 640)


if __name__ == "__main__":
    main()
