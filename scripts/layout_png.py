"""Picture of a GDS with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    print("usage: layout_png.py GDS PNG", file=sys.stderr)
    sys.exit(1)
gds, png = sys.argv[1:]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
for path in (gds, properties):
    if not os.path.isfile(path):
        print(f"layout_png: error: no file {path}", file=sys.stderr)
        sys.exit(1)

# Draw every layer of the top cell, implants and markers left out
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (81, 23), (235, 4), (81, 53)}
layout = view.cellview(0).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is None or (info.layer, info.datatype) in hidden or info.datatype in (5, 16):
        node.visible = False
view.zoom_fit()
view.save_image(png, 560, 600)
print(f"layout_png: wrote {png} from {gds}", file=sys.stderr)
