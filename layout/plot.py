"""Render the drawn core to a PNG for the documents: python3 layout/plot.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay


def main():
    gds, out = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    if not os.path.exists(gds):
        sys.exit(f"plot: {gds} not found, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(out, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    main()
