import os
import sys

import pya

sys.path.insert(0, "layout")
from drawing import Sheet, dbu  # noqa: E402

OUTPUT = "build/gds/fw_det.gds"

sheet = Sheet("fw_det")
layout, top = sheet.layout, sheet.top
box, square, via, label, pcell = sheet.box, sheet.square, sheet.via, sheet.label, sheet.pcell

WIRE = 0.3


def stub(x, y1, y2, metal="metal1"):
    box(metal, x - WIRE / 2, y1, x + WIRE / 2, y2)


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x), dbu(y))))


def gate_contact(left, right, edge):
    """poly from a gate's top edge up to a contact pad across the gate; returns the pad's centre and lower edge"""
    centre = (left + right) / 2
    box("poly", left, edge, right, edge + 0.45)
    box("poly", left, edge + 0.45, right, edge + 0.75)
    square("cont", centre, edge + 0.6, 0.08)
    return centre, edge + 0.45


# metal2 tracks by net, from the tail row up; the two nets of a pair keep 1.2 um between their tracks
TRACKS = {}


def tracks(start, nets):
    y = start
    previous = None
    for net in nets:
        if previous is not None:
            y += 1.2 if {previous, net} in ({"DET", "REP"}, {"RFP", "RFN"}, {"GATERP", "GATERN"}) else 0.6
        TRACKS[net] = y
        previous = net


PORTS = ("RFP", "RFN", "VB", "VBR", "IDET", "DET", "REP", "VSS")
PAIRS = {"DET": "REP", "REP": "DET", "RFP": "RFN", "RFN": "RFP", "GATERP": "GATERN", "GATERN": "GATERP"}
taps = {}


def reach(net, x, y, metal="metal1"):
    """a stub from y to the track of net, across both tracks of its pair, with its vias"""
    ends = [TRACKS[net], TRACKS.get(PAIRS.get(net), TRACKS[net])]
    if y > TRACKS[net]:
        stub(x, y, min(ends) - 0.15, metal)
    else:
        stub(x, y, max(ends) + 0.15, metal)
    if metal == "metal3":
        via(1, 3, x, y)
        via(2, 3, x, TRACKS[net])
    else:
        via(1, 2, x, TRACKS[net])
    taps.setdefault(net, []).append(x)


# input pairs: four n-wells in the order det, rep, rep, det, each holding four 9.5 um fingers with gates
# in the order p, n, n, p; the sources' strap reaches its track on metal3 over the well tie
PAIR = pcell("pmos", w="38u", l="2.1u", ng="4")
STRIPS = [0.15 + 2.48 * k for k in range(5)]
GATES = [(0.34 + 2.48 * k, 2.44 + 2.48 * k) for k in range(4)]
WELL_PITCH = 12.84
UNITS = [("DET", "RFP", "RFN"), ("REP", "GATERP", "GATERN"), ("REP", "GATERP", "GATERN"), ("DET", "RFP", "RFN")]
PAIR_TIE = pcell("ntap1", w="9u", l="1u")

# DET and REP, and RFP and RFN, each lie between two grounded tracks so that both nets of a pair have
# the same neighbours
tracks(-5.7, ["IDET", "VSS_b", "DET", "REP", "VSS_a"])
tracks(10.9, ["VSS_d", "GATERP", "GATERN", "VBR", "VB", "VSS_r", "RFP", "RFN", "VSS_g"])
GROUNDS = ("VSS_a", "VSS_b", "VSS_d", "VSS_r", "VSS_g")

for index, (output, plus, minus) in enumerate(UNITS):
    x = index * WELL_PITCH
    place(PAIR, x, 0)
    box("metal1", x, -0.6, x + 10.22, -0.3)
    for strip in STRIPS[0::2]:
        stub(x + strip, -0.6, 0.0)
    reach(output, x + 5.11, -0.45, "metal3")
    for strip in STRIPS[1::2]:
        reach("VSS_d", x + strip, 9.5)
    for (left, right), net in zip(GATES, (plus, minus, minus, plus)):
        centre, bottom = gate_contact(x + left, x + right, 9.68)
        reach(net, centre, bottom)
    place(PAIR_TIE, x + 0.61, -1.8)
    reach(output, x + 2.63, -1.77)
    box("nwell", x - 0.31, -2.1, x + 10.53, 9.81)

CENTRE = (3 * WELL_PITCH + 10.22) / 2

# tail mirror: both tails and the diode in one n-well, all with the source on the left
TAIL = pcell("pmos", w="3u", l="20u", ng="1")
TAIL_PITCH = 21.38
tail_left = CENTRE - (3 * 20.68 + 2 * 0.7) / 2
tail_right = tail_left + 3 * 20.68 + 2 * 0.7
for index, drain in enumerate(("DET", "IDET", "REP")):
    x = tail_left + index * TAIL_PITCH
    place(TAIL, x, -10.0)
    stub(x + 0.15, -10.83, -10.0)
    reach(drain, x + 20.53, -7.0)
    centre, bottom = gate_contact(x + 0.34, x + 20.34, -6.82)
    reach("IDET", centre, bottom)
