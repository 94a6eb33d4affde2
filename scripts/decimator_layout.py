"""Decimator layout image"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: decimator_layout.py FINAL.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"no GDS at {gds}")
    layers = os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp")

    # Load the routed layout with the platform's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # Show the routing and the outline only
    shown = ("prBoundary.boundary", "li1.drawing", "met1.drawing", "met2.drawing",
             "met3.drawing", "met4.drawing", "met5.drawing")
    for layer in view.each_layer():
        layer.visible = layer.name.split(" ")[0] in shown

    # Save a small image
    print(f"decimator_layout: writing {png}")
    view.save_image_with_options(png, 800, 800, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
