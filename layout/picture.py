"""Picture of a layout"""

# Run from the repository root:
#   $PYTHON_EXE layout/picture.py build/gds/ldo_core.gds doc/ldo_core.png
# The picture shows every drawn layer in the kit's colours, the top cell expanded.

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    source, target = sys.argv[1], sys.argv[2]
    if not os.path.isfile(source):
        sys.exit(f"picture: no layout {source}")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
    colours = os.path.join(kit, "sg13g2.lyp")
    if not os.path.isfile(colours):
        sys.exit(f"picture: no layer colours {colours}")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the layout's aspect
    box = view.active_cellview().cell.dbbox()
    height = 1600
    width = max(400, int(height * box.width() / box.height()))
    view.save_image(target, width, height)
    print(f"picture: wrote {target}, {width} x {height} pixels, of {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
