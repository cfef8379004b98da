"""Writes doc/CELL.png, a small picture of each drawn cell from its GDS under build/gds."""

import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ["okeref_cgen", "okeref_comp", "okeref_rref"]
WIDTH = 800

for cell in CELLS:
    gds = ROOT / "build/gds" / f"{cell}.gds"
    if not gds.exists():
        sys.exit(f"picture.py: {gds} is missing: run make layout")
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(str(ROOT / "doc" / f"{cell}.png"), WIDTH, height)
