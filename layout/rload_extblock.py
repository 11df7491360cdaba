"""Add the EXTBlock (111/0) that Magic leaves out of an rppd segment's GDS.

    python3 layout/rload_extblock.py drawn.gds segment.gds NEW_CELL_NAME

EXTBlock is the resistor's poly grown by 0.18 um (Rppd.d). Magic writes the body as PolyRes (128/0)
and only the heads as GatPoly (5/0), so both are grown.
"""
import sys

import klayout.db as db

source, target, name = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if poly.is_empty() or body.is_empty():
    sys.exit(f"{source}: no GatPoly (5/0) or PolyRes (128/0) in {top.name}")
poly += body
extblock = poly.sized(int(round(0.18 / layout.dbu))).merged()
top.shapes(layout.layer(111, 0)).insert(extblock)
top.name = name
layout.write(target)
