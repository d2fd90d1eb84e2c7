#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Drawing layers only: markers, implants and text would hide the devices at this scale.
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "75/20", "66/44",
         "67/44", "68/44", "69/44", "70/44", "64/16", "64/5", "93/44", "94/20", "95/20", "125/44", "122/16"}


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    shown = 0
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
        shown += layer.visible
    if not shown:
        raise SystemExit(f"{gds}: no drawing layer to show")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width, min(height, 2 * width))


def main():
    parser = argparse.ArgumentParser(description="picture of each drawn block from its GDS")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    parser.add_argument("--width", type=int, default=500)
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)
    for gds in options.gds:
        if not gds.is_file():
            print(f"layout_png: {gds} is missing", file=sys.stderr)
            return 1
        render(gds, options.out / f"{gds.stem}_layout.png", options.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