place(pcell("ntap1", w=f"{tail_right - tail_left - 1.0:.2f}u", l="1u"), tail_left + 0.5, -11.8)
box("metal1", tail_left, -11.77, tail_right, -10.83)
box("metal2", tail_left, -11.45, tail_right, -11.15)
# vias on the 5 nm grid
for index in range(4):
    via(1, 2, round(tail_left + 0.5 + index * (tail_right - tail_left - 1.0) / 3, 2), -11.3)
box("nwell", tail_left - 0.31, -12.1, tail_right + 0.31, -6.69)
label("metal2", "VDD", tail_left + 0.3, -11.3)

# bias resistors, b a a b between grounded dummies, each with its bias end on the left; twelve 5.045 um
# stripes and eleven bends give the 68 um of one straight stripe
RESISTOR = pcell("rhigh", w="0.5u", l="5.045u", b="11", ps="0.18u")
RESISTOR_WIDTH = 7.98
RESISTOR_PITCH = RESISTOR_WIDTH + 0.9
RESISTOR_BASE = TRACKS["VSS_g"] + 1.0
RESISTORS = [("VSS_g", "VSS_g"), ("VBR", "GATERP"), ("VB", "RFP"), ("VB", "RFN"), ("VBR", "GATERN"), ("VSS_g", "VSS_g")]
for index, (bias, gate) in enumerate(RESISTORS):
    x = CENTRE - RESISTOR_WIDTH / 2 + (index - 2.5) * RESISTOR_PITCH
    place(RESISTOR, x, RESISTOR_BASE)
    reach(bias, x + 0.25, RESISTOR_BASE - 0.15)
    reach(gate, x + RESISTOR_WIDTH - 0.25, RESISTOR_BASE - 0.15)

# hold caps beside the outer wells, the replica's the mirror image of the detector's; each top plate is
# brought out on topmetal1 to its own metal5 landing
PLATE = 4.0
HOLD = pcell("cmim", w=f"{PLATE}u", l=f"{PLATE}u")
BASE = 1.0
VSS_X = []
PLATE_X = {}
for net, left in (("DET", -6.2), ("REP", 2 * CENTRE + 6.2 - PLATE)):
    mirror = net == "REP"

    def across(value, left=left, mirror=mirror):
        return 2 * left + PLATE - value if mirror else value

    place(HOLD, left, BASE)
    box("metal5", across(left + 0.4), BASE - 0.6, across(left + 1.6), BASE - 2.6)
    via(3, 5, across(left + 1.0), BASE - 2.2)
    box("topmetal1", across(left + PLATE - 2.27), BASE + 0.27, across(left + PLATE - 0.27), BASE - 3.4)
    box("metal5", across(left + PLATE - 1.8), BASE - 1.2, across(left + PLATE - 0.6), BASE - 3.2)
    square("topvia1", across(left + PLATE - 1.2), BASE - 2.6, 0.21)
    via(3, 5, across(left + PLATE - 1.2), BASE - 1.6)
    VSS_X.append(across(left + 1.0))
    PLATE_X[net] = across(left + PLATE - 1.2)

# each plate reaches down across both output tracks on metal3
for net, x in PLATE_X.items():
    ends = (TRACKS["DET"], TRACKS["REP"])
    stub(x, BASE - 1.6, min(ends) - 0.15, "metal3")
    via(2, 3, x, TRACKS[net])
    taps.setdefault(net, []).append(x)

# substrate ties: beside the outer wells under the ground lines, and at the ends of the resistor row
for x in VSS_X:
    place(pcell("ptap1", w="1u", l="1u"), x - 0.5, 7.0)
    via(1, 3, x, 7.5)
row_end = RESISTOR_WIDTH / 2 + 2.5 * RESISTOR_PITCH
for x in (CENTRE - row_end - 1.8, CENTRE + row_end + 0.8):
    place(pcell("ptap1", w="1u", l="1u"), x, RESISTOR_BASE)
    reach("VSS_g", x + 0.5, RESISTOR_BASE + 0.5)

# ground lines at both sides join the ground tracks
low = min(TRACKS[net] for net in GROUNDS)
high = max(TRACKS[net] for net in GROUNDS)
for x in VSS_X:
    stub(x, low - 0.15, high + 0.15, "metal3")
    for net in GROUNDS:
        via(2, 3, x, TRACKS[net])
        taps.setdefault(net, []).append(x)

# tracks run between their outermost taps; both tracks of a pair, and every track between the tail and
# the pair rows, share one span so that det and rep see the same crossings
BAND = ("IDET", "VSS_b", "DET", "REP", "VSS_a")
band = [x for net in BAND for x in taps.get(net, [])]
for net, y in TRACKS.items():
    spread = taps[net] + taps.get(PAIRS.get(net), [])
    if net in BAND:
        spread = band
    box("metal2", min(spread) - 0.15, y - WIRE / 2, max(spread) + 0.15, y + WIRE / 2)
    name = {"VSS_d": "VSS"}.get(net, net)
    if name in PORTS:
        label("metal2", name, min(spread), y)

# origin at the lower left corner
bbox = top.bbox()
top.transform(pya.Trans(-bbox.left, -bbox.bottom))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
