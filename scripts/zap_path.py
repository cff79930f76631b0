"""Zap-path resistance and current density from the core's GDS."""

import argparse
import math
import os
import re
import sys

# Hold the linear algebra to one thread: the machine is shared, and the blocks are small.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import klayout.db as db
import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# GDS layers of sky130
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "nwell": (64, 20), "dnwell": (64, 18), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
METAL_ORDER = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_BETWEEN = {"mcon": ("li", "met1"), "via1": ("met1", "met2"), "via2": ("met2", "met3"),
               "via3": ("met3", "met4"), "via4": ("met4", "met5")}
LABEL_PURPOSES = (5, 16)
PIN_PURPOSE = 16

# Kit resistor figures, typical and high
# Cuts come from rescap/res_typical__cap_typical.spice and res_high__cap_high.spice
# (rcn, rcp, rcl1, rcvia to rcvia4, ohm a cut). Metal sheets come from
# continuous/parameters_res_nom.spice and parameters_res_high.spice, because the
# res_generic models take their rsh from the sw_*_rs parameters there, not from
# the rm1 to rm5 of the rescap files. tc1 and tc2 are those of
# continuous/models_resistors.spice.
CUTS = {
    "licon_p": {"model": "mrcp", "typical": 600.0, "high": 789.0, "tc1": 5.250e-4, "tc2": 3.544e-6},
    "licon_n": {"model": "mrcn", "typical": 182.0, "high": 296.1, "tc1": 2.254e-4, "tc2": -1.038e-6},
    "mcon": {"model": "mrcl1", "typical": 9.3, "high": 18.61, "tc1": 1.067e-3, "tc2": -5.324e-6},
    "via1": {"model": "mrcvia", "typical": 4.5, "high": 11.85, "tc1": 1.081e-3, "tc2": -1.903e-7},
    "via2": {"model": "mrcvia2", "typical": 3.41, "high": 6.623, "tc1": 2.366e-3, "tc2": -1.025e-5},
    "via3": {"model": "mrcvia3", "typical": 3.41, "high": 6.623, "tc1": 2.366e-3, "tc2": -1.025e-5},
    "via4": {"model": "mrcvia4", "typical": 0.38, "high": 0.7377, "tc1": 1.770e-3, "tc2": -1.600e-7},
}
METALS = {
    "li": {"model": "sky130_fd_pr__res_generic_l1", "typical": 12.3, "high": 14.8,
           "tc1": 6.045e-4, "tc2": -3.693e-7, "thickness": 0.1},
    "met1": {"model": "sky130_fd_pr__res_generic_m1", "typical": 0.124, "high": 0.143,
             "tc1": 3.179e-3, "tc2": 3.094e-7, "thickness": 0.36},
    "met2": {"model": "sky130_fd_pr__res_generic_m2", "typical": 0.124, "high": 0.143,
             "tc1": 3.161e-3, "tc2": -7.272e-7, "thickness": 0.36},
    "met3": {"model": "sky130_fd_pr__res_generic_m3", "typical": 0.046, "high": 0.053,
             "tc1": 3.424e-3, "tc2": -7.739e-7, "thickness": 0.845},
    "met4": {"model": "sky130_fd_pr__res_generic_m4", "typical": 0.046, "high": 0.053,
             "tc1": 3.424e-3, "tc2": -7.739e-7, "thickness": 0.845},
    "met5": {"model": "sky130_fd_pr__res_generic_m5", "typical": 0.0275, "high": 0.032,
             "tc1": 3.500e-3, "tc2": -7.500e-7, "thickness": 1.26},
}
CUT_ORDER = ["licon_p", "licon_n", "mcon", "via1", "via2", "via3", "via4"]

# Squares are counted on drawn widths. The kit's models narrow met1 and met2 by
# 0.039 um (0.064 um high), which adds 20 to 39 % on a 0.23 um strip and is left out.

# The models give tref = 30, which ngspice 45 ignores ("unrecognized parameter"),
# so the simulation counts temperature from its tnom of 27 C. The count does the
# same, to agree with it.
TNOM = 27.0
CORNERS = [("typical_27c", "typical", 27.0), ("high_27c", "high", 27.0), ("high_105c", "high", 105.0)]

# Zap current and the limits it is held to
ZAP_CURRENT = 1.33
DENSITY_LIMIT = 25.0
KIT_CELL_LICON_MA = 0.8

# Below these shares of the path's current and resistance a cut or layer counts as idle
IDLE_CUT = 1e-6
IDLE_SHARE = 1e-9

# The kit's own rs_int where an instance gives none
KIT_RS_INT = {"sky130_fd_pr__diode_pw2nd_05v5": 981e-12, "sky130_fd_pr__diode_pd2nw_05v5": 600e-12}

# Paths and the diodes on them, anode net then cathode net
DIODE_ROLES = {
    "d1": ("stack", "PAD{x}", "MUP{x}", "XD1"),
    "d2": ("stack", "MUP{x}", "VDD_ESD{x}", "XD2"),
    "d3": ("stack", "VSS_ESD{x}", "MDN{x}", "XD3"),
    "d4": ("stack", "MDN{x}", "PAD{x}", "XD4"),
    "sec_up": ("nwell", "IN{x}", "VDD_SEC", "XDsec_up"),
    "sec_down": ("substrate", "VSS_SEC", "IN{x}", "XDsec_dn"),
}

# Each path as a list of steps: a port, a diode terminal ("d1.anode") or a diode
PATHS = {
    "upper": ["port:PAD{x}", "d1.anode", "d1", "d1.cathode", "d2.anode", "d2", "d2.cathode",
              "port:VDD_ESD{x}"],
    "lower": ["port:VSS_ESD{x}", "d3.anode", "d3", "d3.cathode", "d4.anode", "d4", "d4.cathode",
              "port:PAD{x}"],
    "secondary_up": ["port:IN{x}", "sec_up.anode", "sec_up", "sec_up.cathode", "port:VDD_SEC"],
    "secondary_down": ["port:VSS_SEC", "sec_down.anode", "sec_down", "sec_down.cathode",
                       "port:IN{x}"],
}
PATH_ORDER = ["upper", "lower", "secondary_up", "secondary_down"]

# The pins of the one block, and each path's chain from pin to pin
# The stacks have a chain for each pad, because each network has its own rail ports. Both
# secondary diodes of a kind share one port, so the larger of their paths stands for both.
PINS = "UPPER_P LOWER_P UPPER_N LOWER_N SEC_UP SEC_DOWN VDD VSS"
CHAINS = {
    "upper": ("UPPER_{x}", "VDD"),
    "lower": ("VSS", "LOWER_{x}"),
    "secondary_up": ("SEC_UP", "VDD"),
    "secondary_down": ("VSS", "SEC_DOWN"),
}
SHARED = {"secondary_up", "secondary_down"}


