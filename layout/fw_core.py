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


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x), dbu(y))))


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
    def __init__(self, one, two, bends, length):
        self.one, self.two = one, two
        self.cell = pcell("rppd", w="0.5u", l=f"{length}u", b=str(bends), ps="0.18u")
        self.width = self.cell.bbox().width() * layout.dbu


class Capacitor:
    def __init__(self, top_plate, bottom_plate, side):
        self.top_plate, self.bottom_plate, self.side = top_plate, bottom_plate, side
        self.cell = pcell("cmim", w=f"{side}u", l=f"{side}u")
        self.width = side + 1.2


class Space:
    def __init__(self, width):
        self.width = width


class Row:
    """devices placed left to right on y = base, each terminal stubbed to a horizontal metal2 track of its net"""

    def __init__(self, name, elements, up=(), down=()):
        self.name, self.elements = name, elements
        self.up, self.down = list(up), list(down)

    def build(self, x, base):
        self.base = base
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
            place(element.cell, x, base)
            if isinstance(element, Mos):
                strips = [b.transformed(pya.Trans(dbu(x), dbu(base))) for b in shapes_of(element.cell, "metal1")]
                gates = [b.transformed(pya.Trans(dbu(x), dbu(base))) for b in shapes_of(element.cell, "poly")]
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
                ends = shapes_of(element.cell, "metal1")
                for net, end in zip((element.one, element.two), ends):
                    down.append((net, x + end.center().x * layout.dbu, base + end.top * layout.dbu, "metal1"))
                height = max(height, element.cell.bbox().top * layout.dbu)
                x -= 0.2
            elif isinstance(element, Capacitor):
                side = element.side
                # bottom plate tab on metal5, top plate brought out on topmetal1 to its own metal5 landing
                box("metal5", x + 0.4, base - 0.6, x + 1.6, base - 2.6)
                via(4, 5, x + 1.0, base - 2.2)
                box("topmetal1", x + side - 2.27, base + 0.27, x + side - 0.27, base - 3.4)
                box("metal5", x + side - 1.8, base - 1.2, x + side - 0.6, base - 3.2)
                square("topvia1", x + side - 1.2, base - 2.6, 0.21)
                via(4, 5, x + side - 1.2, base - 1.6)
                down.append((element.bottom_plate, x + 1.0, base - 2.2, "metal4"))
                down.append((element.top_plate, x + side - 1.2, base - 1.6, "metal4"))
                height = max(height, side)
                x -= 0.6
            x += element.width + GAP
        self.right = x - GAP
        self.top = base + height

        # tracks
        self.up += [net for net in dict.fromkeys(net for net, *_ in up) if net not in self.up]
        self.down += [net for net in dict.fromkeys(net for net, *_ in down) if net not in self.down]
        lowest = min((y for _, _, y, _ in down), default=base)
        if any(isinstance(element, Capacitor) for element in self.elements):
            # keep the tracks clear of the plates' landing pads, which would couple every plate to the first track
            lowest = min(lowest, base - 3.6)
        # a net named twice gets a second track, a shield that runs the row's length
        self.track, self.shields = {}, []
        for side, order, start, step in (("up", self.up, self.top + 0.9, PITCH), ("down", self.down, lowest - 0.6, -PITCH)):
            for index, net in enumerate(order):
                if (side, net) in self.track:
                    self.shields.append((net, start + index * step))
                else:
                    self.track[(side, net)] = start + index * step
        self.taps = {}
        for side, terminals in (("up", up), ("down", down)):
            for net, centre, y, metal in terminals:
                track = self.track[(side, net)]
                if metal == "metal1":
                    box("metal1", centre - WIRE / 2, y, centre + WIRE / 2, track + (0.15 if side == "up" else -0.15))
                    via(1, 2, centre, track)
                else:
                    box("metal4", centre - WIRE / 2, y, centre + WIRE / 2, track - 0.15)
                    via(2, 4, centre, track)
                self.taps.setdefault((side, net), []).append(centre)

        if actives:
            left = min(a[0] for a in actives) - 0.31
            right = max(a[2] for a in actives) + 0.31
            box("nwell", left, base - 0.31, right, max(a[3] for a in actives) + 0.31)

    def slots(self):
        """(side, net) of every track the row will draw, a shield once more for each repeat"""
        up, down = list(self.up), list(self.down)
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
        slots = [("up", net) for net in dict.fromkeys(up)] + [("down", net) for net in dict.fromkeys(down)]
        for order in (self.up, self.down):
            slots += [("shield", net) for index, net in enumerate(order) if net in order[:index]]
        return slots

    def depth(self):
        """room below the base for the gate or terminal tracks"""
        nets, reach = [], 0.45
        for element in self.elements:
            if isinstance(element, Mos):
                nets.append(element.gate)
            elif isinstance(element, Resistor):
                nets += [element.one, element.two]
                reach = max(reach, 0.5)
            elif isinstance(element, Capacitor):
                nets += [element.top_plate, element.bottom_plate]
                reach = max(reach, 3.6)
        count = len(self.down) + len([net for net in dict.fromkeys(nets) if net not in self.down])
        return reach + 0.6 + PITCH * count + 0.3

    @property
    def ceiling(self):
        return max([self.top] + list(self.track.values()) + [y for _, y in self.shields]) + 0.15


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

