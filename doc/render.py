import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PIXELS_PER_UM = 150


def render(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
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
    width = int(PIXELS_PER_UM * box.width())
    height = int(width * box.height() / box.width())
    view.save_image(str(ROOT / "doc" / f"{cell}.png"), width, height)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["elv_bkfa"]:
        render(name)