class ZapError(Exception):
    pass


def progress(message):
    print(f"zap_path: {message}", file=sys.stderr, flush=True)


def corner_value(entry, corner, temperature):
    delta = temperature - TNOM
    return entry[corner] * (1.0 + entry["tc1"] * delta + entry["tc2"] * delta * delta)



class Drawing:
    """Flat layers, port labels and pins of the top cell."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise ZapError(f"no GDS at {path}")
        layout = db.Layout()
        try:
            layout.read(path)
        except Exception as error:
            raise ZapError(f"cannot read {path} as a layout: {error}")
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ZapError(f"{path} has {len(tops)} top cells, not one")
        top = tops[0]
        self.name = top.name
        self.dbu = layout.dbu

        # Flatten every layer
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()

        # Read the top cell's own labels and pins
        self.labels = []
        self.pins = {metal: db.Region() for metal in METAL_ORDER}
        for metal in METAL_ORDER:
            layer = LAYERS[metal][0]
            for purpose in LABEL_PURPOSES:
                index = layout.find_layer(layer, purpose)
                if index is None:
                    continue
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        text = shape.text
                        self.labels.append((text.string, metal, db.Point(text.x, text.y)))
                    elif purpose == PIN_PURPOSE and (shape.is_box() or shape.is_polygon()
                                                     or shape.is_path()):
                        self.pins[metal].insert(shape.polygon)
        progress(f"read {path}, top cell {self.name}, {len(self.labels)} labels")


class Connectivity:
    """Nets of the drawing, named by the top cell's labels."""

    def __init__(self, drawing):
        self.drawing = drawing
        regions = drawing.regions
        # Cut diffusion under gates, so that no channel joins a source to its drain
        active = regions["diff"] - regions["poly"]
        derived = {
            "ndiff": active & regions["nsdm"],
            "pdiff": active & regions["psdm"],
            "ntap": regions["tap"] & regions["nsdm"],
            "ptap": regions["tap"] & regions["psdm"],
        }
        self.diffusion = {name: region.merged() for name, region in derived.items()}

        # Build a flat layout of the conducting layers
        flat = db.Layout()
        flat.dbu = drawing.dbu
        cell = flat.create_cell(drawing.name)
        indexes = {}
        conductors = dict(self.diffusion)
        conductors["licon"] = regions["licon"]
        for name in METAL_ORDER + list(CUT_BETWEEN):
            conductors[name] = regions[name]
        for name, region in conductors.items():
            indexes[name] = flat.layer()
            cell.shapes(indexes[name]).insert(region)
        text_indexes = {}
        for metal in METAL_ORDER:
            text_indexes[metal] = flat.layer()
        for string, metal, point in drawing.labels:
            cell.shapes(text_indexes[metal]).insert(db.Text(string, db.Trans(point)))

        # Connect the stack from diffusion to met5
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        self.layers = {name: l2n.make_layer(index, name) for name, index in indexes.items()}
        texts = {metal: l2n.make_text_layer(index, f"{metal}_label")
                 for metal, index in text_indexes.items()}
        for layer in self.layers.values():
            l2n.connect(layer)
        for name in self.diffusion:
            l2n.connect(self.layers[name], self.layers["licon"])
        l2n.connect(self.layers["licon"], self.layers["li"])
        for cut, (below, above) in CUT_BETWEEN.items():
            l2n.connect(self.layers[below], self.layers[cut])
            l2n.connect(self.layers[cut], self.layers[above])
        for metal in METAL_ORDER:
            l2n.connect(self.layers[metal], texts[metal])
        l2n.extract_netlist()
        self.l2n = l2n

        # Keep the flat layout for as long as the extractor refers to it
        self.flat = flat

        # Name each net by its labels
        self.ports = {}
        for string, metal, point in drawing.labels:
            net = l2n.probe_net(self.layers[metal], point)
            if net is None:
                raise ZapError(f"port label {string} at {self.where(point)} is on no {metal}")
            self.ports.setdefault(string, []).append((net, metal, point))
        self.net_names = {}
        for string, entries in self.ports.items():
            for net, _, _ in entries:
                self.net_names.setdefault(net.cluster_id, set()).add(string)
        for names in self.net_names.values():
            if len(names) > 1:
                raise ZapError(f"ports {' and '.join(sorted(names))} are one net in the drawing")
        progress(f"extracted connectivity, {len(self.ports)} port labels")

    def where(self, point):
        return f"({point.x * self.drawing.dbu:.3f}, {point.y * self.drawing.dbu:.3f}) um"

    def name_of(self, net):
        names = self.net_names.get(net.cluster_id)
        return next(iter(names)) if names else None

    def port_net(self, label):
        if label not in self.ports:
            raise ZapError(f"no port label {label} in the top cell")
        nets = {net.cluster_id: net for net, _, _ in self.ports[label]}
        if len(nets) > 1:
            raise ZapError(f"port label {label} sits on {len(nets)} nets that the drawing does not join")
        return next(iter(nets.values()))

    def net_at(self, layer, polygon):
        point = interior_point(polygon)
        return self.l2n.probe_net(self.layers[layer], point)

    def shapes(self, net, layer):
        shapes = db.Shapes()
        self.l2n.shapes_of_net(net, self.layers[layer], True, shapes)
        return db.Region(shapes)


