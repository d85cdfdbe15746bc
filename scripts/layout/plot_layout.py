# Draws a PNG of a GDS with the kit's layer colours.
# klayout -zz -rd gds=IN.gds -rd png=OUT.png -rd lyp=sg13g2.lyp -r scripts/layout/plot_layout.py

import os
import sys

import pya

for name in ("gds", "png", "lyp"):
    if name not in globals():
        print(f"Error: -rd {name}=... is missing")
        sys.exit(2)
if not os.path.isfile(gds):
    print(f"Error: no layout {gds}")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# the fill patterns of the finest layers hide the straps, so the cuts are left out
hidden = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0), (51, 0), (40, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, int(globals().get("width", 900)), int(globals().get("height", 1000)))
print(f"wrote {png}")
