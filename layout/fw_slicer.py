import os
import sys

import pya

sys.path.insert(0, "layout")
from drawing import LAYERS, Sheet, stack  # noqa: E402

CORE = "build/gds/fw_core.gds"
OUTPUT = "build/gds/fw_slicer.gds"

sheet = Sheet("fw_slicer")
layout, top, layer, pcell = sheet.layout, sheet.top, sheet.layer, sheet.pcell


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
        stack(self, lower, upper, x, y)

    def via1(self, x, y):
        self.square("via1", x, y, 0.095)
        self.square("metal1", x, y, 0.155)
        self.square("metal2", x, y, 0.155)

    def topvia(self, x, y):
        """TopMetal1 down to a Metal5 pad"""
        self.square("topvia1", x, y, 0.21)
        self.square("metal5", x, y, 0.31)


here = Frame()


def tap(frame, kind, x, y):
    frame.place(pcell(kind, w="1u", l="1u"), x, y)


class Mos:
    """a device of ng fingers with its active's lower left corner at (x, y); strips are the centres of its contact
    strips from left to right, gate the centre of its gate contact"""

    def __init__(self, frame, kind, w, l, x, y, ng=1):
        self.frame, self.w, self.l = frame, w, l
        pitch = l + 0.38
        frame.place(pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng)), x, y)
        self.strips = [x + 0.15 + index * pitch for index in range(ng + 1)]
        self.fingers = [x + 0.34 + l / 2 + index * pitch for index in range(ng)]
        self.left, self.right = self.strips[0], self.strips[-1]
        self.gate = (self.fingers[0] + self.fingers[-1]) / 2
        self.bottom, self.top = y, y + w / ng

    def contact(self, y):
        """the gates joined and contacted at height y, above or below the device"""
        frame, half = self.frame, max(0.15, self.l / 2)
        for finger in self.fingers:
            if y < self.bottom:
                frame.box("poly", finger - self.l / 2, y, finger + self.l / 2, self.bottom - 0.18)
            else:
                frame.box("poly", finger - self.l / 2, self.top + 0.18, finger + self.l / 2, y)
        frame.box("poly", self.fingers[0] - half, y - 0.15, self.fingers[-1] + half, y + 0.15)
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
FRONT_LEFT = -41.2

# front end: sampling caps and threshold units in one cross-coupled array

# (row, side, k) -> (top plate, bottom plate), k counted outward from the centre line. Each quadrant of units
# shares its top plate with the sampling cap beside it, GP upper left and lower right, GN upper right and lower
# left, so half a turn maps the units of b1 and b2 onto their own and b0 onto a spare slot.
BITS = {0: "b2", 1: "b1", 2: "b2", 3: "b0"}
slots = {}
for k in range(5):
    slots[("upper", -1, k)] = ("GP", BITS[k]) if k < 4 else ("VSS", "VSS")
    slots[("lower", 1, k)] = ("GP", BITS[k]) if k < 3 else ("VSS", "VSS")
    slots[("upper", 1, k)] = ("GN", "bd") if k < 3 else ("VSS", "VSS")
    slots[("lower", -1, k)] = ("GN", "bd") if k < 4 else ("VSS", "VSS")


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
# GN's runs stay 1.2 um clear of the bottom plates above them, which are GN's own and would load GN alone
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
LINES = {"upper": {"b0": 1.2, "b1": 0.6, "b2": 0.0, "bd": -0.6, "VSS": -1.2},
         "lower": {"VSS": 1.2, "bd": 0.6, "b2": 0.0, "b1": -0.6}}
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
    """NAND of SH and the bit (None for the dummy, whose bit is VSS), its inverter, and the plate's two drivers;
    returns the plate output"""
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
    for kind in taps:
        tap(frame, kind, 0, -0.5 if kind == "ptap1" else PITCH - 0.5)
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
    if bit is None:
        frame.box("metal2", 0.295, 1.4, n0.gate + 0.15, 1.7)
        frame.box("metal2", 0.295, 0.0, 0.605, 1.7)
        frame.via1(0.45, 0.0)
    else:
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
    plates[f"b{bit}"] = bit_cell(frame, bit, () if bit == 1 else ("ptap1", "ntap1"))
