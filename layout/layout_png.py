"""Render a drawn block (GDS written by Magic) to a PNG with the kit's layer colours.

    $PYTHON_EXE layout/layout_png.py build/layout/csarray.gds doc/csarray.png
    $PYTHON_EXE layout/layout_png.py build/layout/dac_core.gds doc/dac_core.png "bias=bias" ...

Each NAME=CELL[,CELL...] after the PNG draws the box round the top cell's instances of those cells,
named NAME.
"""
import os
import sys

import klayout.lay as lay

gds, png, blocks = sys.argv[1], sys.argv[2], sys.argv[3:]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# the named blocks replace the cells' own labels
view.set_config("text-visible", "false" if blocks else "true")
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

# BLOCK NAMES
layout = view.cellview(0).layout()
top = layout.top_cell()
for block in blocks:
    name, cells = block.split("=")
    cells = set(cells.split(","))
    area = None
    for inst in top.each_inst():
        if inst.cell.name in cells:
            area = inst.dbbox() if area is None else area + inst.dbbox()
    if area is None:
        sys.exit(f"layout_png: no instance of {sorted(cells)} in {top.name}")
    mark = lay.Annotation()
    mark.p1 = area.p1
    mark.p2 = area.p2
    mark.outline = lay.Annotation.OutlineBox
    mark.style = lay.Annotation.StyleLine
    mark.fmt = name
    mark.fmt_x = ""
    mark.fmt_y = ""
    view.insert_annotation(mark)

# room above the top blocks for their names
box = top.dbbox().enlarged(2, 12 if blocks else 2)
width = 1000 if blocks else 800
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 1, 1, 0, box, False)
