import os
import sys

import pya

sys.path.insert(0, "layout")
from drawing import Sheet, dbu  # noqa: E402

OUTPUT = "build/gds/fw_core.gds"

sheet = Sheet("fw_core")
layout, top, layer = sheet.layout, sheet.top, sheet.layer
box, square, via, label, pcell = sheet.box, sheet.square, sheet.via, sheet.label, sheet.pcell
WIRE = 0.2
STRAP = 0.3


def hwire(name, y, x1, x2, width=WIRE):
    """a horizontal wire; one that starts at x = 0 ends flush with the cell's left edge"""
    left = min(x1, x2)
    box(name, left - width / 2 if left > 0 else left, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=WIRE):
    box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def shapes_of(cell, name):
    found = set()
    for item in cell.begin_shapes_rec(layer[name]):
        found.add(item.shape().bbox().transformed(item.trans()))
    return sorted(found, key=lambda b: (b.left, b.bottom))


class Mos:
    """a transistor with its active area's lower left corner at (x, y), every finger's source on its left"""

    def __init__(self, kind, w, l, x, y, ng=1):
        self.x, self.y = x, y
        cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x), dbu(y))))
        self.top = y + w / ng
        self.strips = [x + b.center().x * layout.dbu for b in shapes_of(cell, "metal1")]
        self.gates = [(x + b.left * layout.dbu, x + b.right * layout.dbu) for b in shapes_of(cell, "poly")]
        self.right = x + max(b.right for b in shapes_of(cell, "active")) * layout.dbu

    def lead(self, index, y):
        """a strip carried on in metal1 past the active area to y"""
        x = self.strips[index]
        if y > self.top:
            box("metal1", x - 0.08, self.top - 0.2, x + 0.08, y)
        else:
            box("metal1", x - 0.08, self.y + 0.2, x + 0.08, y)
        return x

    def gate(self, index, y):
        """a poly contact on a gate at y, below or above the active area"""
        left, right = self.gates[index]
        centre = (left + right) / 2
        half = max(0.15, (right - left) / 2)
        if y < self.y:
            box("poly", left, y, right, self.y)
        else:
            box("poly", left, self.top, right, y)
        box("poly", centre - half, y - 0.15, centre + half, y + 0.15)
        square("cont", centre, y, 0.08)
        square("metal1", centre, y, 0.15)
        return centre

    def offset_gate(self, x, y):
        """a poly contact at (x, y) beside the gate, over a strip whose lead leaves the other way; above the
        device the contact stands over the source"""
        left, right = self.gates[0]
        if y < self.y:
            box("poly", left, y, right, self.y)
            box("poly", min(x, left) - 0.15, y - 0.15, max(x, right) + 0.15, y + 0.15)
        else:
            box("poly", left, self.top, right, y + 0.15)
            box("poly", x - 0.15, y - 0.15, right, y + 0.15)
        square("cont", x, y, 0.08)
        square("metal1", x, y, 0.15)
        return x


def tap(kind, x, y):
    cell = pcell(kind, w="1u", l="1u")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x), dbu(y))))
    return x + 0.5, y + 0.5


def capacitor(x, y, side):
    """a cap_cmim with its MIM's lower left corner at (x, y)"""
    cell = pcell("cmim", w=f"{side}u", l=f"{side}u")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x), dbu(y))))


# Differential stages
#
# A stage is drawn about its own axis: the pair in one row, abba between shorted dummies, its gates contacted
# just below onto a bus of two straps, then the nmos and the pmos reset switches, each row mirror symmetric with
# plus on the left. The bus straps change places at the axis, plus low on the left and high on the right, minus
# the other way round, so that the switches below and the pair above meet both nets alike. The low straps are
# metal1, which the nmos switch leads reach directly, and the high ones metal2, so that the two nets see
# little of each other.

BUS_HIGH, BUS_LOW = -0.6, -1.8