range_cell(logic.moved(0, 4 * PITCH, 0, True))
# the dummy bit below bit 0, on its ground rail and tie
plates["bd"] = bit_cell(logic.moved(0, 0, 0, True), None, ("ntap1",))

# SH and vrs buses
SH_X = X0 + 1.2 + 0.405
logic.box("metal3", SH_X - 0.15, -1.7, SH_X + 0.15, 13.45)
logic.box("metal3", X0 + 3.75 - 0.15, -0.9, X0 + 3.75 + 0.15, 4 * PITCH - 0.6)

# logic supplies
VSS_X = X0 + 6.3
for y in (0.0, 2 * PITCH, 4 * PITCH):
    logic.box("metal1", X0 + 6.0, y - 0.2, VSS_X + 0.15, y + 0.2)
    logic.via(1, 3, VSS_X, y)
logic.box("metal3", VSS_X - 0.15, 2 * PITCH - RAIL_V, VSS_X + 0.15, 4 * PITCH + 0.15)
logic.via(2, 3, VSS_X, 2 * PITCH - RAIL_V)
for y in (-PITCH, PITCH, 3 * PITCH):
    logic.via(1, 3, 0.5, y)
logic.box("metal3", 0.35, -PITCH - 0.15, 0.65, 2 * PITCH + RAIL_V)

# plate buses, each row line ending at its own so that none crosses another; bd's bus, right of the others,
# runs in Metal2 because it spans every line
BUS = {"b0": X0 + 6.9, "b1": X0 + 7.5, "b2": X0 + 8.1, "bd": X0 + 8.7}
span = {net: [] for net in BUS}
for (row, net), v in line_v.items():
    if net == "VSS":
        continue
    here.box("metal3", LOGIC_U + BUS[net] - 0.15, v - 0.15, line_end[(row, net)], v + 0.15)
    if net == "bd":
        here.via(2, 3, LOGIC_U + BUS[net], v)
    span[net].append(v)
for net, point in plates.items():
    here.box("metal2", point.x, point.y - 0.15, LOGIC_U + BUS[net] + 0.15, point.y + 0.15)
    if net != "bd":
        here.via(2, 3, LOGIC_U + BUS[net], point.y)
    span[net].append(point.y)
for net, values in span.items():
    metal = "metal2" if net == "bd" else "metal3"
    here.box(metal, LOGIC_U + BUS[net] - 0.15, min(values) - 0.15, LOGIC_U + BUS[net] + 0.15, max(values) + 0.15)


# sampler, the xp side above the axis

sampler = here.moved(-37.9, 4.0, 270)
YP = 1.9
SAMPLER_X = {"p": 1.6, "short": 5.0, "n": 8.4}
TAPS = (0.0, SAMPLER_X["n"] + 3.54)
END = TAPS[1] + 1.0
tk_p = Mos(sampler, "nmos", 1.5, 0.5, SAMPLER_X["p"], 0, ng=3)
sh_n = Mos(sampler, "nmos", 1.5, 0.5, SAMPLER_X["short"], 0, ng=3)
tk_n = Mos(sampler, "nmos", 1.5, 0.5, SAMPLER_X["n"], 0, ng=3)
tkb_p = Mos(sampler, "pmos", 3.0, 0.3, SAMPLER_X["p"] + 0.3, YP, ng=3)
shb = Mos(sampler, "pmos", 3.0, 0.3, SAMPLER_X["short"] + 0.3, YP, ng=3)
tkb_n = Mos(sampler, "pmos", 3.0, 0.3, SAMPLER_X["n"] + 0.3, YP, ng=3)
for x in TAPS:
    tap(sampler, "ptap1", x, -0.25)
    tap(sampler, "ntap1", x, YP)
    sampler.box("metal1", x + 0.1, -2.8, x + 0.9, 0.5)
    sampler.box("metal1", x + 0.1, YP + 0.5, x + 0.9, YP + 3.8)
sampler.box("nwell", -0.31, YP - 0.31, END + 0.31, YP + 1.31)
sampler.box("metal1", -0.6, -2.8, END + 0.6, -2.4)
sampler.box("metal1", -0.6, YP + 3.4, END + 0.6, YP + 3.8)