# strongarm pull-up and precharge, sr latch pull-ups
latch_p = Row("latch_p", [
    Tap("ntap1", "VDD"),
    pmos(0.5, 0.13, "VDD", "x1", "LCK"),
    pmos(0.5, 0.13, "VDD", "sn", "LCK"),
    pmos(1, 0.13, "VDD", "sn", "rn"),
    pmos(1, 0.13, "VDD", "rn", "sn"),
    pmos(0.5, 0.13, "VDD", "rn", "LCK"),
    pmos(0.5, 0.13, "VDD", "x2", "LCK"),
    Tap("ntap1", "VDD"),
    pmos(0.3, 0.13, "VDD", "Q", "sn"),
    pmos(0.3, 0.13, "VDD", "Q", "QB"),
    pmos(0.3, 0.13, "VDD", "QB", "Q"),
    pmos(0.3, 0.13, "VDD", "QB", "rn"),
    Tap("ntap1", "VDD"),
])

# strongarm pull-down, abba inputs about the clocked tail, then the sr latch pull-downs
latch_n = Row("latch_n", [
    Tap("ptap1", "VSS"),
    nmos(1, 0.13, "x1", "sn", "rn"),
    nmos(1, 0.5, "VSS", "VSS", "VSS"),
    nmos(1, 0.5, "lt", "x1", "lp"),
    nmos(1, 0.5, "lt", "x2", "ln"),
    nmos(2, 0.13, "VSS", "lt", "LCK", ng=2),
    nmos(1, 0.5, "lt", "x2", "ln"),
    nmos(1, 0.5, "lt", "x1", "lp"),
    nmos(1, 0.5, "VSS", "VSS", "VSS"),
    nmos(1, 0.13, "x2", "rn", "sn"),
    Tap("ptap1", "VSS"),
    nmos(0.3, 0.13, "q1", "Q", "sn"),
    nmos(0.3, 0.13, "VSS", "q1", "QB"),
    nmos(0.3, 0.13, "VSS", "q2", "Q"),
    nmos(0.3, 0.13, "q2", "QB", "rn"),
    Tap("ptap1", "VSS"),
], down=["VSS", "lp", "VSS", "ln", "VSS"])

# latch input reset to vcml and equaliser
reset_two = Row("reset_two", [
    Tap("ptap1", "VSS"),
    nmos(0.3, 0.13, "vcml", "lp", "R2"),
    nmos(0.3, 0.13, "lp", "ln", "R2"),
    nmos(0.3, 0.13, "ln", "vcml", "R2"),
    Tap("ptap1", "VSS"),
    Space(1.5),
    Tap("ntap1", "VDD"),
    pmos(0.3, 0.13, "vcml", "lp", "R2B"),
    pmos(0.3, 0.13, "ln", "vcml", "R2B"),
    Tap("ntap1", "VDD"),
], up=["vcml", "lp", "VSS", "ln", "VDD"])

# offset storage, common centroid between shorted dummies
capacitors = Row("capacitors", [
    Capacitor("VSS", "VSS", 8.1),
    Capacitor("o1p", "i2p", 8.1),
    Capacitor("o2n", "ln", 8.1),
    Capacitor("o2p", "lp", 8.1),
    Capacitor("o1n", "i2n", 8.1),
    Capacitor("VSS", "VSS", 8.1),
], down=["lp", "o2p", "i2p", "o1p", "VSS", "o1n", "i2n", "o2n", "ln"])

# second stage input reset to vcm and equaliser
reset_one = Row("reset_one", [
    Tap("ptap1", "VSS"),
    nmos(0.3, 0.13, "ICORE", "i2p", "R1"),
    nmos(0.3, 0.13, "i2p", "i2n", "R1"),
    nmos(0.3, 0.13, "i2n", "ICORE", "R1"),
    Tap("ptap1", "VSS"),
    Space(1.5),
    Tap("ntap1", "VDD"),
    pmos(0.3, 0.13, "ICORE", "i2p", "R1B"),
    pmos(0.3, 0.13, "i2n", "ICORE", "R1B"),
    Tap("ntap1", "VDD"),
], up=["ICORE", "i2p", "VSS", "i2n", "VDD"])

