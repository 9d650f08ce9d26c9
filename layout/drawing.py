import pya

LAYERS = {
    "active": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}


def dbu(value):
    return int(round(value * 1000))


def stack(pen, lower, upper, x, y, flat=False):
    """a via stack from metal lower up to metal upper (1..5) at one point; flat lays the inner pads across"""
    across, along = (0.3, 0.15) if flat else (0.15, 0.3)
    for level in range(lower, upper):
        pen.square(f"via{level}", x, y, 0.095)
        for metal in (level, level + 1):
            if metal not in (lower, upper):
                pen.box(f"metal{metal}", x - across, y - along, x + across, y + along)
    for metal in (lower, upper):
        pen.square(f"metal{metal}", x, y, 0.15)


class Sheet:
    """one top cell in the kit's technology, drawn in um, and the kit's PCells it places"""

    def __init__(self, cell):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def box(self, name, x1, y1, x2, y2):
        shape = pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.top.shapes(self.layer[name]).insert(shape)

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def via(self, lower, upper, x, y, flat=False):
        stack(self, lower, upper, x, y, flat)

    def label(self, name, net, x, y):
        self.top.shapes(self.layout.layer(LAYERS[name][0], 25)).insert(pya.Text(net, dbu(x), dbu(y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]