class Stage:
    def __init__(self, axis, base, finger, pitch, plus, minus, nmos_row, pmos_row, level, riser, bus_left=None,
                 bus_right=None, left_tap_above=False):
        self.axis, self.base, self.plus, self.minus, self.level, self.riser = axis, base, plus, minus, level, riser
        w, l = finger

        # input pair
        finger_width = pcell("nmos", w=f"{w}u", l=f"{l}u", ng="1").bbox().right * layout.dbu
        left = axis - (5 * pitch + finger_width) / 2
        self.fingers = [Mos("nmos", w, l, left + index * pitch, base) for index in range(6)]
        self.a = [self.fingers[1], self.fingers[4]]
        self.b = [self.fingers[2], self.fingers[3]]

        # bus
        low, high = base + BUS_LOW, base + BUS_HIGH
        self.bus = {plus: low, minus: low}
        self.left_bus = {plus: low, minus: high}
        pads = {}
        for device in self.a + self.b:
            on_left = device.x + 0.5 < axis
            y = low if (device in self.a) == on_left else high
            # metal1 rather than poly down to the strap
            x = device.gate(0, base - 0.35)
            box("metal1", x - 0.08, y, x + 0.08, base - 0.35)
            square("metal1", x, y, 0.15)
            if y == high:
                via(1, 2, x, high)
            pads[(on_left, device in self.a)] = x
        start = min(pads.values()) if bus_left is None else bus_left
        end = max(pads.values()) if bus_right is None else bus_right
        crossing = pads[(True, False)]
        hwire("metal1", low, start, axis - 0.25, STRAP)
        hwire("metal1", low, axis + 0.3, end, STRAP)
        hwire("metal2", high, start, crossing)
        hwire("metal2", high, axis - 0.24, end)
        via(1, 2, axis - 0.24, low)
        vwire("metal2", axis - 0.24, low, high)
        middle = (low + high) / 2
        vwire("metal1", crossing, high, middle)
        hwire("metal1", middle, crossing, pads[(False, False)])

        # dummies tied above the row
        self.taps = []
        for dummy, side in zip((self.fingers[0], self.fingers[5]), (-1, 1)):
            y = dummy.top + 0.6
            dummy.lead(0, y)
            dummy.lead(1, y)
            dummy.gate(0, y)
            hwire("metal1", y, dummy.strips[0], dummy.strips[1], STRAP)
            if side < 0 and left_tap_above:
                # the tie stands above, so that the pair and its input stubs reach the cell's edge
                cx, cy = tap("ptap1", dummy.x, y + 0.4)
                box("metal1", dummy.strips[0], y, dummy.strips[0] + 0.3, cy)
            else:
                cx, cy = tap("ptap1", dummy.x - 1.4 if side < 0 else dummy.right + 0.4, base)
                strip = dummy.strips[0] if side < 0 else dummy.strips[1]
                hwire("metal1", base + 0.5, min(cx, strip), max(cx, strip))
            self.taps.append((cx, cy))

        # reset switches
        self.level_x, self.bars, self.gate_straps = [], {}, {}
        self.nmos_y = low - 0.15 - 0.55 - 0.3
        lowest = self.switch_row("nmos", nmos_row, self.nmos_y)
        # the pmos well's taps stand 1 um clear of the nmos switches
        self.bottom = self.switch_row("pmos", pmos_row, min(lowest - 1.4, self.nmos_y - 2.2))

        # risers from the pmos bars
        for net, x in ((plus, axis - riser), (minus, axis + riser)):
            vwire("metal2", x, self.bars["pmos"], self.bus[net], STRAP)
            via(1, 2, x, self.bars["pmos"])
            via(1, 2, x, self.bus[net])

    def switch_row(self, kind, row, y):
        """a row of switches with its active area at y, given as (offset, w, left net, right net, gate net) from
        the axis; returns its lowest gate strap. The nmos leads run straight up into the bus, and their level
        leads down, with the gate contact moved over the other strip."""
        axis = self.axis
        direct = kind == "nmos"
        placed = [(Mos(kind, w, 0.13, axis + offset, y), left_net, right_net, gate_net)
                  for offset, w, left_net, right_net, gate_net in row]

        # gate straps, the centre device's nearest
        order = []
        for device, _, _, gate_net in sorted(placed, key=lambda p: abs((p[0].x + p[0].right) / 2 - axis)):
            if gate_net not in order:
                order.append(gate_net)
        first = y - 0.85 if direct else y - 0.6
        straps = {net: first - 0.5 * index for index, net in enumerate(order)}
        gate_x = {}
        for device, left_net, right_net, gate_net in placed:
            if direct and self.level in (left_net, right_net):
                other = device.strips[1] if left_net == self.level else device.strips[0]
                x = device.offset_gate(other, straps[gate_net])
            else:
                x = device.gate(0, straps[gate_net])
            gate_x.setdefault(gate_net, []).append(x)
        for net, xs in gate_x.items():
            hwire("metal1", straps[net], min(xs), max(xs))
        self.gate_straps[kind] = {net: straps[net] for net in gate_x}

        # terminals
        bar = y + 0.6
        self.bars[kind] = bar
        bars = {}
        for device, left_net, right_net, _ in placed:
            for index, net in enumerate((left_net, right_net)):
                if net == self.level:
                    end = y - 0.3 if direct else bar
                    x = device.lead(index, end)
                    via(1, 2, x, end)
                    self.level_x.append(x)
                elif direct:
                    device.lead(index, self.bus[net])
                else:
                    bars.setdefault(net, []).append(device.lead(index, bar))
        for net, xs in bars.items():
            riser = axis - self.riser if net == self.plus else axis + self.riser
            hwire("metal1", bar, min(xs + [riser]), max(xs + [riser]), STRAP)

        if kind == "pmos":
            left = min(device.x for device, _, _, _ in placed)
            right = max(device.right for device, _, _, _ in placed)
            box("psd", left - 0.18, y - 0.3, right + 0.18, y + 0.6)
            for x in (left - 0.18 - 0.5 - 1.0, right + 0.18 + 0.5):
                tap("ntap1", x, y - 0.1)
            box("nwell", left - 0.18 - 0.5 - 1.0 - 0.24, y - 0.34, right + 0.18 + 0.5 + 1.24, y + 1.14)
            self.ntaps = [(left - 0.18 - 0.5 - 0.5, y + 0.4), (right + 0.18 + 0.5 + 0.5, y + 0.4)]
        return min(straps.values())

    def finish_level(self, y, metal):
        """the level leads down in metal2 to one line at y"""
        xs = sorted(set(self.level_x))
        for x in xs:
            vwire("metal2", x, self.nmos_y - 0.3, y)
            if metal == 3:
                via(2, 3, x, y)
        hwire(f"metal{metal}", y, xs[0], xs[-1])


def pair_straps(stage, source, a_drain, b_drain):
    """the sources onto the nearest strap above the pair, every drain's lead up to the farther drain strap"""
    top_y = stage.fingers[0].top
    y = {source: top_y + 0.5, a_drain: top_y + 1.2, b_drain: top_y + 1.9}
    for device, drain in [(d, a_drain) for d in stage.a] + [(d, b_drain) for d in stage.b]:
        via(1, 2, device.lead(0, y[source]), y[source])
        via(1, 2, device.lead(1, y[b_drain]), y[drain])
    return y


