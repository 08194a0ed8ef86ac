#!/usr/bin/env python3
"""Renders build/gds/lna_core.gds to a PNG for the datasheet."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/gds/lna_core.gds")
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(output, width=1200):
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).cell.dbbox().enlarged(2, 2)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(output), width, height, 0, 0, 0, box, False)
    print(f"wrote {output} ({width} x {height})")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/lna_core.png")
