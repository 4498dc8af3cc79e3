import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELL = "elv_bkfa"


def main():
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("render.py: PDK_ROOT is not set")
    properties = Path(kit) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for path in (gds, properties):
        if not path.is_file():
            sys.exit(f"render.py: {path} not found (run make cells first)")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # the outline with the wells and half a rail around it
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(0.3, 0.3)
    view.zoom_box(box)
    width = 2400
    height = int(width * box.height() / box.width())
    view.save_image(str(ROOT / "doc" / f"{CELL}.png"), width, height)


if __name__ == "__main__":
    main()