def interior_point(polygon):
    """A point inside a polygon, the mean of its first trapezoid's corners."""
    for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
        corners = list(piece.each_point_hull())
        return db.Point(sum(point.x for point in corners) // len(corners),
                        sum(point.y for point in corners) // len(corners))
    raise ZapError("empty polygon")



class Terminal:
    """One side of a diode: its diffusion with licons, taken as one node."""

    def __init__(self, diffusion, kind, net):
        self.diffusion = diffusion
        self.kind = kind
        self.net = net


class Diode:
    def __init__(self, kind, anode, cathode, where):
        self.kind = kind
        self.anode = anode
        self.cathode = cathode
        self.where = where


def terminal_of(conn, diffusion, layer, kind, what):
    licons = conn.drawing.regions["licon"]
    contacted = diffusion.interacting(licons)
    nets = {}
    for polygon in contacted.each():
        net = conn.net_at(layer, polygon)
        if net is not None:
            nets[net.cluster_id] = net
    if len(nets) > 1:
        names = sorted(conn.name_of(net) or "an unnamed net" for net in nets.values())
        raise ZapError(f"{what} is split over {len(nets)} nets ({', '.join(names)})")
    net = next(iter(nets.values())) if nets else None
    return Terminal(contacted, kind, net)


def find_diodes(conn):
    regions = conn.drawing.regions
    unit = conn.drawing.dbu
    nwell = regions["nwell"]
    dnwell = regions["dnwell"]

    # Take diffusion that no gate crosses, so diodes rather than transistors
    free = regions["diff"].not_interacting(regions["poly"])
    ndiff = (free & regions["nsdm"]).merged()
    pdiff = (free & regions["psdm"]).merged()
    ntap = conn.diffusion["ntap"]
    ptap = conn.diffusion["ptap"]

    def where(region):
        box = region.bbox()
        return f"({box.center().x * unit:.2f}, {box.center().y * unit:.2f}) um"

    diodes = []

    # Find the diodes of one kind, one a well, the diffusion in the well against the well's taps
    # The p side is the anode: the taps of an isolated p-well, or the p+ in an n-well.
    def well_diodes(wells, diffusion, taps_region, kind, diffusion_layer, tap_layer, names):
        diffusion_name, tap_name, well_name = names
        for well in wells.each():
            inside = db.Region(well)
            pieces = diffusion.inside(inside)
            if pieces.is_empty():
                continue
            taps = taps_region.inside(inside)
            place = where(pieces)
            if taps.is_empty():
                raise ZapError(f"the {well_name} at {place} has a diode of {diffusion_name} but no {tap_name}")
            own = terminal_of(conn, pieces, diffusion_layer, diffusion_layer[0],
                              f"the {diffusion_name} of the diode at {place}")
            tapped = terminal_of(conn, taps, tap_layer, tap_layer[0], f"the {tap_name} of the diode at {place}")
            anode, cathode = (tapped, own) if tap_layer[0] == "p" else (own, tapped)
            diodes.append(Diode(kind, anode, cathode, place))

    well_diodes((dnwell - nwell).merged(), ndiff, ptap, "stack", "ndiff", "ptap",
                ("n+", "p+ tap", "isolated p-well"))
    well_diodes(nwell, pdiff, ntap, "nwell", "pdiff", "ntap", ("p+", "n-well tap", "n-well"))

    # Find n+ diodes in the substrate, each with the innermost p+ ring around it
    wells = (nwell + dnwell).merged()
    substrate_taps = list(ptap.outside(wells).each())
    hulls = [db.Region(db.Polygon(list(polygon.each_point_hull()))) for polygon in substrate_taps]
    groups = {}
    for island in ndiff.outside(wells).each():
        piece = db.Region(island)
        rings = [index for index, hull in enumerate(hulls) if not piece.inside(hull).is_empty()]
        if rings:
            ring = min(rings, key=lambda index: hulls[index].area())
        elif substrate_taps:
            ring = min(range(len(substrate_taps)),
                       key=lambda index: substrate_taps[index].bbox().distance(island.bbox()))
            progress(f"note: the n+ diode at {where(piece)} has no p+ ring around it, "
                     f"so the nearest p+ tap is taken as its anode")
        else:
            raise ZapError(f"the n+ diode at {where(piece)} has no p+ tap in the substrate")
        groups.setdefault(ring, db.Region()).insert(island)
    for ring, islands in groups.items():
        place = where(islands)
        taps = db.Region(substrate_taps[ring])
        diodes.append(Diode("substrate",
                            terminal_of(conn, taps, "ptap", "p", f"the p+ ring of the diode at {place}"),
                            terminal_of(conn, islands, "ndiff", "n", f"the n+ of the diode at {place}"),
                            place))
    progress(f"found {len(diodes)} diodes: "
             f"{sum(d.kind == 'stack' for d in diodes)} in isolated p-wells, "
             f"{sum(d.kind == 'nwell' for d in diodes)} in n-wells, "
             f"{sum(d.kind == 'substrate' for d in diodes)} in the substrate")
    return diodes


def describe(conn, net):
    if net is None:
        return "no licons"
    return conn.name_of(net) or "an unnamed net"


def assign_roles(conn, diodes, pads, roles_needed):
    """Name each needed diode by the nets of its terminals."""
    assigned = {}
    for pad in pads:
        for role in roles_needed:
            kind, anode, cathode, _ = DIODE_ROLES[role]
            anode = anode.format(x=pad)
            cathode = cathode.format(x=pad)
            matches = [diode for diode in diodes if diode.kind == kind
                       and diode.anode.net is not None and diode.cathode.net is not None
                       and conn.name_of(diode.anode.net) == anode
                       and conn.name_of(diode.cathode.net) == cathode]
            label = f"{role.upper()} of pad {pad} (anode {anode}, cathode {cathode})"
            if len(matches) > 1:
                raise ZapError(f"{label} is found {len(matches)} times, at "
                               + " and ".join(diode.where for diode in matches))
            if not matches:
                for name in (anode, cathode):
                    conn.port_net(name)
                for diode in diodes:
                    names = (conn.name_of(diode.anode.net) if diode.anode.net else None,
                             conn.name_of(diode.cathode.net) if diode.cathode.net else None)
                    if diode.kind == kind and (names[0] == anode) != (names[1] == cathode):
                        side, want = ("cathode", cathode) if names[0] == anode else ("anode", anode)
                        other, name = ("anode", anode) if side == "cathode" else ("cathode", cathode)
                        raise ZapError(f"{label} is not found: the diode at {diode.where} has its {other} "
                                       f"on {name}, but its {side} does not connect to port {want}")
                found = [f"anode {describe(conn, d.anode.net)}, cathode {describe(conn, d.cathode.net)} "
                         f"at {d.where}" for d in diodes if d.kind == kind]
                raise ZapError(f"{label} is not found; diodes of its kind: "
                               + ("; ".join(found) if found else "none"))
            assigned[(pad, role)] = matches[0]
    return assigned


MATERIALS = METAL_ORDER + CUT_ORDER
STANDARD_CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}


def grid_lines(edges, low, high, step):
    """Grid lines through every edge, no two further apart than step."""
    edges = np.unique(np.clip(np.asarray(edges, dtype=float), low, high))
    lines = [edges[:1]]
    for first, last in zip(edges[:-1], edges[1:]):
        parts = max(1, int(math.ceil((last - first) / step - 1e-9)))
        lines.append(first + (last - first) * np.arange(1, parts + 1) / parts)
    lines = np.concatenate(lines)
    lines[-1] = edges[-1]
    return lines


def cut_boxes(region, layer, unit):
    """Each cut as a box with the number of standard cuts it holds."""
    side = STANDARD_CUT[layer] / unit
    boxes = []
    for polygon in region.each():
        box = polygon.bbox()
        count = max(1, int(round(polygon.area() / (side * side))))
        if count > 1:
            progress(f"note: a {layer} of {box.width() * unit:.3f} x {box.height() * unit:.3f} um "
                     f"counts as {count} cuts")
        boxes.append((box.left, box.bottom, box.right, box.top, count))
    return np.array(boxes, dtype=float).reshape(-1, 5)