# straps: outer strips in Metal1 and inner strips in Metal2 from the NMOS to the PMOS, each terminal's pair
# joined by a Metal1 bar between the rows
# Strips 0 and 2 carry one terminal and 1 and 3 the other, so the row mirrors about the short: DET, xp | xp, xn |
# xn, REP. DET and REP take the lower bar of their track gates, and only the short's two bars differ in height.
LOW_V, HIGH_V, JOIN_V = 0.9, 1.5, 1.2
for nmos, pmos, low in ((tk_p, tkb_p, 0), (sh_n, shb, 0), (tk_n, tkb_n, 1)):
    for index in (0, 3):
        x1, x2 = sorted((nmos.strips[index], pmos.strips[index]))
        sampler.box("metal1", x1 - 0.08, 0.3, x2 + 0.08, YP + 0.2)
    for index in (1, 2):
        x1, x2 = sorted((nmos.strips[index], pmos.strips[index]))
        sampler.via1(nmos.strips[index], nmos.bottom + 0.25)
        sampler.via1(pmos.strips[index], YP + 0.5)
        sampler.box("metal2", x1 - 0.15, nmos.bottom + 0.25, x2 + 0.15, YP + 0.5)
    for first, y in ((low, LOW_V), (1 - low, HIGH_V)):
        inner = nmos.strips[2 - first]
        sampler.via1(inner, y)
        sampler.box("metal1", nmos.strips[3 * first], y - 0.1, inner, y + 0.1)
sampler.label("DET", "metal1", (tk_p.strips[0] + tk_p.strips[1]) / 2, LOW_V)
sampler.label("REP", "metal1", (tk_n.strips[2] + tk_n.strips[3]) / 2, LOW_V)

# xp and xn across the gaps between the devices
for left, right in ((tk_p, sh_n), (sh_n, tk_n)):
    sampler.box("metal1", left.right, JOIN_V - 0.1, right.left, JOIN_V + 0.1)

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
for x, net in ((tk_p.strips[1], "xp"), (tk_n.strips[2], "xn")):
    start = sampler.point(x, JOIN_V)
    here.via(2, 4, start.x, start.y)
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


# the core, unturned: GP and GN, the switch gates, ICORE, LCK and VDD end at its left edge, Q, QB and VSS at its top

TEXT_LAYERS = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4", 67: "metal5"}

source = pya.Layout()
source.read(CORE)
source_core = source.cell("fw_core")
if source_core is None:
    raise RuntimeError(f"{CORE}: no cell fw_core")
core = layout.create_cell("fw_core")
core.copy_tree(source_core)
outline = source_core.dbbox()

# each port as its metal, its edge and its cross-section there
ports = {}
for number, metal in TEXT_LAYERS.items():
    drawn, texts = source.find_layer(number, 0), source.find_layer(number, 25)
    if drawn is None or texts is None:
        continue
    region = pya.Region(source_core.begin_shapes_rec(drawn)).merged()
    for shape in source_core.shapes(texts).each():
        name, x, y = shape.text.string, shape.text.x * source.dbu, shape.text.y * source.dbu
        if abs(x - outline.left) < 0.2:
            edge, strip = "left", pya.DBox(outline.left, y - 1.0, outline.left + 0.01, y + 1.0)
        elif abs(y - outline.top) < 0.2:
            edge, strip = "top", pya.DBox(x - 1.0, outline.top - 0.01, x + 1.0, outline.top)
        else:
            raise RuntimeError(f"{CORE}: {name} is labelled off the left and top edges")
        point = pya.Point(shape.text.x, shape.text.y)
        piece = [polygon for polygon in region.each() if polygon.inside(point)]
        if not piece:
            raise RuntimeError(f"{CORE}: {name} is labelled off its metal")
        ports[name] = (metal, edge, (pya.Region(piece[0]) & pya.Region(strip.to_itype(source.dbu))).bbox())
missing = {"GP", "GN", "VDD", "VSS", "ICORE", "LCK", "Q", "QB"} - set(ports)
if missing:
    raise RuntimeError(f"{CORE}: no {', '.join(sorted(missing))} labelled at an edge")

