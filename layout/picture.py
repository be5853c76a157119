"""Write a PNG of a GDS with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = ("prBoundary", "TEXT", "EXTBlock", "HeatRes")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"picture: no file {args.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    for layer in view.each_layer():
        if any(layer.name.startswith(name) for name in HIDDEN):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"picture: {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