class Network:
    """Resistor network of one net between two terminals, entry node 0 and exit node 1."""

    def __init__(self, unit, step):
        self.unit = unit
        self.step = step / unit
        self.nodes = 2
        self.links = []
        self.chords = []
        self.chord_count = 0
        self.cuts = []
        self.announce = True

    def add_links(self, a, b, material, factor, cut=None, chord=None):
        size = len(a)
        self.links.append((np.asarray(a, dtype=np.int64), np.asarray(b, dtype=np.int64),
                           np.full(size, MATERIALS.index(material), dtype=np.int64),
                           np.asarray(factor, dtype=float),
                           np.full(size, -1, dtype=np.int64) if cut is None else np.asarray(cut, dtype=np.int64),
                           np.full(size, -1, dtype=np.int64) if chord is None else np.asarray(chord, dtype=np.int64)))

    def mesh(self, polygon, metal, attachments):
        """Cells of one polygon with their links; returns the cells under each attachment."""
        box = polygon.bbox()
        xs = [box.left, box.right]
        ys = [box.bottom, box.top]
        for point in polygon.each_point_hull():
            xs.append(point.x)
            ys.append(point.y)
        for hole in range(polygon.holes()):
            for point in polygon.each_point_hole(hole):
                xs.append(point.x)
                ys.append(point.y)
        near = []
        for key, (x1, y1, x2, y2) in attachments:
            x1, y1 = max(x1, box.left), max(y1, box.bottom)
            x2, y2 = min(x2, box.right), min(y2, box.top)
            if x1 < x2 and y1 < y2:
                near.append((key, x1, y1, x2, y2))
                if key[0] == "pin":
                    xs += [x1, x2]
                    ys += [y1, y2]
        x_lines = grid_lines(xs, box.left, box.right, self.step)
        y_lines = grid_lines(ys, box.bottom, box.top, self.step)
        width = np.diff(x_lines)
        height = np.diff(y_lines)

        # Mark the cells inside, exactly for rectangles and by centre otherwise
        inside = np.zeros((len(height), len(width)), dtype=bool)
        for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
            part = piece.bbox()
            i0, i1 = np.searchsorted(x_lines, [part.left, part.right])
            j0, j1 = np.searchsorted(y_lines, [part.bottom, part.top])
            if piece.is_box():
                inside[j0:j1, i0:i1] = True
                continue
            for j in range(j0, j1):
                for i in range(i0, i1):
                    centre = db.Point(int(round((x_lines[i] + x_lines[i + 1]) / 2)),
                                      int(round((y_lines[j] + y_lines[j + 1]) / 2)))
                    if piece.inside(centre):
                        inside[j, i] = True
        cells = np.full(inside.shape, -1, dtype=np.int64)
        count = int(inside.sum())
        cells[inside] = np.arange(self.nodes, self.nodes + count)
        self.nodes += count
        unit = self.unit
        thickness = METALS[metal]["thickness"]

        # Link neighbours across each vertical and horizontal face
        for axis in (1, 0):
            if axis == 1:
                pairs = inside[:, :-1] & inside[:, 1:]
                rows, columns = np.nonzero(pairs)
                a, b = cells[rows, columns], cells[rows, columns + 1]
                squares = (width[columns] + width[columns + 1]) / 2 / height[rows]
                face = height[rows] * unit
                line, position = columns + 1, rows
                x_at = x_lines[line]
                y_at = (y_lines[rows] + y_lines[rows + 1]) / 2
            else:
                pairs = inside[:-1, :] & inside[1:, :]
                rows, columns = np.nonzero(pairs)
                a, b = cells[rows, columns], cells[rows + 1, columns]
                squares = (height[rows] + height[rows + 1]) / 2 / width[columns]
                face = width[columns] * unit
                line, position = rows + 1, columns
                x_at = (x_lines[columns] + x_lines[columns + 1]) / 2
                y_at = y_lines[line]
            if len(a) == 0:
                continue

            # Group faces into sections, runs of neighbouring faces along one grid line
            order = np.lexsort((position, line))
            a, b, squares, face = a[order], b[order], squares[order], face[order]
            line, position, x_at, y_at = line[order], position[order], x_at[order], y_at[order]
            start = np.ones(len(a), dtype=bool)
            start[1:] = (line[1:] != line[:-1]) | (position[1:] != position[:-1] + 1)
            chord = np.cumsum(start) - 1 + self.chord_count
            sections = int(start.sum())
            length = np.bincount(chord - self.chord_count, weights=face, minlength=sections)
            x_mid = np.bincount(chord - self.chord_count, weights=x_at * face, minlength=sections) / length
            y_mid = np.bincount(chord - self.chord_count, weights=y_at * face, minlength=sections) / length
            self.chords.append(np.column_stack([np.full(sections, MATERIALS.index(metal)),
                                                length * thickness, x_mid * unit, y_mid * unit]))
            self.chord_count += sections
            self.add_links(a, b, metal, squares, chord=chord)

        # Collect the cells under each cut or pin, weighted by the area they share
        # Cuts draw no grid lines of their own: a via array would otherwise split a
        # wide bus into cells of a cut's size, and the cuts' own resistance is far above
        # the metal's within a cell.
        found = {}
        for key, x1, y1, x2, y2 in near:
            i0 = max(0, np.searchsorted(x_lines, x1, side="right") - 1)
            i1 = np.searchsorted(x_lines, x2, side="left")
            j0 = max(0, np.searchsorted(y_lines, y1, side="right") - 1)
            j1 = np.searchsorted(y_lines, y2, side="left")
            across = np.minimum(x_lines[i0 + 1:i1 + 1], x2) - np.maximum(x_lines[i0:i1], x1)
            along = np.minimum(y_lines[j0 + 1:j1 + 1], y2) - np.maximum(y_lines[j0:j1], y1)
            shared = np.outer(along, across)
            under = inside[j0:j1, i0:i1] & (shared > 0)
            if under.any():
                found[key] = (cells[j0:j1, i0:i1][under], shared[under])
        return found


class Port:
    def __init__(self, label):
        self.label = label