class Quad:
    """two capacitors, each in halves on the diagonals of a square, plus at top left and bottom right.
    The bottom plates join across the centre, plus in metal5 and minus in metal4 below it. Each top plate leaves
    on topmetal1 to a landing outside, the top halves' farther out, and the top halves' bottom plates meet the
    next stage at their inner corners."""

    SIDE, GAP = 5.73, 2.4

    def __init__(self, axis, bottom, plus_top, minus_top):
        side, gap = self.SIDE, self.GAP
        plate = side + 1.2
        half = gap / 2
        self.axis, self.bottom, self.top = axis, bottom, bottom + 2 * plate + gap
        centre = bottom + plate + half
        halves = {
            "tl": (axis - half - plate, centre + half, plus_top, -1, 2.6),
            "tr": (axis + half, centre + half, minus_top, 1, 2.6),
            "bl": (axis - half - plate, bottom, minus_top, -1, 1.8),
            "br": (axis + half, bottom, plus_top, 1, 1.8),
        }
        self.landings = {}
        for name, (px, py, net, out, reach) in halves.items():
            mx, my = px + 0.6, py + 0.6
            capacitor(mx, my, side)
            mid = my + side / 2
            if out < 0:
                inner, outer, land = mx + 1.0, mx - reach - 0.8, mx - reach
            else:
                inner, outer, land = mx + side - 1.0, mx + side + reach + 0.8, mx + side + reach
            box("topmetal1", inner, mid - 0.82, outer, mid + 0.82)
            self.shield(name, px, py, plate, land, mid, centre)
            box("metal5", land - 0.7, mid - 0.7, land + 0.7, mid + 0.7)
            square("topvia1", land, mid - 0.1, 0.21)
            via(3, 5, land, mid + 0.4)
            self.landings[name] = (net, land, mid + 0.4)

        # bottom plates across the centre
        a = axis
        box("metal5", a - half - 0.3, centre - 0.3, a - half, centre + half)
        box("metal5", a - half - 0.3, centre - 0.3, a + half + 0.3, centre)
        box("metal5", a + half, centre - half, a + half + 0.3, centre)
        corner = half + 0.25
        via(4, 5, a + corner, centre + corner)
        via(4, 5, a - corner, centre - corner)
        vwire("metal4", a + corner, centre + corner, centre + 0.15, 0.3)
        hwire("metal4", centre + 0.15, a - corner, a + corner, 0.3)
        vwire("metal4", a - corner, centre + 0.15, centre - corner, 0.3)

        # In each gap a strip of the top plate's net lines either bottom plate, so that across the gap the
        # bottom plates see their own top plates rather than each other.
        c, clear, left, right = centre, half + 0.9, a - half - plate, a + half + plate
        strips = [
            (a - 0.75, c + clear, a - 0.45, self.top, a - 1.2, c + 2.8),
            (a + 0.45, c + clear, a + 0.75, self.top, a + 1.2, c + 2.8),
            (a - 0.75, bottom, a - 0.45, c - clear, a - 1.2, bottom + 2.8),
            (a + 0.45, bottom, a + 0.75, c - clear, a + 1.2, bottom + 2.8),
            (left, c + 0.45, a - clear, c + 0.75, left + 2.3, c + 1.2),
            (left, c - 0.75, a - clear, c - 0.45, left + 2.3, c - 1.2),
            (a + clear, c + 0.45, right, c + 0.75, right - 2.3, c + 1.2),
            (a + clear, c - 0.75, right, c - 0.45, right - 2.3, c - 1.2),
        ]
        for x1, y1, x2, y2, shield_x, shield_y in strips:
            box("metal5", x1, y1, x2, y2)
            if y2 - y1 > x2 - x1:
                x = (x1 + x2) / 2
                via(4, 5, x, shield_y)
                box("metal4", min(x, shield_x) - 0.15, shield_y - 0.3, max(x, shield_x) + 0.15, shield_y + 0.3)
            else:
                y = (y1 + y2) / 2
                via(4, 5, shield_x, y)
                box("metal4", shield_x - 0.3, min(y, shield_y) - 0.15, shield_x + 0.3, max(y, shield_y) + 0.15)

    def shield(self, name, px, py, plate, land, mid, centre):
        """metal4 of the top plate's net under the bottom plate, so that the bottom plate's stray capacitance
        adds to the capacitor rather than loading the next stage. Every half leaves the same corners clear by
        its inner side, where the centre links and the taps to the next stage pass."""
        axis = self.axis
        clear = self.GAP / 2 + 0.8
        left, right, bottom, top = px, px + plate, py, py + plate
        if name == "tl":
            box("metal4", left, bottom, axis - clear, top)
            box("metal4", axis - clear, centre + clear, right, self.top - 0.9)
        elif name == "tr":
            box("metal4", axis + clear, bottom, right, top)
            box("metal4", left, centre + clear, axis + clear, self.top - 0.9)
        elif name == "bl":
            box("metal4", left, bottom, axis - clear, top)
            box("metal4", axis - clear, bottom, right, centre - clear)
        else:
            box("metal4", axis + clear, bottom, right, top)
            box("metal4", left, bottom, axis + clear, centre - clear)
        edge = left if name in ("tl", "bl") else right
        box("metal4", min(edge, land), mid + 0.1, max(edge, land), mid + 0.7)

    def tap(self, riser, y_to):
        """the top halves' bottom plates down to metal2 at their inner corners, then up to y_to"""
        y = self.top - 0.3
        inner = self.GAP / 2 + 0.25
        for side in (-1, 1):
            via(2, 5, self.axis + side * inner, y)
            hwire("metal2", y, self.axis + side * inner, self.axis + side * riser, 0.3)
            vwire("metal2", self.axis + side * riser, y, y_to, 0.3)


