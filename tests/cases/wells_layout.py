"""Write a small GDS with wells and poly resistors of known size."""

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wells_case")


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    top.shapes(index).insert(db.DBox(x1, y1, x2, y2))


# deep n-well 20 x 12 um with two p-well holes in its n-well
box((64, 18), 0, 0, 20, 12)
ring = db.Region(db.Box(-400, -400, 20400, 12400))
ring -= db.Region(db.Box(2000, 2000, 8000, 10000))
ring -= db.Region(db.Box(11000, 2000, 18000, 10000))
top.shapes(layout.layer(64, 20)).insert(ring)

# poly resistor 1 um wide and 20 um long
box((66, 20), 30, 0, 31, 20)
box((66, 13), 30, 0, 31, 20)

# res_high_po body 0.35 um wide and 14 um long under its p+ poly implant
box((66, 20), 34, 0, 34.35, 16.16)
box((66, 13), 34, 1.08, 34.35, 15.08)
box((86, 20), 33.54, -0.2, 34.81, 16.36)

layout.write(sys.argv[1])