def pin_boxes(conn, label):
    """Boxes where a port's pins meet its metal, by the pin shapes under its labels."""
    boxes = []
    unit = conn.drawing.dbu
    for _, metal, point in conn.ports[label]:
        pins = [pin.bbox() for pin in conn.drawing.pins[metal].each() if pin.bbox().contains(point)]
        if not pins:
            half = int(round(0.25 / unit))
            pins = [db.Box(point.x - half, point.y - half, point.x + half, point.y + half)]
            progress(f"note: port {label} has no pin shape under its label, "
                     f"so a 0.5 um square about the label is taken")
        for pin in pins:
            boxes.append((metal, (pin.left, pin.bottom, pin.right, pin.top)))
    return boxes


def build_network(conn, net, ends, step):
    """The network of one net from ends[0] (node 0) to ends[1] (node 1)."""
    unit = conn.drawing.dbu
    network = Network(unit, step)
    metals = {metal: conn.shapes(net, metal).merged() for metal in METAL_ORDER}
    cuts = {cut: cut_boxes(conn.shapes(net, cut).merged(), cut, unit) for cut in CUT_BETWEEN}
    licons = conn.shapes(net, "licon").merged()

    # Collect what lands on each metal: cuts from below and above, licons, pins
    landing = {metal: [] for metal in METAL_ORDER}
    for cut, (below, above) in CUT_BETWEEN.items():
        for index, (x1, y1, x2, y2, _) in enumerate(cuts[cut]):
            landing[below].append((("cut", cut, index, "bottom"), (x1, y1, x2, y2)))
            landing[above].append((("cut", cut, index, "top"), (x1, y1, x2, y2)))
    licon_cuts = []
    for node, end in enumerate(ends):
        if isinstance(end, Port):
            for metal, box in pin_boxes(conn, end.label):
                landing[metal].append((("pin", node), box))
        else:
            kind = "licon_" + end.kind
            for index, (x1, y1, x2, y2, count) in enumerate(
                    cut_boxes(licons.interacting(end.diffusion), "licon", unit)):
                landing["li"].append((("licon", len(licon_cuts)), (x1, y1, x2, y2)))
                licon_cuts.append((node, kind, count, (x1 + x2) / 2, (y1 + y2) / 2))

    # Mesh every polygon, offering it the landings inside its box
    under = {}
    for metal in METAL_ORDER:
        if metals[metal].is_empty():
            continue
        boxes = np.array([box for _, box in landing[metal]], dtype=float).reshape(-1, 4)
        for polygon in metals[metal].each():
            box = polygon.bbox()
            near = np.nonzero((boxes[:, 0] < box.right) & (boxes[:, 2] > box.left)
                              & (boxes[:, 1] < box.top) & (boxes[:, 3] > box.bottom))[0]
            found = network.mesh(polygon, metal, [landing[metal][index] for index in near])
            for key, cells in found.items():
                under.setdefault(key, []).append(cells)

    def cells_of(key):
        parts = under.get(key, [])
        if not parts:
            return None, None
        return np.concatenate([part[0] for part in parts]), np.concatenate([part[1] for part in parts])

    # Join each cut's two sides through a node of its own, half its resistance each side
    def join(kind, count, bottom, top, x, y):
        body = network.nodes
        network.nodes += 1
        cut = len(network.cuts)
        network.cuts.append((MATERIALS.index(kind), count, x * unit, y * unit))
        for side, (cells, area) in (("bottom", bottom), ("top", top)):
            factor = area.sum() / (2.0 * count * area)
            network.add_links(np.full(len(cells), body), cells, kind, factor,
                              cut=np.full(len(cells), cut) if side == "top" else None)

    for cut in CUT_BETWEEN:
        for index, (x1, y1, x2, y2, count) in enumerate(cuts[cut]):
            bottom = cells_of(("cut", cut, index, "bottom"))
            top = cells_of(("cut", cut, index, "top"))
            if bottom[0] is not None and top[0] is not None:
                join(cut, count, bottom, top, (x1 + x2) / 2, (y1 + y2) / 2)
    for index, (node, kind, count, x, y) in enumerate(licon_cuts):
        top = cells_of(("licon", index))
        if top[0] is not None:
            join(kind, count, (np.array([node]), np.array([1.0])), top, x, y)

    # Merge the cells under each pin into its port's node
    remap = np.arange(network.nodes)
    for node in (0, 1):
        cells, _ = cells_of(("pin", node))
        if cells is not None:
            remap[cells] = node
    a, b, material, factor, cut, chord = (np.concatenate(column) for column in zip(*network.links))
    a, b = remap[a], remap[b]
    keep = a != b
    network.a, network.b = a[keep], b[keep]
    network.material, network.factor = material[keep], factor[keep]
    network.cut, network.chord = cut[keep], chord[keep]
    network.links = None
    network.chords = np.concatenate(network.chords).reshape(-1, 4)
    network.cuts = np.array(network.cuts, dtype=float).reshape(-1, 4)
    return network



def adjacency(count, a, b):
    ends = np.concatenate([a, b])
    others = np.concatenate([b, a])
    order = np.argsort(ends, kind="stable")
    return np.searchsorted(ends[order], np.arange(count + 1)), others[order]


def breadth_first(pointer, neighbours, start, blocked):
    """Level of every node reached from start without passing a blocked node, -1 elsewhere."""
    level = np.full(len(pointer) - 1, -1, dtype=np.int64)
    level[blocked] = -2
    level[start] = 0
    frontier = np.array([start])
    depth = 0
    while frontier.size:
        first, last = pointer[frontier], pointer[frontier + 1]
        sizes = last - first
        offsets = np.repeat(first - np.concatenate([[0], np.cumsum(sizes)[:-1]]), sizes) \
            + np.arange(sizes.sum())
        reached = np.unique(neighbours[offsets])
        reached = reached[level[reached] == -1]
        depth += 1
        level[reached] = depth
        frontier = reached
    level[blocked] = -1
    return level