# first stage, at the left edge
AXIS1, BASE1 = 4.89, 51.2
stage1 = Stage(
    AXIS1, BASE1, (2, 0.5), 1.6, "GP", "GN",
    nmos_row=[(-2.885, 0.3, "ICORE", "GP", "R0"), (-1.675, 0.15, "GP", "GP", "E0B"), (-0.405, 0.3, "GP", "GN", "E0"),
              (0.805, 0.15, "GN", "GN", "E0B"), (2.075, 0.3, "GN", "ICORE", "R0")],
    pmos_row=[(-2.885, 0.3, "ICORE", "GP", "R0B"), (-1.675, 0.15, "GP", "GP", "E0"), (-0.405, 0.3, "GP", "GN", "E0B"),
              (0.805, 0.15, "GN", "GN", "E0"), (2.075, 0.3, "GN", "ICORE", "R0B")],
    level="ICORE", riser=1.24, bus_left=0.0, bus_right=AXIS1 + 3.1, left_tap_above=True)
LEVEL1_Y = stage1.bottom - 1.0
stage1.finish_level(LEVEL1_Y, 2)
straps1 = pair_straps(stage1, "s1", "o1n", "o1p")

# first offset storage
CHAIN_AXIS = 11.0
quad1 = Quad(CHAIN_AXIS, straps1["o1p"] + 0.9, "o1p", "o1n")

# second stage
BASE2 = quad1.top + 7.4
stage2 = Stage(
    CHAIN_AXIS, BASE2, (1.5, 0.3), 1.4, "i2p", "i2n",
    nmos_row=[(-2.4, 0.3, "ICORE", "i2p", "R1"), (-0.405, 0.3, "i2p", "i2n", "R1"), (1.59, 0.3, "i2n", "ICORE", "R1")],
    pmos_row=[(-2.4, 0.3, "ICORE", "i2p", "R1B"), (1.59, 0.3, "i2n", "ICORE", "R1B")],
    level="ICORE", riser=1.3)
LEVEL2_Y = stage2.bottom - 0.5
stage2.finish_level(LEVEL2_Y, 3)
quad1.tap(1.3, stage2.bars["pmos"])
straps2 = pair_straps(stage2, "s2", "o2n", "o2p")

# second offset storage
quad2 = Quad(CHAIN_AXIS, straps2["o2p"] + 0.9, "o2p", "o2n")

# latch inputs
BASE3 = quad2.top + 7.4
latch_in = Stage(
    CHAIN_AXIS, BASE3, (1, 0.5), 1.6, "lp", "ln",
    nmos_row=[(-2.4, 0.3, "vcml", "lp", "R2"), (-0.405, 0.3, "lp", "ln", "R2"), (1.59, 0.3, "ln", "vcml", "R2")],
    pmos_row=[(-2.4, 0.3, "vcml", "lp", "R2B"), (1.59, 0.3, "ln", "vcml", "R2B")],
    level="vcml", riser=1.3)
LEVEL3_Y = latch_in.bottom - 0.5
latch_in.finish_level(LEVEL3_Y, 3)
quad2.tap(1.3, latch_in.bars["pmos"])

# StrongARM latch
#
# Above the input row the straps carry x1, lt and x2, lt between the two. The cross-coupled nmos and the tail
# stand above them between substrate ties, sources down to the straps, drains and gates up to sn and rn. The
# pmos row above brings its drains down to sn and rn, and the SR latch sits on top. Every device carries its
# current the same way, so the halves are translated copies rather than mirror images.
A = CHAIN_AXIS
PITCH = 0.7
row_top = BASE3 + 1.0
latch_y = {"x1": row_top + 0.5, "lt": row_top + 0.5 + PITCH, "x2": row_top + 0.5 + 2 * PITCH}
latch_x = {net: [] for net in ("x1", "lt", "x2", "sn", "rn")}


def on_strap(net, x, lower=1):
    via(lower, 2, x, latch_y[net])
    latch_x[net].append(x)


for device in latch_in.a + latch_in.b:
    on_strap("lt", device.lead(0, latch_y["lt"]))
    on_strap("x1" if device in latch_in.a else "x2", device.lead(1, latch_y["x2"]))

# cross-coupled nmos and tail
tail_y = latch_y["x2"] + 0.9
tail_top = tail_y + 1.0
cross_left = Mos("nmos", 1, 0.13, A - 3.27, tail_y)
tail = Mos("nmos", 2, 0.13, A - 0.66, tail_y, ng=2)
cross_right = Mos("nmos", 1, 0.13, A + 2.46, tail_y)
tail_taps = [tap("ptap1", A - 2.06, tail_y), tap("ptap1", A + 1.06, tail_y)]
for (cx, cy), index in zip(tail_taps, (0, 2)):
    hwire("metal1", tail_y + 0.5, cx, tail.strips[index], STRAP)
    via(1, 2, cx, cy)
hwire("metal2", tail_y + 0.5, tail_taps[0][0], tail_taps[1][0])
x = tail.lead(1, tail_y - 0.35)
via(1, 3, x, tail_y - 0.35, flat=True)
vwire("metal3", x, tail_y - 0.35, latch_y["lt"])
on_strap("lt", x, lower=2)
via(2, 3, x, latch_y["lt"])

latch_y["sn"] = tail_top + 1.2
latch_y["rn"] = latch_y["sn"] + PITCH

# pmos row: precharge outside, cross-coupled pair inside, every drain on the left
pmos_y = latch_y["rn"] + 1.0
PMOS_ROW = [(-3.97, 0.5, "x1", "LCK"), (-2.76, 0.5, "sn", "LCK"), (-1.33, 1, "sn", "rn"),
            (0.52, 1, "rn", "sn"), (1.95, 0.5, "rn", "LCK"), (3.16, 0.5, "x2", "LCK")]
pmos_row = [(Mos("pmos", w, 0.13, A + offset, pmos_y), drain, gate) for offset, w, drain, gate in PMOS_ROW]

