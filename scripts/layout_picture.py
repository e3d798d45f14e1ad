"""Layout picture"""

import argparse
import os
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a GDS file as a PNG picture with the kit's layer colours")
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    parser.add_argument("--height", type=int, default=400, help="picture height in pixels")
    arguments = parser.parse_args(argv)

    # load the kit's layer colours
    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_picture: the klayout Python module is missing; run this with $PYTHON_EXE")
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"layout_picture: no layer properties at {properties}; is PDK_ROOT set?")
    if not os.path.isfile(arguments.gds):
        sys.exit(f"layout_picture: no layout at {arguments.gds}; run make layout first")

    # draw every level of the hierarchy
    print(f"layout_picture: drawing {arguments.gds}", file=sys.stderr)
    view = lay.LayoutView()
    view.load_layout(arguments.gds, 0)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"layout_picture: wrote {arguments.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