def solve(network, values):
    """Node voltages with 1 A into node 0 and node 1 held at 0 V.

    Both ends are held (node 0 at 1 V) while solving, so that neither a diode's
    licons nor a pin widens the levels, and the result is scaled to 1 A after.
    """
    a, b = network.a, network.b
    conductance = 1.0 / (values[network.material] * network.factor)
    pointer, neighbours = adjacency(network.nodes, a, b)

    # Keep the part joined to the entry, which must reach the exit
    reach = breadth_first(pointer, neighbours, 0, [1])
    if not np.any(((a == 1) & (reach[b] >= 0)) | ((b == 1) & (reach[a] >= 0))):
        raise ZapError("no metal joins")

    # Level every piece left between the ends from a far node of its own
    remaining = reach > 0
    level = np.full(network.nodes, -1, dtype=np.int64)
    depth = 0
    while remaining.any():
        seed = int(np.argmax(remaining))
        piece = breadth_first(pointer, neighbours, seed, [0, 1])
        piece = breadth_first(pointer, neighbours, int(np.argmax(piece)), [0, 1])
        inside = piece >= 0
        level[inside] = piece[inside] + depth
        depth = level.max() + 1
        remaining &= ~inside

    # Number the unknowns level by level
    active = np.nonzero(level >= 0)[0]
    order = active[np.lexsort((active, level[active]))]
    deepest = level[order]
    bounds = np.searchsorted(deepest, np.arange(deepest.max() + 2))
    position = np.full(network.nodes, -1, dtype=np.int64)
    position[order] = np.arange(len(order)) - bounds[deepest]
    sizes = np.diff(bounds)
    if network.announce:
        progress(f"  {len(order)} unknowns in {len(sizes)} levels, largest {sizes.max()}")
        network.announce = False

    # Gather the matrix entries of each level and of each level with the next
    inner = (level[a] >= 0) & (level[b] >= 0)
    held = (level[a] >= 0) != (level[b] >= 0)
    free = np.where(level[a] >= 0, a, b)[held]
    fixed = np.where(level[a] >= 0, b, a)[held]
    rows = np.concatenate([a[inner], b[inner], a[inner], b[inner], free])
    columns = np.concatenate([a[inner], b[inner], b[inner], a[inner], free])
    entries = np.concatenate([conductance[inner], conductance[inner], -conductance[inner],
                              -conductance[inner], conductance[held]])
    load = np.zeros(network.nodes)
    np.add.at(load, free[fixed == 0], conductance[held][fixed == 0])
    step = level[columns] - level[rows]
    keep = step >= 0
    rows, columns, entries, step = rows[keep], columns[keep], entries[keep], step[keep]
    key = level[rows] * 2 + step
    sort = np.argsort(key, kind="stable")
    rows, columns, entries, key = rows[sort], columns[sort], entries[sort], key[sort]
    levels = len(sizes)
    split = np.searchsorted(key, np.arange(2 * levels + 1))

    def block(index, upper):
        low, high = split[2 * index + upper], split[2 * index + upper + 1]
        matrix = np.zeros((sizes[index], sizes[index + upper]))
        np.add.at(matrix, (position[rows[low:high]], position[columns[low:high]]), entries[low:high])
        return matrix

    # Eliminate level by level, then substitute back
    carried = []
    solved = []
    previous = None
    for index in range(levels):
        diagonal = block(index, 0)
        right = load[order[bounds[index]:bounds[index + 1]]].copy()
        if previous is not None:
            coupling, carry, value = previous
            diagonal -= coupling.T @ carry
            right -= coupling.T @ value
        inverse = np.linalg.inv(diagonal)
        value = inverse @ right
        solved.append(value)
        if index + 1 < levels:
            coupling = block(index, 1)
            carry = inverse @ coupling
            carried.append(carry)
            previous = (coupling, carry, value)
    voltage = np.zeros(network.nodes)
    voltage[0] = 1.0
    upper = solved[-1]
    voltage[order[bounds[levels - 1]:bounds[levels]]] = upper
    for index in range(levels - 2, -1, -1):
        upper = solved[index] - carried[index] @ upper
        voltage[order[bounds[index]:bounds[index + 1]]] = upper

    # Scale from 1 V to 1 A
    voltage[(reach < 0)] = 0.0
    current = conductance * (voltage[a] - voltage[b])
    leaving = current[a == 0].sum() - current[b == 0].sum()
    return voltage / leaving, current / leaving, conductance



def material_values(corner, temperature):
    return np.array([corner_value(METALS[name] if name in METALS else CUTS[name], corner, temperature)
                     for name in MATERIALS])