# GP and GN straddle the axis, GN above; on the 5 nm grid, so that every shape of the core stays on it
middle = (ports["GP"][2].center().y + ports["GN"][2].center().y) * source.dbu / 2
shift = pya.DVector(snap(CORE_LEFT - outline.left), snap(-middle))
top.insert(pya.DCellInstArray(core.cell_index(), pya.DCplxTrans(shift)))
outline = outline.moved(shift)
ports = {name: (metal, edge, piece.to_dtype(layout.dbu).moved(shift)) for name, (metal, edge, piece) in ports.items()}
if ports["GN"][2].center().y < ports["GP"][2].center().y:
    raise RuntimeError(f"{CORE}: GN lies below GP")


def stub(name, length):
    """the port drawn on out of the core; returns its far end"""
    metal, edge, piece = ports[name]
    if edge == "left":
        here.box(metal, piece.left - length, piece.bottom, piece.left, piece.top)
        return piece.left - length, piece.center().y
    here.box(metal, piece.left, piece.top, piece.right, piece.top + length)
    return piece.center().x, piece.top + length


# GP and GN up to Metal4 beside the core, apart, and on to the exits, both paths of one length
GATE_U = CORE_LEFT - 0.5
APART = 2.4
for net in ("GP", "GN"):
    # Both stubs are drawn in Metal1 and Metal2 alike, though the core ends GP in one and GN in the other,
    # because the extraction charges a shorted dummy with all the Metal1 of its node.
    v = ports[net][2].center().y
    for metal in ("metal1", "metal2"):
        here.box(metal, GATE_U - 0.15, v - 0.15, CORE_LEFT, v + 0.15)
    here.via(1, 4, GATE_U, v)
    side = 1 if EXITS[net] > 0 else -1
    here.box("metal4", GATE_U - 0.15, min(v, side * APART) - 0.15, GATE_U + 0.15, max(v, side * APART) + 0.15)
    here.box("metal4", JOIN_U - 0.15, side * APART - 0.15, GATE_U + 0.15, side * APART + 0.15)
    here.box("metal4", JOIN_U - 0.15, min(side * APART, EXITS[net]) - 0.15, JOIN_U + 0.15,
             max(side * APART, EXITS[net]) + 0.15)

# VDD from the core's left edge up to the front end's rail in Metal3
VDD_U = CORE_LEFT - 2.5
u, v = stub("VDD", CORE_LEFT - VDD_U)
here.box("metal3", VDD_U - 0.3, v - 0.1, VDD_U + 0.3, RAIL_V + 0.3)
here.box("metal3", FRONT_LEFT, RAIL_V - 0.3, VDD_U + 0.3, RAIL_V + 0.3)
here.label("VDD", "metal3", FRONT_LEFT + 0.3, RAIL_V)

# VSS from the core's top edge over to its left side and down to the front end's rail in Metal5
VSS_U = CORE_LEFT - 1.3
u, v = stub("VSS", 0.8)
here.via(3, 5, u, v)
here.box("metal5", VSS_U - 0.3, v - 0.3, u + 0.3, v + 0.3)
here.box("metal5", VSS_U - 0.3, -RAIL_V - 0.3, VSS_U + 0.3, v + 0.3)
here.via(2, 5, VSS_U, -RAIL_V)
here.box("metal2", FRONT_LEFT, -RAIL_V - 0.3, VSS_U + 0.3, -RAIL_V + 0.3)
here.label("VSS", "metal2", FRONT_LEFT + 0.3, -RAIL_V)

# VSS lines of the unit rows, under VDD in Metal2
for row in ("upper", "lower"):
    v = line_v[(row, "VSS")]
    here.box("metal3", slot(row, -1, 4)[0] - 0.15, v - 0.15, VDD_U - 0.9, v + 0.15)
    here.via(2, 3, VDD_U - 1.05, v)
    here.box("metal2", VDD_U - 1.2, v - 0.15, VSS_U, v + 0.15)
    here.via(2, 5, VSS_U, v)

# the core's other ports, drawn on out of it and labelled there
for name, (metal, edge, piece) in ports.items():
    if name not in ("GP", "GN", "VDD", "VSS"):
        u, v = stub(name, 1.5 if edge == "left" else 1.0)
        here.label(name, metal, u + 0.05 if edge == "left" else u, v if edge == "left" else v - 0.05)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
