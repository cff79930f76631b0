"""Small GDS of one upper zap path."""

import sys

import klayout.db as db

# The reversed case puts the bridge's narrow half and its 2 vias last. The others
# leave out the VDD_ESDP label, add a second D1 or leave out the bridge.
variant = sys.argv[2] if len(sys.argv) > 2 else "basic"
if variant not in ("basic", "reversed", "no_label", "twice", "open"):
    sys.exit(f"zap_layout: unknown variant {variant}")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("zap_case")

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20),
          "dnwell": (64, 18), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "via1": (68, 44), "met2": (69, 20), "met1_label": (68, 5), "met1_pin": (68, 16)}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def cut(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def port(name, x1, x2):
    box("met1_pin", x1, 0, x2, 2)
    top.shapes(layout.layer(*LAYERS["met1_label"])).insert(
        db.DText(name, db.DTrans((x1 + x2) / 2, 1.0)))


def column(x, count, low=0.0, high=2.0):
    """Centres of count cuts spread evenly across a strip."""
    pitch = (high - low) / count
    return [(x, low + pitch * (index + 0.5)) for index in range(count)]


def diode(tap_x, finger_x, taps, fingers, shift=0.0):
    """An n+ diode in an isolated p-well: a p+ tap bar and one n+ finger, each 0.5 um wide."""
    west, east = tap_x - 0.5, finger_x + 1.0
    box("dnwell", west - 1.0, shift - 1.0, east + 1.0, shift + 3.0)
    ring = db.Region(db.Box(int((west - 1.4) * 1000), int((shift - 1.4) * 1000),
                            int((east + 1.4) * 1000), int((shift + 3.4) * 1000)))
    ring -= db.Region(db.Box(int(west * 1000), int((shift - 0.5) * 1000),
                             int(east * 1000), int((shift + 2.5) * 1000)))
    top.shapes(layout.layer(*LAYERS["nwell"])).insert(ring)
    box("tap", tap_x, shift, tap_x + 0.5, shift + 2.0)
    box("psdm", tap_x - 0.125, shift - 0.125, tap_x + 0.625, shift + 2.125)
    box("diff", finger_x, shift, finger_x + 0.5, shift + 2.0)
    box("nsdm", finger_x - 0.125, shift - 0.125, finger_x + 0.625, shift + 2.125)

    # Stack a licon, li and an mcon on every contact
    for x, count in ((tap_x + 0.25, taps), (finger_x + 0.25, fingers)):
        for cx, cy in column(x, count, shift, shift + 2.0):
            cut("licon", cx, cy, 0.17)
            box("li", cx - 0.2, cy - 0.15, cx + 0.2, cy + 0.15)
            cut("mcon", cx, cy, 0.17)


def vias(x, count, low, high):
    for cx, cy in column(x, count, low, high):
        cut("via1", cx, cy, 0.15)


# Every strip is 2 um wide and every cut group one column across its strip, so
# that each cut of a group carries the same current and squares are lengths over 2.

# PADP strip and D1
port("PADP", 0.0, 1.0)
box("met1", 0.0, 0.0, 21.0, 2.0)
diode(20.5, 22.0, 6, 3)

# MUPP from D1's cathode over a met2 bridge to D2's anode
box("met1", 22.0, 0.0, 30.0, 2.0)
box("met1", 40.0, 0.0, 48.0, 2.0)
if variant != "open":
    narrow, wide = (29.5, 35.0), (35.0, 40.5)
    if variant == "reversed":
        narrow, wide = wide, narrow
    box("met2", narrow[0], 0.5, narrow[1], 1.5)
    box("met2", wide[0], 0.0, wide[1], 2.0)
    for x in (29.775, 40.275):
        if narrow[0] < x < narrow[1]:
            vias(x, 2, 0.5, 1.5)
        else:
            vias(x, 6, 0.0, 2.0)
port("MUPP", 44.0, 45.0)
diode(47.5, 49.5, 4, 2)

# VDD_ESDP strip from D2's cathode
box("met1", 49.5, 0.0, 60.0, 2.0)
if variant != "no_label":
    port("VDD_ESDP", 59.0, 60.0)

# A second D1 under stubs of the same two strips
if variant == "twice":
    box("met1", 20.5, -6.0, 21.0, 0.0)
    box("met1", 22.0, -6.0, 22.5, 0.0)
    diode(20.5, 22.0, 2, 2, shift=-6.0)

layout.write(sys.argv[1])
