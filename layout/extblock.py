# Adds the EXTBlock layer (111/0) over every rppd in a GDS written by Magic.
import sys

import klayout.db as db

POLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
poly += db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
poly.merge()
salblock = db.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK)))
if salblock.is_empty():
    sys.exit("no SalBlock in %s, so no rppd was found" % path)

# Magic writes the body on the PolyRes marker and only the heads on poly.
# Its own rule grows the whole resistor, heads included, by 0.18 um.
block = poly.interacting(salblock).sized(180).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(path)
print("EXTBlock over %d resistors" % poly.interacting(salblock).count())