# x1 and x2 in metal3, from the precharge drains down past the cross-coupled sources; each line stands as
# far beside its own cross-coupled gate's lead
for device, net in ((cross_left, "x1"), (cross_right, "x2")):
    source = device.lead(0, tail_y - 0.35)
    via(1, 3, source, tail_y - 0.35, flat=True)
    precharge = [d for d, drain, _ in pmos_row if drain == net][0]
    x = precharge.lead(0, pmos_y - 0.35)
    via(1, 3, x, pmos_y - 0.35, flat=True)
    line = device.x + 0.23
    hwire("metal3", pmos_y - 0.35, x, line, STRAP)
    vwire("metal3", line, pmos_y - 0.35, latch_y["x1"])
    on_strap(net, line, lower=2)
    via(2, 3, line, latch_y[net])


def cross_gate(device, net):
    """a cross-coupled nmos gate, contacted above the device over its source and led up to its strap"""
    x = device.offset_gate(device.x + 0.05, tail_top + 0.45)
    box("metal1", x - 0.08, tail_top + 0.45, x + 0.08, latch_y["rn"])
    on_strap(net, x)


for device, net in ((cross_left, "sn"), (cross_right, "rn")):
    on_strap(net, device.lead(1, latch_y["rn"]))
cross_gate(cross_left, "rn")
cross_gate(cross_right, "sn")

# clock, up in metal3 to a metal2 line over the pmos row. The via at the tail's contact lies nearer sn than
# rn, so a like via on the clock line stands above rn.
tail_gates = [tail.gate(index, tail_top + 0.45) for index in (0, 1)]
hwire("metal1", tail_top + 0.45, tail_gates[0], tail_gates[1], STRAP)
clock_x = A - 0.355
via(1, 3, clock_x, tail_top + 0.45, flat=True)
balance_y = latch_y["rn"] + 1.05
square("via2", clock_x, balance_y, 0.095)
box("metal2", clock_x - 0.15, balance_y - 0.25, clock_x + 0.15, balance_y + 0.25)
square("metal3", clock_x, balance_y, 0.15)

pad_y = pmos_y + 1.0 + 0.45
clock_y = pad_y + 0.5
vdd_y = clock_y + 0.5
clock_pads = []
for device, drain, gate in pmos_row:
    if drain in ("sn", "rn"):
        on_strap(drain, device.lead(0, latch_y["sn"]))
    device.lead(1, vdd_y)
    x = device.offset_gate(device.x + 0.05, pad_y)
    if gate == "LCK":
        box("metal1", x - 0.15, pad_y, x + 0.15, clock_y)
        via(1, 2, x, clock_y)
        clock_pads.append(x)
    else:
        via(1, 3, x, pad_y, flat=True)
        vwire("metal3", x, pad_y, latch_y["sn"])
        via(2, 3, x, latch_y[gate])
        latch_x[gate].append(x)
vwire("metal3", clock_x, tail_top + 0.45, clock_y)
via(2, 3, clock_x, clock_y)
pmos_left = pmos_row[0][0].x
pmos_right = pmos_row[-1][0].right
box("psd", pmos_left - 0.18, pmos_y - 0.3, pmos_right + 0.18, pmos_y + 1.3)
latch_ntaps = [tap("ntap1", pmos_left - 0.18 - 0.5 - 1.0, pmos_y), tap("ntap1", pmos_right + 0.18 + 0.5, pmos_y)]
for cx, cy in latch_ntaps:
    box("metal1", cx - 0.15, cy, cx + 0.15, vdd_y)

# SR latch: pmos on the latch's supply bar, nmos above, each column's gates joined between the rows
sr_pmos_y = vdd_y + 0.8
sr_nmos_y = sr_pmos_y + 2.4
sr_pmos = [Mos("pmos", 0.3, 0.13, A - 2.42 + 1.21 * index, sr_pmos_y) for index in range(4)]
sr_nmos = [Mos("nmos", 0.3, 0.13, A - 2.42 + 1.21 * index, sr_nmos_y) for index in range(4)]
zone = sr_pmos_y + 0.9
sr_gate = []
for lower, upper in zip(sr_pmos, sr_nmos):
    x = lower.gate(0, zone)
    upper.gate(0, sr_nmos_y - 0.6)
    box("metal1", x - 0.15, zone, x + 0.15, sr_nmos_y - 0.6)
    sr_gate.append(x)
