"""Picture of a drawn block for the notes, rendered by KLayout with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def render(gds, png, width, layers):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layers))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    options = parser.parse_args()
    layers = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    gds = Path(options.gds)
    if not gds.is_file() or not layers.is_file():
        sys.exit(f"missing {gds if not gds.is_file() else layers}")
    render(gds, Path(options.png), options.width, layers)


if __name__ == "__main__":
    main()
