import os

import pya

OUTPUT = "build/gds/fw_core.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("fw_core")

LAYERS = {
    "active": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_layer = {name: layout.layer(LAYERS[name][0], 25) for name in ("metal2", "metal3")}

PITCH = 0.6
SIGNAL_SPACING = 1.2
WIRE = 0.3
GAP = 0.6


def dbu(value):
    return int(round(value * 1000))


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def via(lower, upper, x, y):
    """a via stack from metal `lower` up to metal `upper` (1..5) at one point"""
    for level in range(lower, upper):
        square(f"via{level}", x, y, 0.095)
        for metal in (level, level + 1):
            if metal in (lower, upper):
                continue
            box(f"metal{metal}", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
    for metal in (lower, upper):
        square(f"metal{metal}", x, y, 0.15)


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def shapes_of(cell, name):
    found = set()
    for item in cell.begin_shapes_rec(layer[name]):
        found.add(item.shape().bbox().transformed(item.trans()))
    return sorted(found, key=lambda b: (b.left, b.bottom))


def placement(cell, x, y, mirror=False):
    """the transformation that puts the cell's left edge at x, mirrored left to right if asked"""
    if not mirror:
        return pya.Trans(dbu(x), dbu(y))
    bbox = cell.bbox()
    return pya.Trans(pya.Trans.M90, bbox.left + bbox.right + dbu(x), dbu(y))


def place(cell, x, y, mirror=False):
    trans = placement(cell, x, y, mirror)
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return trans


# each net of a differential pair and its complement
PARTNER = {}
for one, other in (("GP", "GN"), ("o1p", "o1n"), ("i2p", "i2n"), ("o2p", "o2n"), ("lp", "ln"),
                   ("x1", "x2"), ("sn", "rn"), ("Q", "QB"), ("q1", "q2")):
    PARTNER[one], PARTNER[other] = other, one


# the other plate of the offset capacitor on each second-stage and latch input, the one neighbour that
# such a net may couple to freely, since that capacitance adds to C1 or C2
PLATE = {}
for one, other in (("i2p", "o1p"), ("i2n", "o1n"), ("lp", "o2p"), ("ln", "o2n")):
    PLATE[one], PLATE[other] = other, one


INPUTS = ("GP", "GN")
# nets whose stubs all reach the farther track of their pair; the second stage and latch inputs keep short stubs,
# because each crossing of the other track costs gain and what they see unequally is divided by the gain ahead
LEVELLED = tuple(net for net in PARTNER if net not in ("i2p", "i2n", "lp", "ln"))


def spacing(one, other):
    if PLATE.get(one) == other:
        return PITCH
    if one in PARTNER or other in PARTNER:
        return SIGNAL_SPACING
    return PITCH


# row elements

class Mos:
    def __init__(self, kind, w, l, source, drain, gate, ng=1):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.source, self.drain, self.gate = source, drain, gate
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.width = self.cell.bbox().right * layout.dbu


def nmos(*args, **kwargs):
    return Mos("nmos", *args, **kwargs)


def pmos(*args, **kwargs):
    return Mos("pmos", *args, **kwargs)


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.cell = pcell(kind, w="1u", l="1u")
        self.width = 1.0


class Resistor:
    """one and two are the left and right ends as placed"""

    def __init__(self, one, two, bends, length, mirror=False):
        self.one, self.two, self.mirror = one, two, mirror
        self.cell = pcell("rppd", w="0.5u", l=f"{length}u", b=str(bends), ps="0.18u")
        self.width = self.cell.bbox().width() * layout.dbu


class Capacitor:
    """a mirrored one has its bottom plate tab on the right and its top plate landing on the left"""

    def __init__(self, top_plate, bottom_plate, side, mirror=False):
        self.top_plate, self.bottom_plate, self.side, self.mirror = top_plate, bottom_plate, side, mirror
        self.cell = pcell("cmim", w=f"{side}u", l=f"{side}u")
        self.width = side + 1.2


class Space:
    def __init__(self, width):
        self.width = width


class Row:
    """devices placed left to right on y = base, each terminal stubbed to a horizontal metal2 track of its net;
    up and down order the tracks from the devices outwards, and a net named where it has no terminal, or named
    again, gets a shield track that runs the row's length"""

    def __init__(self, name, elements, up=(), down=()):
        self.name, self.elements = name, elements
        self.up, self.down = list(up), list(down)

    def terminal_nets(self):
        up, down = [], []
        for element in self.elements:
            if isinstance(element, Mos):
                up += [element.source, element.drain]
                down.append(element.gate)
            elif isinstance(element, Tap):
                up.append(element.net)
            elif isinstance(element, Resistor):
                down += [element.one, element.two]
            elif isinstance(element, Capacitor):
                down += [element.top_plate, element.bottom_plate]
        return list(dict.fromkeys(up)), list(dict.fromkeys(down))

    def plan(self):
        """(side, net, shield) of every track, from the devices outwards on each side"""
        found = dict(zip(("up", "down"), self.terminal_nets()))
        plan = []
        for side, order in (("up", self.up), ("down", self.down)):
            seen = set()
            for net in order + [net for net in found[side] if net not in order]:
                plan.append((side, net, net in seen or net not in found[side]))
                seen.add(net)
        return plan

    def build(self, x, base):
        self.base, self.left = base, x
        up, down = [], []
        height = 0.0
        actives = []
        for element in self.elements:
            if isinstance(element, Space):
                x += element.width
                continue
            if isinstance(element, Capacitor):
                x += 0.6
            if isinstance(element, Resistor):
                x += 0.2
            trans = place(element.cell, x, base, getattr(element, "mirror", False))
            if isinstance(element, Mos):
                strips = [b.transformed(trans) for b in shapes_of(element.cell, "metal1")]
                gates = [b.transformed(trans) for b in shapes_of(element.cell, "poly")]
                for index, strip in enumerate(strips):
                    net = element.source if index % 2 == 0 else element.drain
                    centre = strip.center().x * layout.dbu
                    up.append((net, centre, strip.bottom * layout.dbu, "metal1"))
                for gate in gates:
                    centre = gate.center().x * layout.dbu
                    half = max(0.15, gate.width() * layout.dbu / 2)
                    box("poly", gate.left * layout.dbu, gate.bottom * layout.dbu, gate.right * layout.dbu, base - 0.45)
                    box("poly", centre - half, base - 0.75, centre + half, base - 0.45)
                    square("cont", centre, base - 0.6, 0.08)
                    down.append((element.gate, centre, base - 0.45, "metal1"))
                height = max(height, element.w / element.ng)
                if element.kind == "pmos":
                    actives.append((x, base, x + element.width, base + element.w / element.ng))
            elif isinstance(element, Tap):
                up.append((element.net, x + 0.5, base, "metal1"))
                height = max(height, 1.0)
                if element.kind == "ntap1":
                    actives.append((x, base, x + 1.0, base + 1.0))
            elif isinstance(element, Resistor):
                ends = sorted((b.transformed(trans) for b in shapes_of(element.cell, "metal1")), key=lambda b: b.left)
                for net, end in zip((element.one, element.two), ends):
                    down.append((net, end.center().x * layout.dbu, end.top * layout.dbu, "metal1"))
                height = max(height, element.cell.bbox().top * layout.dbu)
                x -= 0.2
            elif isinstance(element, Capacitor):
                side = element.side

                def across(value, left=x, side=side, mirror=element.mirror):
                    return left + left + side - value if mirror else value

                # bottom plate tab on metal5, top plate brought out on topmetal1 to its own metal5 landing
                box("metal5", across(x + 0.4), base - 0.6, across(x + 1.6), base - 2.6)
                via(4, 5, across(x + 1.0), base - 2.2)
                box("topmetal1", across(x + side - 2.27), base + 0.27, across(x + side - 0.27), base - 3.4)
                box("metal5", across(x + side - 1.8), base - 1.2, across(x + side - 0.6), base - 3.2)
                square("topvia1", across(x + side - 1.2), base - 2.6, 0.21)
                via(4, 5, across(x + side - 1.2), base - 1.6)
                down.append((element.bottom_plate, across(x + 1.0), base - 2.2, "metal4"))
                down.append((element.top_plate, across(x + side - 1.2), base - 1.6, "metal4"))
                height = max(height, side)
                x -= 0.6
            x += element.width + GAP
        self.right = x - GAP
        self.top = base + height

        # tracks
        lowest = min((y for _, _, y, _ in down), default=base)
        if any(isinstance(element, Capacitor) for element in self.elements):
            # keep the tracks clear of the plates' landing pads, which would couple every plate to the first track
            lowest = min(lowest, base - 3.6)
        self.track, self.shields = {}, []
        start = {"up": (self.top + 0.9 + self.clearance("up"), 1), "down": (lowest - 0.6 - self.clearance("down"), -1)}
        for (side, net, shield), offset in zip(self.plan(), self.offsets()):
            y = start[side][0] + offset * start[side][1]
            if shield:
                self.shields.append((net, y, side))
            else:
                self.track[(side, net)] = y

        # both nets of a levelled pair carry the same metal and cross the same tracks
        self.taps = {}
        for side, terminals in (("up", up), ("down", down)):
            for net, centre, y, metal in terminals:
                track = self.track[(side, net)]
                reach = track
                if net in LEVELLED and (side, PARTNER[net]) in self.track:
                    other = self.track[(side, PARTNER[net])]
                    reach = max(track, other) if side == "up" else min(track, other)
                end = reach + (0.15 if side == "up" else -0.15)
                if metal == "metal1" and net in INPUTS:
                    # metal3 from right beside the device, because Magic gives a shorted dummy the metal1 area
                    # of its node as junction area
                    turn = self.top + 0.3 if side == "up" else base - 0.6
                    box("metal1", centre - WIRE / 2, y, centre + WIRE / 2, turn + (0.15 if side == "up" else -0.15))
                    via(1, 3, centre, turn)
                    box("metal3", centre - WIRE / 2, turn, centre + WIRE / 2, end)
                    via(2, 3, centre, track)
                elif metal == "metal1":
                    box("metal1", centre - WIRE / 2, y, centre + WIRE / 2, end)
                    via(1, 2, centre, track)
                else:
                    box("metal4", centre - WIRE / 2, y, centre + WIRE / 2, end)
                    via(2, 4, centre, track)
                self.taps.setdefault((side, net), []).append(centre)

        if actives:
            left = min(a[0] for a in actives) - 0.31
            right = max(a[2] for a in actives) + 0.31
            box("nwell", left, base - 0.31, right, max(a[3] for a in actives) + 0.31)

    def clearance(self, side):
        """room for the via stacks of the input nets between the devices and the first track"""
        nets = self.terminal_nets()[0 if side == "up" else 1]
        return 0.45 if any(net in INPUTS for net in nets) else 0.0

    def offsets(self):
        """each track's distance from the first on its side, wider beside the nets of a pair"""
        offsets, last = [], {}
        for side, net, _ in self.plan():
            if side in last:
                offset, previous = last[side]
                offset += spacing(net, previous)
            else:
                offset = 0.0
            last[side] = (offset, net)
            offsets.append(offset)
        return offsets

    def span(self, side, net):
        """the x range of a track, the same for both nets of a pair"""
        taps = list(self.taps[(side, net)])
        taps += self.taps.get((side, PARTNER.get(net)), [])
        return min(taps), max(taps)

    def shield_end(self, net=None, side=None):
        """shields reach as far as the row's pair tracks, or the whole row where it has none; a second line of a
        capacitor plate beside the other plate's track ends with that track"""
        if (side, PLATE.get(net)) in self.track:
            return self.span(side, PLATE[net])[1]
        ends = [self.span(side, net)[1] for side, net in self.track if net in PARTNER]
        return max(ends, default=self.right)

    def slots(self):
        """(side, net) of every track the row will draw, with side "shield" for a shield"""
        return [("shield" if shield else side, net) for side, net, shield in self.plan()]

    def depth(self):
        """room below the base for the gate or terminal tracks"""
        reach = 0.45
        for element in self.elements:
            if isinstance(element, Resistor):
                reach = max(reach, 0.5)
            elif isinstance(element, Capacitor):
                reach = max(reach, 3.6)
        down = [offset for (side, _, _), offset in zip(self.plan(), self.offsets()) if side == "down"]
        return reach + 0.6 + self.clearance("down") + max(down, default=-PITCH) + PITCH + 0.3

    @property
    def ceiling(self):
        return max([self.top] + list(self.track.values()) + [y for _, y, _ in self.shields]) + 0.15


# bias mirrors, the latch common-mode pmos and the bias caps
bias = Row("bias", [
    Tap("ptap1", "VSS"),
    nmos(2, 0.5, "tr", "ICORE", "ICORE"),
    nmos(8, 2, "VSS", "tr", "tr", ng=2),
    nmos(8, 2, "VSS", "pb", "tr", ng=2),
    nmos(1, 0.5, "tl", "vcml", "vcml"),
    nmos(8, 2, "VSS", "tl", "tl", ng=2),
    Tap("ptap1", "VSS"),
    Space(1.5),
    Tap("ntap1", "VDD"),
    pmos(2, 2, "VDD", "pb", "pb"),
    pmos(2, 2, "VDD", "vcml", "pb"),
    Tap("ntap1", "VDD"),
    Space(1.0),
    Capacitor("ICORE", "VSS", 11.5),
    Capacitor("vcml", "VSS", 8.0),
])

# Every matched device carries its current from right to left: nmos fingers have their source on the left, and pmos
# fingers and load resistors have their VDD end on the right. Each differential group is still placed in an order
# that is symmetric about its centre with each net exchanged for its complement, so the two tracks of a pair span the
# same length between like neighbours. The switches, the sr latch and the offset capacitors are still drawn as their
# own mirror images.

# strongarm pull-up and precharge, then the sr latch pull-ups
latch_p = Row("latch_p", [
    Tap("ntap1", "VDD"),
    pmos(0.5, 0.13, "x1", "VDD", "LCK"),
    pmos(0.5, 0.13, "sn", "VDD", "LCK"),
    pmos(1, 0.13, "sn", "VDD", "rn"),
    pmos(1, 0.13, "rn", "VDD", "sn"),
    pmos(0.5, 0.13, "rn", "VDD", "LCK"),
    pmos(0.5, 0.13, "x2", "VDD", "LCK"),
    Tap("ntap1", "VDD"),
    pmos(0.3, 0.13, "VDD", "Q", "sn"),
    pmos(0.3, 0.13, "VDD", "Q", "QB"),
    pmos(0.3, 0.13, "QB", "VDD", "Q"),
    pmos(0.3, 0.13, "QB", "VDD", "rn"),
    Tap("ntap1", "VDD"),
], up=["VDD", "x1", "VDD", "x2", "VDD", "sn", "VDD", "rn", "VDD", "Q", "VDD", "QB", "VDD"],
   down=["VDD", "sn", "VDD", "rn", "VDD", "Q", "VDD", "QB", "VDD", "LCK"])

# strongarm pull-down, each input in four fingers (abba, baab) about the clocked tail, then the sr latch pull-downs;
# shorted dummies keep the tail's clock gate away from the input gates. The cross-coupled pair turns sn on the left
# and x2 on the right towards the inputs, so both stand 3 um off to keep sn and rn equally coupled to lt, and the sr
# latch stands 2 um off rn.
LATCH_IN = [("lt", "x1", "lp"), ("lt", "x2", "ln"), ("lt", "x2", "ln"), ("lt", "x1", "lp")]
latch_n = Row("latch_n", [
    Tap("ptap1", "VSS"),
    nmos(1, 0.13, "x1", "sn", "rn"),
    Space(3.0),
    nmos(1, 0.5, "VSS", "VSS", "VSS"),
    *[nmos(0.5, 0.5, *terminals) for terminals in LATCH_IN],
    nmos(0.5, 0.5, "VSS", "VSS", "VSS"),
    nmos(2, 0.13, "VSS", "lt", "LCK", ng=2),
    nmos(0.5, 0.5, "VSS", "VSS", "VSS"),
    *[nmos(0.5, 0.5, *[PARTNER.get(net, net) for net in terminals]) for terminals in LATCH_IN],
    nmos(1, 0.5, "VSS", "VSS", "VSS"),
    Space(3.0),
    nmos(1, 0.13, "x2", "rn", "sn"),
    Tap("ptap1", "VSS"),
    Space(2.0),
    nmos(0.3, 0.13, "q1", "Q", "sn"),
    nmos(0.3, 0.13, "VSS", "q1", "QB"),
    nmos(0.3, 0.13, "q2", "VSS", "Q"),
    nmos(0.3, 0.13, "QB", "q2", "rn"),
    Tap("ptap1", "VSS"),
], up=["VSS", "x1", "VSS", "x2", "VSS", "sn", "VSS", "rn", "VSS", "Q", "VSS", "QB", "VSS", "q1", "q2", "lt"],
   down=["o2p", "lp", "o2p", "VSS", "o2n", "ln", "o2n", "VSS", "sn", "VSS", "rn", "VSS", "Q", "VSS", "QB", "VSS",
         "LCK"])

def reset_row(name, level, plus, minus, gate, gate_bar, plus_plate, minus_plate):
    """input reset of one stage to its level and its equaliser, with a grounded track between the switch gates
    and the plates' lines"""
    return Row(name, [
        Tap("ptap1", "VSS"),
        nmos(0.3, 0.13, level, plus, gate),
        nmos(0.3, 0.13, plus, minus, gate),
        nmos(0.3, 0.13, minus, level, gate),
        Tap("ptap1", "VSS"),
        Space(1.5),
        Tap("ntap1", "VDD"),
        pmos(0.3, 0.13, level, plus, gate_bar),
        pmos(0.3, 0.13, minus, level, gate_bar),
        Tap("ntap1", "VDD"),
    ], up=["VSS", plus_plate, plus, plus_plate, "VSS", minus_plate, minus, minus_plate, "VSS", level, "VDD"])


# latch inputs reset to vcml
reset_two = reset_row("reset_two", "vcml", "lp", "ln", "R2", "R2B", "o2p", "o2n")

# offset storage, common centroid between shorted dummies
capacitors = Row("capacitors", [
    Capacitor("VSS", "VSS", 8.1),
    Capacitor("o1p", "i2p", 8.1),
    Capacitor("o2n", "ln", 8.1),
    Capacitor("o2p", "lp", 8.1, mirror=True),
    Capacitor("o1n", "i2n", 8.1, mirror=True),
    Capacitor("VSS", "VSS", 8.1, mirror=True),
], down=["o1p", "i2p", "o1p", "VSS", "o1n", "i2n", "o1n", "VSS", "o2p", "lp", "o2p", "VSS", "o2n", "ln", "o2n", "VSS"])

# second stage inputs reset to vcm
reset_one = reset_row("reset_one", "ICORE", "i2p", "i2n", "R1", "R1B", "o1p", "o1n")

def pair_fingers(tail, positive, negative):
    """a pair in four fingers a side, abba then baab, between shorted dummies; positive is (drain, gate)"""
    a = nmos(1, 0.5, tail, *positive)
    b = nmos(1, 0.5, tail, *negative)
    dummy = nmos(1, 0.5, "VSS", "VSS", "VSS")
    # the dummy between the halves gives a and b one drain each beside a dummy instead of the tail
    return [dummy, a, b, b, a, dummy, b, a, a, b, dummy]


# input pairs, the second stage nearer the channel, then their tails
pairs = Row("pairs", [
    Tap("ptap1", "VSS"),
    *pair_fingers("s2", ("o2n", "i2p"), ("o2p", "i2n")),
    Tap("ptap1", "VSS"),
    *pair_fingers("s1", ("o1n", "GP"), ("o1p", "GN")),
    Tap("ptap1", "VSS"),
    nmos(32, 2, "VSS", "s1", "tr", ng=8),
    Tap("ptap1", "VSS"),
    nmos(32, 2, "VSS", "s2", "tr", ng=8),
    Tap("ptap1", "VSS"),
], up=["VSS", "o1p", "VSS", "o1n", "VSS", "o2p", "VSS", "o2n", "VSS", "s1", "s2"],
   down=["o1p", "i2p", "o1p", "VSS", "o1n", "i2n", "o1n", "VSS", "GP", "VSS", "GN", "VSS", "tr"])

# input reset to vcm, equaliser and its charge dummies
reset_zero = Row("reset_zero", [
    Tap("ptap1", "VSS"),
    nmos(0.3, 0.13, "ICORE", "GP", "R0"),
    nmos(0.15, 0.13, "GP", "GP", "E0B"),
    nmos(0.3, 0.13, "GP", "GN", "E0"),
    nmos(0.15, 0.13, "GN", "GN", "E0B"),
    nmos(0.3, 0.13, "GN", "ICORE", "R0"),
    Tap("ptap1", "VSS"),
    Space(1.5),
    Tap("ntap1", "VDD"),
    pmos(0.3, 0.13, "ICORE", "GP", "R0B"),
    pmos(0.15, 0.13, "GP", "GP", "E0"),
    pmos(0.3, 0.13, "GP", "GN", "E0B"),
    pmos(0.15, 0.13, "GN", "GN", "E0"),
    pmos(0.3, 0.13, "GN", "ICORE", "R0B"),
    Tap("ntap1", "VDD"),
], up=["VSS", "GP", "VSS", "GN", "VSS", "ICORE", "VDD"])

# load resistors, abba between shorted dummies
BENDS, STRIPE = 13, 37.18
loads = Row("loads", [
    Resistor("VSS", "VSS", BENDS, STRIPE),
    Resistor("o1p", "VDD", BENDS, STRIPE),
    Resistor("o2n", "VDD", BENDS, STRIPE),
    Resistor("o2p", "VDD", BENDS, STRIPE),
    Resistor("o1n", "VDD", BENDS, STRIPE),
    Resistor("VSS", "VSS", BENDS, STRIPE),
], down=["VSS", "o1p", "VSS", "o1n", "VSS", "o2p", "VSS", "o2n", "VSS", "VDD"])

rows = [bias, latch_p, latch_n, reset_two, reset_one, capacitors, reset_zero, pairs, loads]

# trunks in the left channel: quiet and clock nets first, then every net of a pair between two shields, or between
# lines of its capacitor's other plate
QUIET = ["VSS", "VDD", "R0", "R0B", "E0", "E0B", "R1", "R1B", "R2", "R2B", "LCK", "lt", "tr", "pb", "tl",
         "s1", "s2", "ICORE", "vcml"]
# "|" is a grounded shield, "|net" a second line of that net
CHANNEL = ["|", "GP", "|", "GN", "|", "Q", "|", "QB", "|", "sn", "|", "rn", "|", "x1", "|", "x2", "|",
           "o2p", "lp", "|o2p", "|", "|o2n", "ln", "o2n", "|", "o1p", "i2p", "|o1p", "|", "|o1n", "i2n", "o1n", "|"]
SIGNAL_PITCH = 0.8
slots = [net for row in rows for _, net in row.slots()]
trunked = {net for net in slots if slots.count(net) > 1}
trunk_x, channel_shields, lines = {}, [], {}
x = 0.5
for net in QUIET:
    if net in trunked:
        trunk_x[net] = x
        x += PITCH
x += SIGNAL_PITCH - PITCH
previous = None
for entry in [entry for entry in CHANNEL if entry.strip("|") in trunked or entry == "|"]:
    net = entry.strip("|")
    if previous is not None:
        x += PITCH if PLATE.get(net) == previous else SIGNAL_PITCH
    if entry == "|":
        channel_shields.append(x)
    else:
        lines.setdefault(net, []).append(x)
        if entry == net:
            trunk_x[net] = x
    previous = net
channel = x + 1.0

y = 0.0
for row in rows:
    row.build(channel, y + row.depth())
    y = row.ceiling + 1.2

# trunks join a net's tracks across rows
tracks = {}
for row in rows:
    for (side, net), track in row.track.items():
        tracks.setdefault(net, []).append((row, side, track))
    for net, track, side in row.shields:
        tracks.setdefault(net, []).append((row, ("shield", side), track))

ports = "GP GN ICORE R0 R0B E0 E0B R1 R1B R2 R2B LCK Q QB VDD VSS".split()
for net, found in tracks.items():
    if len(found) > 1:
        heights = [t for _, _, t in found] + [t for _, _, t in tracks.get(PARTNER.get(net), [])]
        low, high = min(heights), max(heights)
        for x in lines.get(net, [trunk_x[net]]):
            box("metal3", x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
        # a pair's tracks start together at the leftmost line of the pair
        left = min(lines.get(net, [trunk_x[net]]) + lines.get(PARTNER.get(net), []))
        for row, side, track in found:
            right = row.shield_end(net, side[1]) if isinstance(side, tuple) else row.span(side, net)[1]
            # every other track runs under the whole of the row's pairs, so that each net of a pair sees as much
            if net not in PARTNER:
                right = max(right, row.shield_end())
            box("metal2", left - 0.15, track - WIRE / 2, right + 0.15, track + WIRE / 2)
            for x in lines.get(net, [trunk_x[net]]):
                via(2, 3, x, track)
        if net in ports:
            top.shapes(text_layer["metal3"]).insert(pya.Text(net, dbu(trunk_x[net]), dbu(low)))
    else:
        row, side, track = found[0]
        left, right = row.span(side, net)
        left, right = min(left, row.left), max(right, row.shield_end())
        box("metal2", left - 0.15, track - WIRE / 2, right + 0.15, track + WIRE / 2)
        if net in ports:
            top.shapes(text_layer["metal2"]).insert(pya.Text(net, dbu(left), dbu(track)))

# grounded shields between the pairs' trunks, tied to every VSS track that crosses them
heights = [t for found in tracks.values() for _, _, t in found]
grounds = [t for _, _, t in tracks["VSS"]]
for x in channel_shields:
    box("metal3", x - WIRE / 2, min(heights) - 0.15, x + WIRE / 2, max(heights) + 0.15)
    for track in grounds:
        via(2, 3, x, track)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
