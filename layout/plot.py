# ----------------------------------------------------------------------------
# plot.py
# PNG views of the built GDS cells for doc/
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000


def plot(gds, png, layers):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)
    return box


def main(argv):
    kit = os.environ.get("PDK_ROOT")
    layers = Path(kit or "", "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not kit or not layers.is_file():
        print(f"plot: no sky130A layer properties under PDK_ROOT ('{kit}')", file=sys.stderr)
        return 1
    if len(argv) < 2 or len(argv) % 2:
        print("usage: plot.py GDS PNG [GDS PNG ...]", file=sys.stderr)
        return 2
    for gds, png in zip(argv[::2], argv[1::2]):
        if not Path(gds).is_file():
            print(f"plot: no {gds}; run make layout first", file=sys.stderr)
            return 1
        box = plot(gds, png, layers)
        print(f"{png}: {Path(gds).stem}, {box.width():.1f} um x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
