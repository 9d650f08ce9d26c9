import os

import pya

CORE = "build/gds/fw_core.gds"
OUTPUT = "build/gds/fw_slicer.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("fw_slicer")

LAYERS = {
    "active": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
LEVEL = {"metal1": 1, "metal2": 2, "metal3": 3, "metal4": 4, "metal5": 5}


def snap(value):
    return round(value * 200) / 200


class Frame:
    """drawing coordinates placed in the top cell"""

    def __init__(self, trans=None):
        self.trans = trans or pya.DCplxTrans()

    def moved(self, x=0.0, y=0.0, rotation=0, mirror=False):
        return Frame(self.trans * pya.DCplxTrans(1, rotation, mirror, x, y))

    def point(self, x, y):
        return self.trans * pya.DPoint(x, y)

    def box(self, name, x1, y1, x2, y2):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        top.shapes(layer[name]).insert(shape.transformed(self.trans))

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = self.trans * pya.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def label(self, text, metal, x, y):
        point = self.point(snap(x), snap(y))
        top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(pya.DText(text, point.x, point.y))

    def via(self, lower, upper, x, y):
        """a stack from metal `lower` up to metal `upper` (1..5) at one point"""
        for level in range(lower, upper):
            self.square(f"via{level}", x, y, 0.095)
            for metal in (level, level + 1):
                if metal not in (lower, upper):
                    self.box(f"metal{metal}", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
        for metal in (lower, upper):
            self.square(f"metal{metal}", x, y, 0.15)

    def via1(self, x, y):
        self.square("via1", x, y, 0.095)
        self.square("metal1", x, y, 0.155)
        self.square("metal2", x, y, 0.155)

    def topvia(self, x, y):
        """TopMetal1 down to a Metal5 pad"""
        self.square("topvia1", x, y, 0.21)
        self.square("metal5", x, y, 0.31)


here = Frame()
cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def tap(frame, kind, x, y):
    frame.place(pcell(kind, w="1u", l="1u"), x, y)


class Mos:
    """a single-finger device with its active's lower left corner at (x, y); left and right are the centres of
    its contact strips, gate the centre of its poly"""

    def __init__(self, frame, kind, w, l, x, y):
        self.frame, self.w, self.l = frame, w, l
        width = l + 0.68
        frame.place(pcell(kind, w=f"{w}u", l=f"{l}u", ng="1"), x, y)
        self.left, self.right, self.gate = x + 0.15, x + width - 0.15, x + 0.34 + l / 2
        self.bottom, self.top = y, y + w

    def contact(self, y):
        """a gate contact at height y, above or below the device"""
        frame, half = self.frame, max(0.15, self.l / 2)
        if y < self.bottom:
            frame.box("poly", self.gate - self.l / 2, y, self.gate + self.l / 2, self.bottom - 0.18)
        else:
            frame.box("poly", self.gate - self.l / 2, self.top + 0.18, self.gate + self.l / 2, y)
        frame.box("poly", self.gate - half, y - 0.15, self.gate + half, y + 0.15)
        frame.square("cont", self.gate, y, 0.08)
        frame.box("metal1", self.gate - 0.08, y - 0.145, self.gate + 0.08, y + 0.145)

    def strip(self, side, y):
        """the contact strip on `side` drawn on to height y"""
        x = self.left if side == "left" else self.right
        self.frame.box("metal1", x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))


def shared_gate(lower, upper, y):
    """one poly from an NMOS gate up to the PMOS gate above it, contacted at height y"""
    frame = lower.frame
    frame.box("poly", lower.gate - lower.l / 2, lower.top + 0.18, lower.gate + lower.l / 2, upper.bottom - 0.18)
    frame.box("poly", lower.gate - 0.15, y - 0.15, lower.gate + 0.15, y + 0.15)
    frame.square("cont", lower.gate, y, 0.08)
    frame.box("metal1", lower.gate - 0.08, y - 0.145, lower.gate + 0.08, y + 0.145)


# front end geometry

P = 3.34          # unit pitch
UNIT = 1.61
ROW = 5.2         # unit rows above and below the axis
INNER = P + 1.6   # innermost units, far enough apart that the top plates of GP and GN across the centre see no
                  # sidewall coupling in the extraction (its halo is 8 um) and the caps' frames fit between them
PATCH = 0.82      # half the TopMetal1 patch of a unit, wide enough for TM1.a
CS = 11.9
CS_PLATE = CS + 1.2
CS_U = INNER + 1.5 * P
CS_NEAR = ROW + UNIT / 2 + 0.6 + 0.25
CS_FAR = CS_NEAR + CS_PLATE
EXIT_V = ROW + 3.36   # GP and GN leave the sampling caps clear of the dummies' top plates
RAIL_V = 21.7         # supply rails above and below the sampling caps
CORE_LEFT = 25.0

# the core, turned so that the edge with GP and GN faces left and GN lies above GP

TEXT_LAYERS = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4", 67: "metal5"}

source = pya.Layout()
source.read(CORE)
source_core = source.cell("fw_core")
if source_core is None:
    raise SystemExit(f"{CORE}: no cell fw_core")
core = layout.create_cell("fw_core")
core.copy_tree(source_core)

core_metal = {}
for number, metal in TEXT_LAYERS.items():
    index = source.find_layer(number, 0)
    region = pya.Region(source_core.begin_shapes_rec(index)) if index is not None else pya.Region()
    core_metal[metal] = region.merged()

ports = {}
for index in source.layer_indexes():
    info = source.get_info(index)
    if info.layer not in TEXT_LAYERS or info.datatype not in (0, 2, 25):
        continue
    metal = TEXT_LAYERS[info.layer]
    for shape in source_core.shapes(index).each():
        if not shape.is_text():
            continue
        point = pya.Point(shape.text.x, shape.text.y)
        for polygon in core_metal[metal].each():
            if polygon.inside(point):
                ports.setdefault(shape.text.string, []).append((metal, polygon, point))
                break
for name in ("GP", "GN", "VDD", "VSS"):
    if name not in ports:
        raise SystemExit(f"{CORE}: no {name} labelled on metal")

bbox = source_core.bbox()
reach_edge = {
    0: lambda p: p.x - bbox.left, 180: lambda p: bbox.right - p.x,
    90: lambda p: p.y - bbox.bottom, 270: lambda p: bbox.top - p.y,
}
inputs = [ports["GP"][0][2], ports["GN"][0][2]]
rotation = min(reach_edge, key=lambda r: max(reach_edge[r](p) for p in inputs))
orient = pya.ICplxTrans(1, {0: 0, 180: 180, 90: 270, 270: 90}[rotation], False, 0, 0)
if (orient * inputs[0]).y > (orient * inputs[1]).y:
    orient = pya.ICplxTrans(1, 0, True, 0, 0) * orient
core_box = source_core.bbox().transformed(orient).to_dtype(layout.dbu)


def turned(polygon):
    return polygon.transformed(orient).to_dtype(layout.dbu).bbox()


# the heights at which GP and GN are taken: the middle of a stub that ends at or near the edge, or, where both run
# along the edge inside the core, two heights as far apart as the Metal4 between the unit rows allows
stubs = {name: turned(ports[name][0][1]) for name in ("GP", "GN")}
at_edge = all(stub.left - core_box.left < 2.0 for stub in stubs.values())
if at_edge:
    take = {name: stub.center().y for name, stub in stubs.items()}
else:
    low = max(stub.bottom for stub in stubs.values()) + 0.5
    high = min(stub.top for stub in stubs.values()) - 0.5
    if high - low < 1.6:
        raise SystemExit(f"{CORE}: GP and GN share no height at which both can be reached")
    middle, half = snap((low + high) / 2), snap(min((high - low) / 2, ROW - UNIT / 2 - 1.2))
    take = {"GP": middle - half, "GN": middle + half}

# on the 5 nm grid, so that every shape of the core stays on it
core_shift = pya.DVector(snap(CORE_LEFT - core_box.left), snap(-(take["GP"] + take["GN"]) / 2))
core_trans = pya.DCplxTrans(core_shift) * pya.DCplxTrans(orient.to_itrans(layout.dbu))
top.insert(pya.DCellInstArray(core.cell_index(), core_trans))
core_box = core_box.moved(core_shift)
take = {name: snap(v + core_shift.y) for name, v in take.items()}
placed_metal = {metal: region.transformed(orient).transformed(pya.ICplxTrans(core_shift.to_itype(layout.dbu)))
                for metal, region in core_metal.items()}


def port_box(metal, polygon):
    return polygon.transformed(orient).transformed(pya.ICplxTrans(core_shift.to_itype(layout.dbu))).to_dtype(
        layout.dbu).bbox()


def clear(metal, box, own=None):
    """whether a new shape on `metal` keeps 0.3 um from everything in the core but its own port"""
    others = placed_metal[metal]
    if own is not None:
        others = others - pya.Region(own)
    probe = pya.Region(pya.DBox(box.left - 0.3, box.bottom - 0.3, box.right + 0.3, box.top + 0.3).to_itype(layout.dbu))
    return (others & probe).is_empty()


# front end: sampling caps and threshold units in one cross-coupled array

# (row, side, k) -> (top plate, bottom plate), k counted outward from the centre line. Each quadrant of units
# shares its top plate with the sampling cap beside it, GP upper left and lower right, GN upper right and lower
# left, so half a turn maps the units of b1 and b2 onto their own and b0 onto a spare slot.
BITS = {0: "b2", 1: "b1", 2: "b2", 3: "b0"}
slots = {}
for k in range(5):
    slots[("upper", -1, k)] = ("GP", BITS[k]) if k < 4 else ("VSS", "VSS")
    slots[("lower", 1, k)] = ("GP", BITS[k]) if k < 3 else ("VSS", "VSS")
    slots[("upper", 1, k)] = ("GN", "VSS") if k < 3 else ("VSS", "VSS")
    slots[("lower", -1, k)] = ("GN", "VSS") if k < 4 else ("VSS", "VSS")


def slot(row, side, k):
    return side * (INNER + k * P), ROW if row == "upper" else -ROW


unit_cell = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
cs_cell = pcell("cmim", w=f"{CS}u", l=f"{CS}u")

# sampling caps, top plate on GP or GN
for side in (-1, 1):
    for level in (-1, 1):
        here.place(cs_cell, side * CS_U - CS / 2, CS_NEAR + 0.6 if level > 0 else -CS_NEAR - 0.6 - CS)
        # top plate widened so that every unit's tab lands inside it
        here.box("topmetal1", side * CS_U - CS / 2 + 0.12, level * (CS_NEAR + 0.88), side * CS_U + CS / 2 - 0.12,
                 level * (CS_FAR - 0.88))

# Each sampling cap's top plate is framed on three sides by TopMetal1 tied to its own bottom plate, which turns
# the plate's fringe to the substrate into sampling capacitance. The frames stop short of the units' top plates
# and, on the core's side, of the GP and GN exits.
FRAME = CS / 2 - 0.12 + 1.64
for side in (-1, 1):
    for level in (-1, 1):
        centre_u, far = side * CS_U, level * CS_FAR
        near = EXIT_V + 0.82 if side > 0 else ROW + PATCH
        here.box("topmetal1", centre_u + side * FRAME, level * (near + 1.64), centre_u + side * (FRAME + 1.64),
                 far + level * 2.4)
        here.box("topmetal1", centre_u - side * (FRAME + 1.64), far + level * 0.76, centre_u + side * (FRAME + 1.64),
                 far + level * 2.4)
        here.box("topmetal1", centre_u - side * FRAME, level * (ROW + PATCH + 1.64), centre_u - side * (FRAME + 1.64),
                 far + level * 2.4)
        here.box("metal5", centre_u + side * 6.0, far - level * 0.5, centre_u + side * (FRAME + 1.44),
                 far + level * 2.2)
        here.topvia(centre_u + side * (FRAME + 0.82), far + level * 1.58)

# units, tabbed to their sampling cap
cs_patch = CS_NEAR + 0.88
for (row, side, k), (top_net, _) in slots.items():
    u, v = slot(row, side, k)
    here.place(unit_cell, u - UNIT / 2, v - UNIT / 2)
    here.box("topmetal1", u - PATCH, v - PATCH, u + PATCH, v + PATCH)
    if top_net != "VSS":
        here.box("topmetal1", u - PATCH, v, u + PATCH, (1 if v > 0 else -1) * (cs_patch + 0.3))

# row-end dummies, top plate tied down outside the MIM; a spare slot beside one shares its top plate
for row in ("upper", "lower"):
    for side in (-1, 1):
        u, v = slot(row, side, 4)
        via_u = u + side * (UNIT / 2 + 1.1)
        here.box("metal5", u - side * (UNIT / 2 + 0.6), v - UNIT / 2 - 0.6, u + side * (UNIT / 2 + 1.55),
                 v + UNIT / 2 + 0.6)
        here.topvia(via_u, v)
        here.box("topmetal1", u - side * PATCH, v - PATCH, via_u + side * 0.63, v + PATCH)
        if slots[(row, side, 3)][0] == "VSS":
            here.box("topmetal1", u - side * (P + PATCH), v - PATCH, u, v + PATCH)

# crossing of the top plates at the centre, in Metal5 between the rows: GP from the upper left units to the lower
# right, GN from the upper right to the lower left and under GP's bar in Metal4, both paths of one length
drop = ROW - UNIT / 2 - 0.6 - 0.25 - 0.31
for u, v in ((-INNER, drop), (INNER, -drop), (INNER, drop), (-INNER, -drop)):
    sign = 1 if v > 0 else -1
    here.topvia(u, v)
    here.box("topmetal1", u - PATCH, v - sign * 0.63, u + PATCH, sign * ROW)
here.box("metal5", -INNER - 0.15, -0.15, -INNER + 0.15, drop)
here.box("metal5", -INNER - 0.15, -0.15, INNER + 0.15, 0.15)
here.box("metal5", INNER - 0.15, -drop, INNER + 0.15, 0.15)
# GN's runs stay 1.2 um clear of the plates above them, which are VSS and would load GN alone
run = ROW - UNIT / 2 - 0.6 - 1.2
for sign in (-1, 1):
    here.box("metal5", sign * INNER - 0.31, sign * (run - 0.15), sign * INNER + 0.31, sign * drop)
    here.box("metal5", 0, sign * run - 0.15, sign * INNER, sign * run + 0.15)
    here.box("metal5", -0.15, sign * 0.6, 0.15, sign * run)
    here.via(4, 5, 0, sign * 0.6)
here.box("metal4", -0.15, -0.6, 0.15, 0.6)

# GP and GN exits
exit_u = CS_U + CS_PLATE / 2 + 0.25 + 0.31
JOIN_U = exit_u + 0.5
EXITS = {"GP": -EXIT_V, "GN": EXIT_V}
for v in EXITS.values():
    here.box("topmetal1", CS_U + CS / 2 - 0.6, v - PATCH, exit_u + 0.63, v + PATCH)
    here.topvia(exit_u, v)
    here.box("metal5", exit_u - 0.31, v - 0.31, exit_u + 0.8, v + 0.31)
    here.via(4, 5, JOIN_U, v)

# plate lines under the unit rows
LINES = {"upper": {"b0": 0.9, "b1": 0.3, "b2": -0.3, "VSS": -0.9}, "lower": {"VSS": 0.9, "b2": 0.3, "b1": -0.3}}
line_v = {(row, net): (ROW if row == "upper" else -ROW) + offset
          for row, offsets in LINES.items() for net, offset in offsets.items()}
line_end = {}
for (row, side, k), (_, bottom_net) in slots.items():
    u, v = slot(row, side, k)
    here.via(3, 5, u, line_v[(row, bottom_net)])
    line_end[(row, bottom_net)] = max(line_end.get((row, bottom_net), -99.0), u)

# xp and xn under the sampling caps
RISER = {"xp": -31.0, "xn": -31.8}
for net, level in (("xp", 1), ("xn", -1)):
    main, branch, riser = -level * 14.2, level * 11.0, RISER[net]
    here.box("metal3", riser - 0.15, min(main, branch) - 0.15, riser + 0.15, max(main, branch) + 0.15)
    here.via(3, 4, riser, main)
    here.via(3, 4, riser, branch)
    here.box("metal4", riser - 0.15, main - 0.15, CS_U + CS_PLATE / 2 - 1.0, main + 0.15)
    here.box("metal4", riser - 0.15, branch - 0.15, -CS_U - CS_PLATE / 2 + 3.0, branch + 0.15)
    for step in range(12):
        here.via(4, 5, CS_U - CS_PLATE / 2 + 1.0 + step, main)
    for step in range(3):
        here.via(4, 5, -CS_U - CS_PLATE / 2 + 1.0 + step, branch)


# gating logic and plate drivers, stacked on shared rails

PITCH = 3.9
X0 = 1.6
LOGIC_U = -29.5
logic = here.moved(LOGIC_U, -2 * PITCH)


def bit_cell(frame, bit, taps):
    """NAND of SH and the bit, its inverter, and the plate's two drivers; returns the plate output"""
    n0, n1, n2 = (Mos(frame, "nmos", 0.3, 0.13, X0 + 1.2 * c, 0.6) for c in range(3))
    p0, p1, p2 = (Mos(frame, "pmos", 0.3, 0.13, X0 + 1.2 * c, 2.9) for c in range(3))
    n3 = Mos(frame, "nmos", 0.3, 0.13, X0 + 3.6, 0.6)
    n4 = Mos(frame, "nmos", 0.3, 0.13, X0 + 4.8, 0.6)
    for lower, upper in ((n0, p0), (n1, p1), (n2, p2)):
        shared_gate(lower, upper, 1.55)
    n3.contact(1.55)
    n4.contact(1.55)

    # rails
    frame.box("metal1", 0, -0.2, X0 + 6.0, 0.2)
    frame.box("metal1", 0, PITCH - 0.2, X0 + 3.6, PITCH + 0.2)
    for device, side in ((n0, "left"), (n2, "left"), (n4, "right")):
        device.strip(side, 0.0)
    for device, side in ((p0, "left"), (p1, "right"), (p2, "left")):
        device.strip(side, PITCH)
    if taps:
        tap(frame, "ptap1", 0, -0.5)
        tap(frame, "ntap1", 0, PITCH - 0.5)
    frame.box("nwell", -0.31, 2.9 - 0.31, X0 + 2.4 + 0.81 + 0.31, PITCH + 0.81)
    frame.box("psd", X0 - 0.18, 2.6, X0 + 2.4 + 0.81 + 0.18, 3.5)

    # m, and the plate between the drivers
    frame.box("metal1", n0.right - 0.08, 0.6, n1.left + 0.08, 0.9)
    frame.box("metal1", n3.right - 0.08, 0.6, n4.left + 0.08, 0.9)

    # n
    frame.box("metal1", p0.right - 0.08, 2.9, p1.left + 0.08, 3.2)
    up = X0 + 1.0
    frame.box("metal1", up - 0.08, 2.3, up + 0.08, 2.9)
    riser = X0 + 2.1
    frame.box("metal1", n1.right - 0.08, 0.6, riser + 0.08, 0.9)
    frame.box("metal1", riser - 0.08, 0.6, riser + 0.08, 2.3)
    for x in (up, riser, n2.gate, n3.gate):
        frame.via1(x, 2.3)
    for device in (n2, n3):
        frame.box("metal1", device.gate - 0.08, 1.55, device.gate + 0.08, 2.3)
    frame.box("metal2", up - 0.15, 2.15, n3.gate + 0.15, 2.45)

    # s
    riser = X0 + 3.3
    frame.box("metal1", n2.right - 0.08, 0.6, riser + 0.08, 0.9)
    frame.box("metal1", p2.right - 0.08, 2.9, riser + 0.08, 3.2)
    frame.box("metal1", riser - 0.08, 0.6, riser + 0.08, 3.2)
    frame.via1(riser, 1.55)
    frame.via1(n4.gate, 1.55)
    frame.box("metal2", riser - 0.15, 1.4, n4.gate + 0.15, 1.7)

    # vrs, SH and the bit
    frame.box("metal1", n3.left - 0.145, 0.6, n3.left + 0.145, 0.9)
    frame.via(1, 3, n3.left, 0.75)
    frame.via(1, 3, n1.gate, 1.55)
    frame.via1(n0.gate, 1.55)
    frame.box("metal2", -0.6, 1.4, n0.gate + 0.15, 1.7)
    frame.label(f"THR{bit}", "metal2", -0.45, 1.55)

    plate = (n3.right + n4.left) / 2
    frame.via1(plate, 0.75)
    return frame.point(plate, 0.75)


def range_cell(frame):
    """RANGE inverter and the two reference selects"""
    n0 = Mos(frame, "nmos", 0.3, 0.13, X0, 0.6)
    p0 = Mos(frame, "pmos", 0.3, 0.13, X0, 2.9)
    n1 = Mos(frame, "nmos", 1.0, 0.13, X0 + 1.2, 0.6)
    n2 = Mos(frame, "nmos", 1.0, 0.13, X0 + 2.4, 0.6)
    shared_gate(n0, p0, 1.55)
    n1.contact(2.15)
    n2.contact(2.15)
    frame.box("metal1", 0, -0.2, X0 + 6.0, 0.2)
    frame.box("metal1", 0, PITCH - 0.2, X0 + 1.2, PITCH + 0.2)
    n0.strip("left", 0.0)
    p0.strip("left", PITCH)
    tap(frame, "ptap1", 0, -0.5)
    frame.box("nwell", -0.31, 2.9 - 0.31, X0 + 0.81 + 0.31, PITCH + 0.81)

    # rangeb
    riser = X0 + 0.95
    frame.box("metal1", n0.right - 0.08, 0.6, riser + 0.08, 0.9)
    frame.box("metal1", p0.right - 0.08, 2.9, riser + 0.08, 3.2)
    frame.box("metal1", riser - 0.08, 0.6, riser + 0.08, 3.2)
    frame.box("metal1", riser - 0.08, 2.07, n1.gate + 0.08, 2.23)

    # RANGE
    frame.via1(n0.gate, 1.55)
    frame.via1(n2.gate, 2.15)
    frame.box("metal2", -0.6, 1.4, n2.gate + 0.15, 1.7)
    frame.box("metal2", n2.gate - 0.15, 1.4, n2.gate + 0.15, 2.3)
    frame.label("RANGE", "metal2", -0.45, 1.55)

    # vrs
    vrs = (n1.right + n2.left) / 2
    frame.box("metal1", n1.right - 0.08, 0.6, n2.left + 0.08, 0.95)
    frame.via1(vrs, 0.75)
    frame.box("metal2", vrs, 0.6, X0 + 3.75 + 0.15, 0.9)
    frame.via(2, 3, X0 + 3.75, 0.75)

    frame.label("VREF", "metal1", n1.left, 1.1)
    frame.label("VREFC", "metal1", n2.right, 1.1)


plates = {}
for bit in range(3):
    frame = logic.moved(0, 2 * PITCH, 0, True) if bit == 1 else logic.moved(0, bit * PITCH)
    plates[bit] = bit_cell(frame, bit, bit != 1)
range_cell(logic.moved(0, 4 * PITCH, 0, True))

# SH and vrs buses
SH_X = X0 + 1.2 + 0.405
logic.box("metal3", SH_X - 0.15, 1.4, SH_X + 0.15, 13.45)
logic.box("metal3", X0 + 3.75 - 0.15, 0.6, X0 + 3.75 + 0.15, 4 * PITCH - 0.6)

# logic supplies
VSS_X = X0 + 6.3
for y in (0.0, 2 * PITCH, 4 * PITCH):
    logic.box("metal1", X0 + 6.0, y - 0.2, VSS_X + 0.15, y + 0.2)
    logic.via(1, 3, VSS_X, y)
logic.box("metal3", VSS_X - 0.15, 2 * PITCH - RAIL_V, VSS_X + 0.15, 4 * PITCH + 0.15)
logic.via(2, 3, VSS_X, 2 * PITCH - RAIL_V)
for y in (PITCH, 3 * PITCH):
    logic.via(1, 3, 0.5, y)
logic.box("metal3", 0.35, PITCH - 0.15, 0.65, 2 * PITCH + RAIL_V)

# plate buses, each row line ending at its own so that none crosses another
BUS = {"b0": X0 + 6.9, "b1": X0 + 7.5, "b2": X0 + 8.1}
span = {net: [] for net in BUS}
for (row, net), v in line_v.items():
    if net == "VSS":
        continue
    here.box("metal3", LOGIC_U + BUS[net] - 0.15, v - 0.15, line_end[(row, net)], v + 0.15)
    span[net].append(v)
for bit, point in plates.items():
    net = f"b{bit}"
    here.box("metal2", point.x, point.y - 0.15, LOGIC_U + BUS[net] + 0.15, point.y + 0.15)
    here.via(2, 3, LOGIC_U + BUS[net], point.y)
    span[net].append(point.y)
for net, values in span.items():
    here.box("metal3", LOGIC_U + BUS[net] - 0.15, min(values) - 0.15, LOGIC_U + BUS[net] + 0.15, max(values) + 0.15)


# sampler, the xp side above the axis

sampler = here.moved(-37.9, 4.0, 270)
YP = 1.9
SAMPLER_X = {"p": 1.6, "short": 3.41, "n": 5.22}
tk_p = Mos(sampler, "nmos", 0.5, 0.5, SAMPLER_X["p"], 0)
sh_n = Mos(sampler, "nmos", 0.5, 0.5, SAMPLER_X["short"], 0)
tk_n = Mos(sampler, "nmos", 0.5, 0.5, SAMPLER_X["n"], 0)
tkb_p = Mos(sampler, "pmos", 1.0, 0.3, SAMPLER_X["p"] + 0.1, YP)
shb = Mos(sampler, "pmos", 1.0, 0.3, SAMPLER_X["short"] + 0.1, YP)
tkb_n = Mos(sampler, "pmos", 1.0, 0.3, SAMPLER_X["n"] + 0.1, YP)
for x in (0.0, 7.0):
    tap(sampler, "ptap1", x, -0.25)
    tap(sampler, "ntap1", x, YP)
    sampler.box("metal1", x + 0.1, -2.8, x + 0.9, 0.5)
    sampler.box("metal1", x + 0.1, YP + 0.5, x + 0.9, YP + 3.8)
sampler.box("nwell", -0.31, YP - 0.31, 8.31, YP + 1.31)
sampler.box("metal1", -0.6, -2.8, 8.6, -2.4)
sampler.box("metal1", -0.6, YP + 3.4, 8.6, YP + 3.8)

# DET, xp, xn and REP straps
for x1, x2, net in ((tk_p.left - 0.08, tkb_p.left + 0.08, "DET"), (tk_n.right - 0.08, tkb_n.right + 0.08, "REP")):
    sampler.box("metal1", min(x1, x2) - 0.05, 0, max(x1, x2) + 0.05, YP + 1.0)
    sampler.label(net, "metal1", (x1 + x2) / 2, 1.0)
for nmos_pair, pmos_pair, x in (((tk_p, sh_n), (tkb_p, shb), 3.0), ((sh_n, tk_n), (shb, tkb_n), 5.0)):
    sampler.box("metal1", nmos_pair[0].right - 0.08, 0, nmos_pair[1].left + 0.08, 0.5)
    sampler.box("metal1", pmos_pair[0].right - 0.08, YP, pmos_pair[1].left + 0.08, YP + 1.0)
    sampler.box("metal1", x - 0.08, 0, x + 0.08, YP + 1.0)

# gate lines
for device in (tk_p, sh_n, tk_n):
    device.contact(-0.6)
for device in (tkb_p, shb, tkb_n):
    device.contact(YP + 1.6)
for device in (tk_p, tk_n):
    sampler.box("metal1", device.gate - 0.08, -1.3, device.gate + 0.08, -0.6)
    sampler.via1(device.gate, -1.3)
sampler.box("metal1", sh_n.gate - 0.08, -1.9, sh_n.gate + 0.08, -0.6)
sampler.via1(sh_n.gate, -1.9)
for device in (tkb_p, tkb_n):
    sampler.box("metal1", device.gate - 0.08, YP + 1.6, device.gate + 0.08, YP + 2.3)
    sampler.via1(device.gate, YP + 2.3)
sampler.box("metal1", shb.gate - 0.08, YP + 1.6, shb.gate + 0.08, YP + 2.9)
sampler.via1(shb.gate, YP + 2.9)
for y, end, name in ((-1.3, tk_n.gate, "TK"), (-1.9, sh_n.gate, "SH"), (YP + 2.3, tkb_n.gate, "TKB"),
                     (YP + 2.9, shb.gate, "SHB")):
    sampler.box("metal2", -0.6, y - 0.15, end + 0.15, y + 0.15)
    sampler.label(name, "metal2", -0.45, y)

# SH to the logic
sh_start = sampler.point(-0.6, -1.9)
here.box("metal2", sh_start.x - 0.15, sh_start.y, sh_start.x + 0.15, 5.5)
here.box("metal2", sh_start.x - 0.15, 5.35, LOGIC_U + SH_X + 0.15, 5.65)
here.via(2, 3, LOGIC_U + SH_X, 5.5)

# xp and xn to their risers
for x, net in ((3.0, "xp"), (5.0, "xn")):
    start = sampler.point(x, 1.0)
    here.via(1, 4, start.x, start.y)
    here.box("metal4", start.x, start.y - 0.15, RISER[net] + 0.15, start.y + 0.15)
    here.via(3, 4, RISER[net], start.y)

# sampler supplies; VDD first steps away from xn's riser, which it would otherwise run beside
vss = sampler.point(-0.6, -2.6)
here.via(1, 2, vss.x, vss.y)
here.box("metal2", vss.x - 0.15, -RAIL_V, vss.x + 0.15, vss.y)
vdd = sampler.point(-0.6, YP + 3.6)
here.via(1, 3, vdd.x, vdd.y)
here.box("metal3", vdd.x - 2.25, vdd.y - 0.15, vdd.x + 0.15, vdd.y + 0.15)
here.box("metal3", vdd.x - 2.25, vdd.y - 0.15, vdd.x - 1.95, RAIL_V)


# supply rings round the core, so that the core's supplies may leave it on any side

FRONT_LEFT = -41.2
RINGS = {"VSS": ("metal2", 1.0), "VDD": ("metal3", 2.2)}
for metal, gap in RINGS.values():
    left, right = core_box.left - gap - 0.6, core_box.right + gap + 0.6
    bottom, top_edge = core_box.bottom - gap - 0.6, core_box.top + gap + 0.6
    for x1, y1, x2, y2 in ((left, bottom, left + 0.6, top_edge), (right - 0.6, bottom, right, top_edge),
                           (left, bottom, right, bottom + 0.6), (left, top_edge - 0.6, right, top_edge)):
        here.box(metal, x1, y1, x2, y2)
    here.box(metal, left, min(bottom, -RAIL_V - 0.3), left + 0.6, max(top_edge, RAIL_V + 0.3))
ring_u = {net: core_box.left - gap - 0.3 for net, (metal, gap) in RINGS.items()}

# front end rails
here.box("metal3", FRONT_LEFT, RAIL_V - 0.3, ring_u["VDD"] + 0.3, RAIL_V + 0.3)
here.box("metal2", FRONT_LEFT, -RAIL_V - 0.3, ring_u["VSS"] + 0.3, -RAIL_V + 0.3)
here.label("VDD", "metal3", FRONT_LEFT + 0.3, RAIL_V)
here.label("VSS", "metal2", FRONT_LEFT + 0.3, -RAIL_V)

# VSS lines of the unit rows
for row in ("upper", "lower"):
    v = line_v[(row, "VSS")]
    here.box("metal3", slot(row, -1, 4)[0] - 0.15, v - 0.15, ring_u["VDD"] - 1.05, v + 0.15)
    here.via(2, 3, ring_u["VDD"] - 1.2, v)
    here.box("metal2", ring_u["VDD"] - 1.35, v - 0.15, ring_u["VSS"] + 0.3, v + 0.15)


# core supplies: each labelled piece goes straight out of its nearest edge, on its own metal where that is clear
# and otherwise on the first clear metal above, then to its ring

def edge_frame(edge):
    """(depth into the core, distance along the edge) -> top cell, for one edge of the core"""
    box = core_box
    return {
        "left": lambda d, a: (box.left + d, a), "right": lambda d, a: (box.right - d, a),
        "bottom": lambda d, a: (a, box.bottom + d), "top": lambda d, a: (a, box.top - d),
    }[edge]


def edge_box(edge, d1, a1, d2, a2):
    to = edge_frame(edge)
    (x1, y1), (x2, y2) = to(d1, a1), to(d2, a2)
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def draw(metal, box):
    here.box(metal, box.left, box.bottom, box.right, box.top)


def nearest_edge(box):
    depths = {"left": box.left - core_box.left, "right": core_box.right - box.right,
              "bottom": box.bottom - core_box.bottom, "top": core_box.top - box.top}
    edge = min(depths, key=depths.get)
    return edge, depths[edge]


def escape(metal, own, edge, depth, along):
    """a path from the port at `along` out to the core's edge; returns its metal"""
    to = edge_frame(edge)
    near = max(depth, 0.0)
    # the port's own metal, where nothing lies between it and the edge
    path = edge_box(edge, -0.3, along - 0.15, near + 0.15, along + 0.15)
    if clear(metal, path, own):
        draw(metal, path)
        return metal
    # otherwise straight up at the port to the first clear metal above
    point = to(near + 0.15, along)
    for upper in range(LEVEL[metal] + 1, 5):
        above = f"metal{upper}"
        stack = [f"metal{level}" for level in range(LEVEL[metal] + 1, upper)]
        landing = pya.DBox(point[0] - 0.15, point[1] - 0.3, point[0] + 0.15, point[1] + 0.3)
        path = edge_box(edge, -0.3, along - 0.15, near + 0.3, along + 0.15)
        if all(clear(level, landing) for level in stack) and clear(above, path):
            here.via(LEVEL[metal], upper, *point)
            draw(above, path)
            return above
    raise SystemExit(f"{CORE}: no clear way out of the core from {metal} at {point}")


def supply(net, metal, polygon):
    box = port_box(metal, polygon)
    edge, depth = nearest_edge(box)
    if edge in ("left", "right"):
        low, high = box.bottom + 0.3, box.top - 0.3
    else:
        low, high = box.left + 0.3, box.right - 0.3
    middle = (low + high) / 2
    low, high = min(low, middle), max(high, middle)
    candidates = sorted({snap(min(max(middle + step * sign, low), high)) for step in range(0, 200)
                         for sign in (-1, 1)}, key=lambda a: abs(a - middle))
    own = polygon.transformed(orient).transformed(pya.ICplxTrans(core_shift.to_itype(layout.dbu)))
    for along in candidates:
        if edge == "left" and min(abs(along - v) for v in take.values()) < 3.0:
            continue
        try:
            out = escape(metal, own, edge, depth, along)
        except SystemExit:
            continue
        ring_metal, gap = RINGS[net]
        to = edge_frame(edge)
        if net == "VDD" and out == "metal2":
            here.via(2, 3, *to(-0.5, along))
            draw("metal3", edge_box(edge, -gap - 0.3, along - 0.15, -0.5, along + 0.15))
            out = "metal3"
        else:
            draw(out, edge_box(edge, -gap - 0.3, along - 0.15, -0.3, along + 0.15))
        if out != ring_metal:
            here.via(min(LEVEL[out], LEVEL[ring_metal]), max(LEVEL[out], LEVEL[ring_metal]), *to(-gap - 0.3, along))
        return
    raise SystemExit(f"{CORE}: {net} on {metal} cannot be brought out")


for net in ("VSS", "VDD"):
    for metal, polygon, _ in ports[net]:
        supply(net, metal, polygon)

# GP and GN in Metal4 from the exits to the core, both the same length
reached = {}
for net in ("GP", "GN"):
    metal, polygon, _ = ports[net][0]
    box = port_box(metal, polygon)
    own = polygon.transformed(orient).transformed(pya.ICplxTrans(core_shift.to_itype(layout.dbu)))
    if at_edge:
        path = pya.DBox(CORE_LEFT - 0.5, take[net] - 0.15, box.left + 0.15, take[net] + 0.15)
        if not clear(metal, path, own):
            raise SystemExit(f"{CORE}: {net} cannot be extended to the edge")
        draw(metal, path)
        here.via(min(LEVEL[metal], 4), max(LEVEL[metal], 4), CORE_LEFT - 0.5, take[net])
        reached[net] = CORE_LEFT - 0.5
    else:
        x = box.center().x
        landing = pya.DBox(x - 0.15, take[net] - 0.3, x + 0.15, take[net] + 0.3)
        for level in range(LEVEL[metal] + 1, 4):
            if not clear(f"metal{level}", landing):
                raise SystemExit(f"{CORE}: no room to take {net} up at {x}, {take[net]}")
        here.via(LEVEL[metal], 4, x, take[net])
        reached[net] = x
far = max(reached.values())
for net in ("GP", "GN"):
    v = take[net]
    path = pya.DBox(JOIN_U - 0.15, v - 0.15, far + 0.15, v + 0.15)
    inside = pya.DBox(core_box.left, v - 0.15, far + 0.15, v + 0.15)
    if not clear("metal4", inside):
        raise SystemExit(f"{CORE}: Metal4 in the way of {net}")
    draw("metal4", path)
    here.box("metal4", JOIN_U - 0.15, min(v, EXITS[net]) - 0.15, JOIN_U + 0.15, max(v, EXITS[net]) + 0.15)

# the core's other ports
for name, found in ports.items():
    if name in ("GP", "GN", "VDD", "VSS"):
        continue
    metal, polygon, point = found[0]
    placed = pya.DCplxTrans(core_shift) * (orient.to_itrans(layout.dbu) * point.to_dtype(layout.dbu))
    here.label(name, metal, placed.x, placed.y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