# input pairs, each split in two and placed abba between shorted dummies, then their tails
pairs = Row("pairs", [
    Tap("ptap1", "VSS"),
    nmos(2, 0.5, "VSS", "VSS", "VSS"),
    nmos(2, 0.5, "s2", "o2n", "i2p"),
    nmos(2, 0.5, "s2", "o2p", "i2n"),
    nmos(2, 0.5, "s2", "o2p", "i2n"),
    nmos(2, 0.5, "s2", "o2n", "i2p"),
    nmos(2, 0.5, "VSS", "VSS", "VSS"),
    Tap("ptap1", "VSS"),
    nmos(2, 0.5, "VSS", "VSS", "VSS"),
    nmos(2, 0.5, "s1", "o1n", "GP"),
    nmos(2, 0.5, "s1", "o1p", "GN"),
    nmos(2, 0.5, "s1", "o1p", "GN"),
    nmos(2, 0.5, "s1", "o1n", "GP"),
    nmos(2, 0.5, "VSS", "VSS", "VSS"),
    Tap("ptap1", "VSS"),
    nmos(32, 2, "VSS", "s2", "tr", ng=8),
    Tap("ptap1", "VSS"),
    nmos(32, 2, "VSS", "s1", "tr", ng=8),
    Tap("ptap1", "VSS"),
], up=["VSS", "o2p", "o1p", "s2", "s1", "o1n", "o2n"], down=["i2p", "GP", "VSS", "GN", "i2n"])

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
], up=["ICORE", "GP", "VSS", "GN", "VDD"])

# load resistors, common centroid between shorted dummies, every one from VDD on its left end
BENDS, STRIPE = 13, 37.18
loads = Row("loads", [
    Resistor("VSS", "VSS", BENDS, STRIPE),
    Resistor("VDD", "o1p", BENDS, STRIPE),
    Resistor("VDD", "o2n", BENDS, STRIPE),
    Resistor("VDD", "o2p", BENDS, STRIPE),
    Resistor("VDD", "o1n", BENDS, STRIPE),
    Resistor("VSS", "VSS", BENDS, STRIPE),
], down=["o2p", "o1p", "VSS", "VDD", "o1n", "o2n"])

rows = [bias, latch_p, latch_n, reset_two, capacitors, reset_one, pairs, reset_zero, loads]

# trunks in the left channel: quiet nets first, then each polarity of the signal path as a group,
# so that no signal trunk runs beside its complement or a node of the opposite sign; the groups
# mirror each other about vcml, the latch inputs innermost, so a pair's tracks differ little in length
QUIET = ["VSS", "VDD", "R0", "R0B", "E0", "E0B", "R1", "R1B", "R2", "R2B", "LCK", "Q", "QB", "q1", "q2",
         "sn", "rn", "x1", "x2", "lt", "tr", "pb", "tl", "s1", "s2", "ICORE"]
POSITIVE = ["GP", "o1p", "o2p", "i2p", "lp"]
NEGATIVE = ["ln", "i2n", "o2n", "o1n", "GN"]
SIGNAL_PITCH = 1.0
# only a net with tracks in more than one place gets a trunk
slots = [net for row in rows for _, net in row.slots()]
trunked = {net for net in slots if slots.count(net) > 1}
trunk_x = {}
x = 0.5
for net in QUIET:
    if net in trunked:
        trunk_x[net] = x
        x += PITCH
x += SIGNAL_PITCH - PITCH
for net in POSITIVE:
    trunk_x[net] = x
    x += SIGNAL_PITCH
trunk_x["vcml"] = x + 0.5
x += 2 * SIGNAL_PITCH
for net in NEGATIVE:
    trunk_x[net] = x
    x += SIGNAL_PITCH
channel = x + 0.5

y = 0.0
for row in rows:
    row.build(channel, y + row.depth())
    y = row.ceiling + 1.2

# trunks join a net's tracks across rows
tracks = {}
for row in rows:
    for (side, net), track in row.track.items():
        tracks.setdefault(net, []).append((row, side, track))
    for net, track in row.shields:
        row.taps[("shield", net, track)] = [row.right]
        tracks.setdefault(net, []).append((row, ("shield", net, track), track))

ports = "GP GN ICORE R0 R0B E0 E0B R1 R1B R2 R2B LCK Q QB VDD VSS".split()
for net, found in tracks.items():
    if len(found) > 1:
        x = trunk_x[net]
        low = min(t for _, _, t in found)
        high = max(t for _, _, t in found)
        box("metal3", x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
        for row, side, track in found:
            right = max(row.taps[side if isinstance(side, tuple) else (side, net)])
            box("metal2", x - 0.15, track - WIRE / 2, right + 0.15, track + WIRE / 2)
            via(2, 3, x, track)
        if net in ports:
            top.shapes(text_layer["metal3"]).insert(pya.Text(net, dbu(x), dbu(low)))
    else:
        row, side, track = found[0]
        taps = row.taps[(side, net)]
        box("metal2", min(taps) - 0.15, track - WIRE / 2, max(taps) + 0.15, track + WIRE / 2)
        if net in ports:
            top.shapes(text_layer["metal2"]).insert(pya.Text(net, dbu(min(taps)), dbu(track)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