def spreading(path):
    """Each diode's spreading resistance, rs_int over area, from the schematic's esd_network."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ZapError(f"cannot read {path}: {error}")
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt\s+esd_network\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if body is None:
        raise ZapError(f"{path} has no esd_network subcircuit")
    found = {}
    for line in body.group(1).splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line))
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_fd_pr__diode")),
                     None)
        if model is None:
            continue
        if "area" not in parameters:
            raise ZapError(f"{path}: {words[0]} gives no area")
        area = number(parameters["area"], path)
        rs_int = number(parameters["rs_int"], path) if "rs_int" in parameters else KIT_RS_INT.get(model, 0.0)
        if area <= 0:
            raise ZapError(f"{path}: {words[0]} has area {area}")
        found[words[0]] = rs_int / area
    return found


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text, path):
    """A SPICE value: a number with an optional scale, or a braced arithmetic expression."""
    text = text.strip().strip("'")
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
            raise ZapError(f"{path}: cannot evaluate {text}")
        try:
            return float(eval(expression, {"__builtins__": {}}))
        except Exception:
            raise ZapError(f"{path}: cannot evaluate {text}")
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text, re.I)
    if match is None:
        raise ZapError(f"{path}: {text} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


class Segment:
    """One net of a path between two ends, solved at every corner."""

    def __init__(self, conn, net, ends, names, step):
        self.net_name = conn.name_of(net) or "unnamed"
        self.name = self.net_name.lower()
        self.ends = names
        try:
            network = build_network(conn, net, ends, step)
        except ZapError as error:
            raise ZapError(f"{error} on net {self.net_name}")
        self.ohm = {}
        self.share = {}
        peak = {}
        largest = {}
        for corner, process, temperature in CORNERS:
            values = material_values(process, temperature)
            try:
                voltage, current, conductance = solve(network, values)
            except ZapError:
                raise ZapError(f"no metal of net {self.net_name} joins {names[0]} to {names[1]}")
            power = current * current / conductance
            self.ohm[corner] = voltage[0]
            self.share[corner] = np.bincount(network.material, power, minlength=len(MATERIALS))
            total = self.share[corner].sum()
            if abs(total - voltage[0]) > 1e-6 * max(1.0, voltage[0]):
                raise ZapError(f"power and resistance disagree on net {self.net_name}")

            # Keep the worst cut and section of each layer over the corners
            top = network.cut >= 0
            through = np.abs(np.bincount(network.cut[top], current[top], minlength=len(network.cuts)))
            section = network.chord >= 0
            across = np.bincount(network.chord[section], np.abs(current[section]),
                                 minlength=len(network.chords))
            for table, values_of, worst in ((network.cuts, through / network.cuts[:, 1], largest),
                                            (network.chords, across / network.chords[:, 1], peak)):
                for material in np.unique(table[:, 0]).astype(int):
                    mine = np.nonzero(table[:, 0] == material)[0]
                    index = mine[np.argmax(values_of[mine])]
                    name = MATERIALS[material]
                    if values_of[index] > worst.get(name, (0.0,))[0]:
                        worst[name] = (values_of[index], table[index, 2], table[index, 3])
            if corner == CORNERS[0][0]:
                self.cuts = {}
                for kind, count, carried in zip(network.cuts[:, 0], network.cuts[:, 1], through):
                    if carried > IDLE_CUT:
                        name = MATERIALS[int(kind)]
                        self.cuts[name] = self.cuts.get(name, 0) + int(count)
                typical = values
        # Drop layers whose share is rounding noise, such as li between stacked cuts
        share = self.share[CORNERS[0][0]].copy()
        share[share < IDLE_SHARE * share.sum()] = 0.0
        self.share_typical = share
        self.equivalent = {kind: typical[MATERIALS.index(kind)] / share[MATERIALS.index(kind)]
                           for kind in CUT_ORDER if share[MATERIALS.index(kind)] > 0}
        self.squares = {metal: share[MATERIALS.index(metal)] / typical[MATERIALS.index(metal)]
                        for metal in METAL_ORDER if share[MATERIALS.index(metal)] > 0}
        self.ohm_of = {name: share[MATERIALS.index(name)] for name in MATERIALS
                       if share[MATERIALS.index(name)] > 0}

        # Scale to the zap current: mA a cut, MA/cm2 from A/um2
        self.largest = {kind: (value * ZAP_CURRENT * 1e3, x, y) for kind, (value, x, y) in largest.items()}
        self.peak = {metal: (value * ZAP_CURRENT * 100.0, x, y) for metal, (value, x, y) in peak.items()
                     if metal in self.squares}


class Path:
    def __init__(self, conn, diodes, spread, pad, kind, step):
        self.pad = pad
        self.kind = kind
        self.prefix = f"pad{pad.lower()}_{kind}"
        self.items = []
        steps = [entry.format(x=pad) for entry in PATHS[kind]]
        ends = []
        for entry in steps:
            if entry.startswith("port:"):
                label = entry[5:]
                ends.append((Port(label), f"port {label}", conn.port_net(label)))
            elif "." in entry:
                role, side = entry.split(".")
                terminal = getattr(diodes[(pad, role)], side)
                kind_name = "p+" if terminal.kind == "p" else "n+"
                ends.append((terminal, f"{role.upper()}'s {kind_name} licons", terminal.net))
            else:
                instance = DIODE_ROLES[entry][3]
                if instance not in spread:
                    raise ZapError(f"esd_network has no {instance}, so {entry.upper()} has no spreading figure")
                ends.append(("diode", entry, spread[instance]))
        self.spreading = 0.0
        index = 0
        while index < len(ends):
            first = ends[index]
            if first[0] == "diode":
                self.items.append(("diode", first[1], first[2]))
                self.spreading += first[2]
                index += 1
                continue
            second = ends[index + 1]
            if first[2].cluster_id != second[2].cluster_id:
                raise ZapError(f"the {kind.replace('_', ' ')} path of pad {pad} breaks: "
                               f"{first[1]} and {second[1]} are on different nets "
                               f"({conn.name_of(first[2]) or 'unnamed'}, {conn.name_of(second[2]) or 'unnamed'})")
            progress(f"pad {pad} {kind} path: net {conn.name_of(first[2])}, {first[1]} to {second[1]}")
            self.items.append(("net", Segment(conn, first[2], [first[0], second[0]],
                                              [first[1], second[1]], step)))
            index += 2
        self.segments = [item[1] for item in self.items if item[0] == "net"]

        # Sum the path
        self.ohm = {corner: sum(segment.ohm[corner] for segment in self.segments) for corner, _, _ in CORNERS}
        typical = material_values(CORNERS[0][1], CORNERS[0][2])
        share = sum(segment.share_typical for segment in self.segments)
        self.cuts = {}
        for segment in self.segments:
            for kind_name, count in segment.cuts.items():
                self.cuts[kind_name] = self.cuts.get(kind_name, 0) + count
        self.equivalent = {name: typical[MATERIALS.index(name)] / share[MATERIALS.index(name)]
                           for name in CUT_ORDER if share[MATERIALS.index(name)] > 0}
        self.squares = {name: share[MATERIALS.index(name)] / typical[MATERIALS.index(name)]
                        for name in METAL_ORDER if share[MATERIALS.index(name)] > 0}
        self.largest = {}
        self.peak = (0.0, "", "", 0.0, 0.0)
        for segment in self.segments:
            for name, value in segment.largest.items():
                if value[0] > self.largest.get(name, (0.0,))[0]:
                    self.largest[name] = value
            for metal, (value, x, y) in segment.peak.items():
                if value > self.peak[0]:
                    self.peak = (value, segment.net_name, metal, x, y)


CUT_WORDS = {"licon_p": "licons on p+", "licon_n": "licons on n+", "mcon": "mcons", "via1": "via1s",
             "via2": "via2s", "via3": "via3s", "via4": "via4s"}


def figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.5g}"


def place(x, y):
    return f"at ({x:.2f}, {y:.2f}) um"


def cut_line(name, kind, value, x, y):
    ratio = f"{value / KIT_CELL_LICON_MA:.3g} times the kit cell's licon, " if kind.startswith("licon") else ""
    return f"{name} = {figure(value)}  # {ratio}{place(x, y)}"


def density_line(name, value, x, y):
    mark = f"over {DENSITY_LIMIT:g} MA/cm2, " if value > DENSITY_LIMIT else ""
    return f"{name} = {figure(value)}  # {mark}{place(x, y)}"


def report(paths, gds, cell):
    lines = [f"# zap paths of {cell} from {gds}",
             f"# {ZAP_CURRENT:g} A through each path, metal held to {DENSITY_LIMIT:g} MA/cm2, "
             f"the kit's 2 kV cell at {KIT_CELL_LICON_MA:g} mA a licon",
             f"zap_current_a = {figure(ZAP_CURRENT)}",
             f"density_limit_ma_cm2 = {figure(DENSITY_LIMIT)}",
             f"kit_cell_licon_ma = {figure(KIT_CELL_LICON_MA)}"]
    for path in paths:
        prefix = path.prefix
        route = []
        for item in path.items:
            route.append(item[1].upper() if item[0] == "diode" else f"net {item[1].net_name}")
        lines += ["", f"# pad {path.pad}, {path.kind.replace('_', ' ')} path: " + ", ".join(route)]
        for item in path.items:
            if item[0] == "diode":
                lines.append(f"{prefix}_{item[1]}_spreading_ohm = {figure(item[2])}")
                continue
            segment = item[1]
            name = f"{prefix}_{segment.name}"
            lines.append(f"# net {segment.net_name}, {segment.ends[0]} to {segment.ends[1]}")
            for corner, _, _ in CORNERS:
                lines.append(f"{name}_ohm_{corner} = {figure(segment.ohm[corner])}")
            for kind in CUT_ORDER:
                if kind in segment.equivalent:
                    lines.append(f"{name}_{kind}_cuts = {segment.cuts.get(kind, 0)}")
                    lines.append(f"{name}_{kind}_equivalent = {figure(segment.equivalent[kind])}")
                    lines.append(f"{name}_{kind}_ohm = {figure(segment.ohm_of[kind])}")
                    lines.append(cut_line(f"{name}_{kind}_max_ma", kind, *segment.largest[kind]))
            for metal in METAL_ORDER:
                if metal in segment.squares:
                    lines.append(f"{name}_{metal}_squares = {figure(segment.squares[metal])}")
                    lines.append(f"{name}_{metal}_ohm = {figure(segment.ohm_of[metal])}")
                    lines.append(density_line(f"{name}_{metal}_peak_ma_cm2", *segment.peak[metal]))
        lines.append(f"# whole path, pad {path.pad} {path.kind.replace('_', ' ')}")
        for kind in CUT_ORDER:
            if kind in path.equivalent:
                lines.append(f"{prefix}_{kind}_cuts = {path.cuts.get(kind, 0)}")
                lines.append(f"{prefix}_{kind}_equivalent = {figure(path.equivalent[kind])}")
                lines.append(cut_line(f"{prefix}_{kind}_max_ma", kind, *path.largest[kind]))
        for metal in METAL_ORDER:
            if metal in path.squares:
                lines.append(f"{prefix}_{metal}_squares = {figure(path.squares[metal])}")
        lines.append(f"{prefix}_spreading_ohm = {figure(path.spreading)}")
        for corner, _, _ in CORNERS:
            lines.append(f"{prefix}_counted_ohm_{corner} = {figure(path.ohm[corner])}")
        for corner, _, _ in CORNERS:
            lines.append(f"{prefix}_total_ohm_{corner} = {figure(path.ohm[corner] + path.spreading)}")
        value, net, metal, x, y = path.peak
        lines.append(density_line(f"{prefix}_peak_ma_cm2", value, x, y)
                     + f", {metal} of net {net}")
    return lines


def netlist(paths, gds):
    """Each path's counted resistance as a chain of the kit's resistor models."""
    lines = ["* Zap-path resistance of the drawn core",
             f"* Generated by scripts/zap_path.py from the core's GDS ({os.path.basename(gds)}).",
             "* Do not edit: run make zap to write it again.",
             "*",
             "* Each cut kind is one model with m the equivalent number of cuts in parallel, and each",
             "* metal one model with l/w its equivalent squares. w is 100 um, so that the kit's width",
             "* correction dw (under 0.1 um below met5) changes no element by more than 0.1 %.",
             "* ngspice 45 takes a fractional m on a resistor model, so no count is rounded.",
             "* The diodes carry their own spreading resistance, which is not in this file."]
    lines += ["", f".subckt zap_path {PINS}"]
    for kind in PATH_ORDER:
        chosen = [path for path in paths if path.kind == kind]
        if kind in SHARED and chosen:
            larger = chosen[0]
            for other in chosen[1:]:
                if other.ohm["high_105c"] > larger.ohm["high_105c"] * (1 + 1e-6):
                    larger = other
            chosen = [larger]
        for path in chosen:
            first, last = (pin.format(x=path.pad) for pin in CHAINS[kind])
            tag = kind if kind in SHARED else f"{kind}_{path.pad.lower()}"
            others = ", ".join(f"pad {other.pad} {figure(other.ohm['high_105c'])} ohm"
                               for other in paths if other.kind == kind and other is not path)
            lines += ["", f"* {kind.replace('_', ' ')} path of pad {path.pad}, "
                      f"{figure(path.ohm['typical_27c'])} ohm typical and {figure(path.ohm['high_105c'])} ohm "
                      f"high at 105 C" + (f" (the larger; {others})" if kind in SHARED and others else "")]
            elements = []
            for segment in path.segments:
                short = re.sub(r"^(pad|mup|mdn|in)[pn]$", r"\1", segment.name)
                for kind_name in CUT_ORDER:
                    if kind_name in segment.equivalent:
                        elements.append((f"R{tag}_{short}_{kind_name}", CUTS[kind_name]["model"],
                                         f"m={figure(segment.equivalent[kind_name])}",
                                         f"{segment.cuts.get(kind_name, 0)} {CUT_WORDS[kind_name]}, "
                                         f"{figure(segment.equivalent[kind_name])} equivalent"))
                for metal in METAL_ORDER:
                    if metal in segment.squares:
                        elements.append((f"R{tag}_{short}_{metal}", METALS[metal]["model"],
                                         f"w=100 l={figure(100 * segment.squares[metal])}",
                                         f"{figure(segment.squares[metal])} squares"))
            node = first
            for index, (element, model, size, comment) in enumerate(elements):
                following = last if index == len(elements) - 1 else f"{tag}_{index + 1}"
                lines.append(f"{element} {node} {following} {model} {size} $ {comment}")
                node = following
    lines += ["", ".ends zap_path"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Count the zap paths of the core's GDS.")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="write the paths as SPICE subcircuits to this file")
    parser.add_argument("--esd-network", default=os.path.join(ROOT, "circuits", "esd_network.spice"),
                        help="schematic whose diodes give the spreading resistance")
    parser.add_argument("--pads", nargs="+", default=["P", "N"], choices=["P", "N"])
    parser.add_argument("--paths", nargs="+", default=PATH_ORDER, choices=PATH_ORDER)
    # Halving the step moves the core's stacks by under 0.1 % and its secondary paths by 0.3 %.
    parser.add_argument("--step", type=float, default=0.125, help="largest mesh cell side in um")
    options = parser.parse_args()
    try:
        spread = spreading(options.esd_network)
        drawing = Drawing(options.gds)
        conn = Connectivity(drawing)
        for pad in options.pads:
            for kind in options.paths:
                for entry in PATHS[kind]:
                    if entry.startswith("port:"):
                        conn.port_net(entry[5:].format(x=pad))
        diodes = find_diodes(conn)
        roles = [role for role in DIODE_ROLES
                 if any(entry.split(".")[0] == role for kind in options.paths for entry in PATHS[kind])]
        assigned = assign_roles(conn, diodes, options.pads, roles)
        paths = [Path(conn, assigned, spread, pad, kind, options.step)
                 for pad in options.pads for kind in options.paths]
    except ZapError as error:
        print(f"zap_path: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(paths, options.gds, drawing.name)), flush=True)
    if options.netlist:
        with open(options.netlist, "w") as handle:
            handle.write("\n".join(netlist(paths, options.gds)) + "\n")
        progress(f"wrote {options.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
