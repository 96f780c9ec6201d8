"""Picture of a drawn cell."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: draw_png.py CELL.gds OUT.png")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"{source} does not exist; build it first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"the kit's layer properties {LAYER_PROPERTIES} are missing")

    # draw every level with the kit's colours, the text layers left out
    view = lay.LayoutView()
    view.load_layout(str(source))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(target), 900, 740)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