p_strips = [x for device in sr_pmos for x in device.strips]
n_strips = [x for device in sr_nmos for x in device.strips]
low_y, high_y = sr_pmos_y - 0.3, sr_nmos_y + 0.3 + 0.5
for index, x in enumerate(p_strips):
    sr_pmos[index // 2].lead(index % 2, vdd_y if index in (1, 2, 5, 6) else low_y)
for x in (p_strips[0], p_strips[3], p_strips[4], p_strips[7]):
    via(1, 2, x, low_y)
for index, x in enumerate(n_strips):
    sr_nmos[index // 2].lead(index % 2, high_y + (0.5 if index in (3, 4) else 0.0))
for first, last in ((1, 2), (3, 4), (5, 6)):
    hwire("metal1", high_y, n_strips[first], n_strips[last], STRAP)
box("psd", sr_pmos[0].x - 0.18, sr_pmos_y - 0.3, sr_pmos[-1].right + 0.18, sr_pmos_y + 0.6)
box("nwell", latch_ntaps[0][0] - 0.74, pmos_y - 0.34, latch_ntaps[1][0] + 0.74, pmos_y + 1.31)
sr_ntap = tap("ntap1", sr_pmos[-1].right + 0.68, sr_pmos_y - 0.25)
box("nwell", sr_pmos[0].x - 0.31, sr_pmos_y - 0.49, sr_ntap[0] + 0.74, sr_pmos_y + 0.99)
box("metal1", sr_ntap[0] - 0.15, vdd_y, sr_ntap[0] + 0.15, sr_ntap[1])
hwire("metal1", vdd_y, latch_ntaps[0][0], latch_ntaps[1][0], STRAP)
sr_ptap = tap("ptap1", n_strips[7] + 1.0, sr_nmos_y)
hwire("metal1", high_y + 0.5, n_strips[3], sr_ptap[0], STRAP)
box("metal1", sr_ptap[0] - 0.15, sr_ptap[1], sr_ptap[0] + 0.15, high_y + 0.5)
TOP_EDGE = high_y + 0.5 + 0.6

# Q beside the left column and QB beside the right one, up to the top edge in metal3
sr_out = {}
for strip, gate, y, side in ((0, 2, zone + 0.15, -1), (7, 1, zone + 0.75, 1)):
    x = n_strips[strip] + 0.5 * side
    hwire("metal2", low_y, p_strips[strip] if side < 0 else p_strips[4], x, STRAP)
    hwire("metal1", high_y, n_strips[strip], x, STRAP)
    via(2, 3, x, low_y)
    via(1, 3, x, high_y, flat=True)
    vwire("metal3", x, low_y, TOP_EDGE)
    via(1, 2, sr_gate[gate], y)
    hwire("metal2", y, sr_gate[gate], x)
    via(2, 3, x, y)
    sr_out["Q" if side < 0 else "QB"] = x
hwire("metal2", low_y, p_strips[0], p_strips[3])
hwire("metal2", low_y, p_strips[4], p_strips[7])

# sn and rn up to the outer columns
for gate, net, y in ((0, "sn", zone + 0.7), (3, "rn", zone + 0.2)):
    x = sr_gate[gate]
    via(1, 3, x, y, flat=True)
    vwire("metal3", x, zone + 0.7, latch_y["sn"])
    via(2, 3, x, latch_y[net])
    latch_x[net].append(x)

# latch straps, each pair spanning the same length
for group in (("x1", "x2"), ("sn", "rn"), ("lt",)):
    low = min(min(latch_x[net]) for net in group)
    high = max(max(latch_x[net]) for net in group)
    for net in group:
        hwire("metal2", latch_y[net], low, high, STRAP)

# Load resistors, abba, turned over so that both ends face the stages. Each carries its current from its
# signal end on the right to VDD on the left.
BANK_TOP = 38.6
LOADS = ("o1p", "o2n", "o2p", "o1n")
resistor = pcell("rppd", w="0.5u", l="37.18u", b="13", ps="0.18u")
load_end, supply_end = {}, []
for index, net in enumerate(LOADS):
    x = 9.54 + 10.4 * index
    top.insert(pya.CellInstArray(resistor.cell_index(), pya.Trans(pya.Trans.R180, dbu(x), dbu(BANK_TOP))))
    load_end[net] = (x - 0.25, BANK_TOP + 0.28)
    supply_end.append((x - 9.09, BANK_TOP + 0.35))
SUPPLY_Y = BANK_TOP + 0.35
for x, y in supply_end:
    via(1, 3, x, y)
hwire("metal3", SUPPLY_Y, 0.0, supply_end[-1][0])

# Stage outputs down a channel beside the chain, each stage's pair apart from the other's. The nearer load of
# each pair takes the difference as a stub, so both nets carry the same length.
CHANNEL = {"o1p": 22.45, "o1n": 23.05, "o2n": 24.25, "o2p": 24.85}
BANK_LINE = {"o1p": 40.0, "o1n": 40.0, "o2n": 41.4, "o2p": 41.4}
PARTNER = {"o1p": "o1n", "o1n": "o1p", "o2p": "o2n", "o2n": "o2p"}
reach = {net: abs(CHANNEL[net] - load_end[net][0]) for net in LOADS}
for net in LOADS:
    x, y = load_end[net]
    box("metal1", x - 0.15, y - 0.15, x + 0.15, BANK_LINE[net])
    via(1, 2, x, BANK_LINE[net])
    extra = max(0.0, reach[PARTNER[net]] - reach[net])
    end = x - extra if x < CHANNEL[net] else x + extra
    hwire("metal2", BANK_LINE[net], end, CHANNEL[net])
    via(2, 3, CHANNEL[net], BANK_LINE[net])
for straps, nets in ((straps1, ("o1n", "o1p")), (straps2, ("o2n", "o2p"))):
    for net in nets:
        vwire("metal3", CHANNEL[net], BANK_LINE[net], straps[net])
        via(2, 3, CHANNEL[net], straps[net])

# offset capacitors' top plates down to the output straps, which run from the far landing to the channel
for quad, straps, nets in ((quad1, straps1, ("o1n", "o1p")), (quad2, straps2, ("o2n", "o2p"))):
    for net, x, y in quad.landings.values():
        vwire("metal3", x, y, straps[net])
        via(2, 3, x, straps[net])
    low = min(x for _, x, _ in quad.landings.values())
    for net in nets:
        hwire("metal2", straps[net], low, max(CHANNEL[n] for n in nets))

# tails, each beside its stage with its drain strap level with the pair's sources
RIGHT = 26.0
TRUNK = {"tr": 25.45, "VDD": 21.85, "VSS": 23.65, "ICORE": 46.1}


def tail_device(stage, straps, source):
    device = Mos("nmos", 32, 2, RIGHT, straps[source] - 0.5 - 4.0, ng=8)
    ground = straps[source] + 0.5
    for index, x in enumerate(device.strips):
        y = straps[source] if index % 2 else ground
        device.lead(index, y)
        via(1, 2, x, y)
    hwire("metal2", straps[source], stage.a[0].strips[0], device.strips[-2])
    end_tap = tap("ptap1", device.right + 0.4, device.y)
    box("metal1", end_tap[0] - 0.15, end_tap[1], end_tap[0] + 0.15, ground)
    via(1, 2, end_tap[0], ground)
    hwire("metal2", ground, device.strips[0], end_tap[0])
    gates = [device.gate(index, device.y - 0.6) for index in range(8)]
    hwire("metal1", device.y - 0.6, TRUNK["tr"], gates[-1])
    via(1, 3, TRUNK["tr"], device.y - 0.6)
    # the ground strap shares its height with an output strap, so it reaches the trunk in metal4
    via(2, 4, device.strips[0], ground)
    hwire("metal4", ground, TRUNK["VSS"], device.strips[0])
    via(3, 4, TRUNK["VSS"], ground)
    return device


tail1 = tail_device(stage1, straps1, "s1")
tail2 = tail_device(stage2, straps2, "s2")


def bias_capacitor(x, y, side):
    """a bias capacitor with VSS on its bottom plate; returns its top plate's landing"""
    capacitor(x, y, side)
    mid = y + side / 2
    box("topmetal1", x + side - 1.0, mid - 0.82, x + side + 2.8, mid + 0.82)
    box("metal5", x + side + 1.3, mid - 0.7, x + side + 2.7, mid + 0.7)
    square("topvia1", x + side + 2.0, mid - 0.1, 0.21)
    via(3, 5, x + side + 2.0, mid + 0.4)
    via(2, 5, x - 0.3, y - 0.3)
    return x + side + 2.0, mid + 0.4


# vcm reservoir
CM_X, CM_Y = RIGHT + 0.6, tail1.top + 1.0 + 1.3
vcm_x, vcm_y = bias_capacitor(CM_X, CM_Y, 11.5)
hwire("metal3", vcm_y, vcm_x, TRUNK["ICORE"])
vwire("metal2", CM_X - 0.3, CM_Y - 0.3, tail1.top + 1.0)

# bias mirrors
MIRROR_Y = tail2.top + 1.0 + 2.8
bias_taps = [tap("ptap1", RIGHT, MIRROR_Y), tap("ptap1", RIGHT + 1.4 + 3 * 5.06 + 1.2 + 0.4, MIRROR_Y)]
mirrors = {name: Mos("nmos", 8, 2, RIGHT + 1.4 + index * 5.66, MIRROR_Y, ng=2)
           for index, name in enumerate(("MT", "MB", "MTL"))}
drain_top, ground_top = MIRROR_Y + 4.0 + 0.5, MIRROR_Y + 4.0 + 1.0
for device in mirrors.values():
    device.lead(1, drain_top)
    for index in (0, 2):
        device.lead(index, ground_top)
        via(1, 2, device.strips[index], ground_top)
for cx, cy in bias_taps:
    box("metal1", cx - 0.15, cy, cx + 0.15, ground_top)
    via(1, 2, cx, ground_top)
hwire("metal2", ground_top, TRUNK["VSS"], bias_taps[1][0])
via(2, 3, TRUNK["VSS"], ground_top)
tr_gates = [mirrors[name].gate(index, MIRROR_Y - 0.6) for name in ("MT", "MB") for index in (0, 1)]
tl_gates = [mirrors["MTL"].gate(index, MIRROR_Y - 0.6) for index in (0, 1)]
hwire("metal1", MIRROR_Y - 0.6, TRUNK["tr"], tr_gates[-1])
via(1, 3, TRUNK["tr"], MIRROR_Y - 0.6)
hwire("metal1", MIRROR_Y - 0.6, tl_gates[0], tl_gates[-1])
for name in ("MT", "MTL"):
    x = mirrors[name].strips[1]
    via(1, 3, x, drain_top, flat=True)
    vwire("metal3", x, drain_top, MIRROR_Y - 0.6)
    via(1, 3, x, MIRROR_Y - 0.6)

# vcm and latch level diodes, pmos mirror
DIODE_Y = ground_top + 1.4
mr = Mos("nmos", 2, 0.5, RIGHT + 1.4, DIODE_Y)
ml = Mos("nmos", 1, 0.5, RIGHT + 3.2, DIODE_Y)
mpb = Mos("pmos", 2, 2, RIGHT + 5.8, DIODE_Y)
mpl = Mos("pmos", 2, 2, RIGHT + 9.1, DIODE_Y)
box("psd", mpb.x - 0.18, DIODE_Y - 0.3, mpl.right + 0.18, DIODE_Y + 2.3)
bias_ntap = tap("ntap1", mpl.right + 0.18 + 0.5, DIODE_Y)
box("nwell", mpb.x - 0.31, DIODE_Y - 0.31, bias_ntap[0] + 0.74, DIODE_Y + 2.31)
diode_top = DIODE_Y + 2.0 + 0.6
for device in (mr, ml):
    device.lead(1, diode_top)
    hwire("metal1", diode_top, device.gate(0, diode_top), device.strips[1], STRAP)
mpb.gate(0, diode_top)
mpb.lead(0, diode_top)
hwire("metal1", diode_top, mpb.strips[0], mpl.gate(0, diode_top), STRAP)
supply_y = DIODE_Y - 0.9
for device in (mpb, mpl):
    device.lead(1, supply_y)
hwire("metal1", supply_y, mpb.strips[1], bias_ntap[0], STRAP)
box("metal1", bias_ntap[0] - 0.15, supply_y, bias_ntap[0] + 0.15, bias_ntap[1])
via(1, 2, mpb.strips[1], supply_y)
hwire("metal2", supply_y, TRUNK["VDD"], mpb.strips[1])
via(2, 3, TRUNK["VDD"], supply_y)

# tr from the vcm diode's source
mr.lead(0, DIODE_Y - 0.4)
via(1, 2, mr.strips[0], DIODE_Y - 0.4)
hwire("metal2", DIODE_Y - 0.4, TRUNK["tr"], mr.strips[0])
via(2, 3, TRUNK["tr"], DIODE_Y - 0.4)
vwire("metal3", TRUNK["tr"], tail1.y - 0.6, DIODE_Y - 0.4)

# pb from the mirror's drain
pb_drain = mirrors["MB"].strips[1]
via(1, 3, pb_drain, drain_top, flat=True)
vwire("metal3", pb_drain, drain_top, diode_top)
via(1, 3, pb_drain, diode_top)

# tl from the latch level diode's source to its mirror, in metal4 over the others
ml.lead(0, DIODE_Y - 0.4)
via(1, 4, ml.strips[0], DIODE_Y - 0.4, flat=True)
tl_x = mirrors["MTL"].strips[1]
hwire("metal4", DIODE_Y - 0.4, ml.strips[0], tl_x)
vwire("metal4", tl_x, DIODE_Y - 0.4, drain_top)
via(1, 4, tl_x, drain_top, flat=True)

# vcm up in metal4 to its trunk
via(1, 4, mr.strips[1], diode_top)
hwire("metal4", diode_top, mr.strips[1], TRUNK["ICORE"])
via(3, 4, TRUNK["ICORE"], diode_top)

# vcml: the diode, the pmos drain, its capacitor and the latch's reset level
for device in (ml, mpl):
    x = device.lead(1 if device is ml else 0, DIODE_Y - 0.4)
    via(1, 2, x, DIODE_Y - 0.4)
CML_X, CML_Y = RIGHT + 0.6, diode_top + 2.2
vcml_x, vcml_y = bias_capacitor(CML_X, CML_Y, 8.0)
via(2, 3, vcml_x, DIODE_Y - 0.4)
hwire("metal2", DIODE_Y - 0.4, ml.strips[1], vcml_x)
vwire("metal3", vcml_x, DIODE_Y - 0.4, vcml_y)
level_right = max(latch_in.level_x)
via(3, 4, level_right, LEVEL3_Y)
hwire("metal4", LEVEL3_Y, level_right, vcml_x)
vwire("metal4", vcml_x, LEVEL3_Y, vcml_y)

# trunks
vwire("metal3", TRUNK["VDD"], SUPPLY_Y, vdd_y)
vwire("metal3", TRUNK["VSS"], 40.6, TOP_EDGE)
vwire("metal3", TRUNK["ICORE"], LEVEL1_Y, diode_top)
hwire("metal2", LEVEL1_Y, 0.0, TRUNK["ICORE"])
via(2, 3, TRUNK["ICORE"], LEVEL1_Y)
via(3, 4, max(stage2.level_x), LEVEL2_Y)
hwire("metal4", LEVEL2_Y, max(stage2.level_x), TRUNK["ICORE"])
via(3, 4, TRUNK["ICORE"], LEVEL2_Y)


def to_trunk(net, x, y, lower=1, metal=2):
    via(lower, metal, x, y)
    hwire(f"metal{metal}", y, x, TRUNK[net])
    if metal == 2:
        via(2, 3, TRUNK[net], y)


for stage in (stage1, stage2, latch_in):
    to_trunk("VSS", *stage.taps[1])
for stage in (stage2, latch_in):
    to_trunk("VDD", *stage.ntaps[1])
# the first stage's well tie leaves in metal1 under the drops of its switch gates
x, y = stage1.ntaps[1]
hwire("metal1", y, x, 2 * AXIS1 + 0.5, STRAP)
to_trunk("VDD", 2 * AXIS1 + 0.5, y, metal=3)
to_trunk("VSS", *tail_taps[1])
to_trunk("VDD", latch_ntaps[1][0], vdd_y)
to_trunk("VSS", CML_X - 0.3, CML_Y - 0.3, lower=2)
to_trunk("VSS", sr_ptap[0], high_y + 0.5)

# First stage switch gates, down in metal2 beside the row to the pmos straps, which alone run out to the edge.
# The drops on the left lie under the input stubs, which have no match on the right; a substrate tie between
# keeps them from GP.
nmos_straps, pmos_straps = stage1.gate_straps["nmos"], stage1.gate_straps["pmos"]
row_left = AXIS1 - 2.885 - 0.3
escape_y = min(pmos_straps.values()) - 0.5
for index, net in enumerate(("E0", "E0B", "R0")):
    y = nmos_straps[net]
    target = pmos_straps.get(net, escape_y)
    x_left = row_left - 0.5 * (index + 1)
    for x in (x_left, 2 * AXIS1 - x_left):
        via(1, 2, x, y)
        vwire("metal2", x, y, target)
        via(1, 2, x, target)
    hwire("metal1", y, x_left, 2 * AXIS1 - x_left)
tap("ptap1", 0.2, BASE1 - 3.3)
hwire("metal1", escape_y, 0.0, row_left - 1.5)
hwire("metal1", escape_y, 2 * AXIS1 - row_left + 1.5, 2 * AXIS1)

# ports: inputs, switch gates, vcm, clock and VDD at the left edge, the rest at the top
label("metal1", "GP", 0.05, stage1.left_bus["GP"])
label("metal2", "GN", 0.05, stage1.left_bus["GN"])
label("metal1", "R0", 0.05, escape_y)
for net, y in pmos_straps.items():
    hwire("metal1", y, 0.0, 2 * AXIS1)
    label("metal1", net, 0.05, y)
for stage in (stage2, latch_in):
    for straps in stage.gate_straps.values():
        for net, y in straps.items():
            hwire("metal1", y, 0.0, 2 * stage.axis)
            label("metal1", net, 0.05, y)
label("metal2", "ICORE", 0.05, LEVEL1_Y)
label("metal3", "VDD", 0.05, SUPPLY_Y)
hwire("metal2", clock_y, 0.0, max(clock_pads))
label("metal2", "LCK", 0.05, clock_y)
for net, x in sr_out.items():
    label("metal3", net, x, TOP_EDGE - 0.05)
label("metal3", "VSS", TRUNK["VSS"], TOP_EDGE - 0.05)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
