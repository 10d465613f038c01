"""Renders the drawn core's GDS to a small PNG, which make plots frames for the documents."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit(f"layout_png.py: no layout at {source}")

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # The core is about two and a half times taller than wide.
    view.save_image(target, 360, 900)


if __name__ == "__main__":
    main()
