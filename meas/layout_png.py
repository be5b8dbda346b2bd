"""Picture of a drawn layout from its GDS, in the kit's KLayout layer colours."""

import argparse

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("layers", help="the kit's .lyp file")
parser.add_argument("--output", required=True)
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--height", type=int, default=600)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds)
view.load_layer_props(args.layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(args.output, args.width, args.height)
