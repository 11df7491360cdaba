"""Render a drawn block (GDS written by Magic) to a PNG with the kit's layer colours.

    $PYTHON_EXE layout/layout_png.py build/layout/csarray.gds doc/csarray.png
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Metal5 and the top metals hide the devices: draw them as outlines only
hidden = {"Metal5", "TopMetal1", "TopMetal2", "Via4"}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if any(props.name.startswith(name) for name in hidden):
        props.dither_pattern = 1
        props.transparent = True
        view.set_layer_properties(it, props)
    it.next()

box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
width = 800
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 1, 1, 0, box, False)
