# rx_core layout
import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rx_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, size, space, margin inside both metals
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.06),
    "Metal2": ("Via2", 0.19, 0.29, 0.06),
    "Metal3": ("Via3", 0.19, 0.29, 0.06),
    "Metal4": ("Via4", 0.19, 0.29, 0.06),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5),
}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("rx_core")


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def hwire(layer, x1, x2, y, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def cuts(cut, x1, y1, x2, y2, size, space, margin):
    x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    x0 = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = snap(x0) + i * (size + space)
            y = snap(y0) + j * (size + space)
            rect(cut, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    lo, hi = METALS.index(low), METALS.index(high)
    for metal in METALS[lo:hi + 1]:
        rect(metal, x1, y1, x2, y2)
    for metal in METALS[lo:hi]:
        cut, size, space, margin = CUTS[metal]
        cuts(cut, x1, y1, x2, y2, size, space, margin)


def pad(x, y, low, high, half=0.2):
    stack(x - half, y - half, x + half, y + half, low, high)


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def label(net, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 2)).insert(pya.DText(net, x, y))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, x, y))


def mos(kind, x0, y0, finger, fingers):
    """Place one transistor with a gate bar on top, a source bar below and a drain bar on Metal2."""
    place(kind, x0, y0, w=f"{finger * fingers:g}u", l="0.13u", ng=fingers)
    strips = [x0 + 0.07 + 0.51 * i for i in range(fingers + 1)]
    right = x0 + 0.30 + 0.51 * fingers

    # gate bar
    gate_left, gate_right = x0 + 0.34, x0 + 0.34 + 0.51 * (fingers - 1) + 0.13
    if gate_right - gate_left < 0.4:
        middle = (gate_left + gate_right) / 2
        gate_left, gate_right = middle - 0.2, middle + 0.2
    top_y = y0 + finger
    rect("GatPoly", gate_left, top_y + 0.1, gate_right, top_y + 0.54)
    contact = gate_left + 0.12
    while contact + 0.16 <= gate_right - 0.07 + 1e-6:
        rect("Cont", contact, top_y + 0.28, contact + 0.16, top_y + 0.44)
        contact += 0.36
    gate_y = top_y + 0.38
    rect("Metal1", x0 - 1.0, top_y + 0.22, gate_right, top_y + 0.54)

    # source bar, one strip in two
    sources = strips[0::2]
    for x in sources:
        rect("Metal1", x, y0 - 0.3, x + 0.16, y0 + 0.1)
    source_y = y0 - 0.46
    rect("Metal1", sources[0], y0 - 0.62, right + 2.0, y0 - 0.3)

    # drain bar on Metal2
    drain_y = y0 + finger / 2
    for x in strips[1::2]:
        rect("Metal1", x - 0.025, drain_y - 0.145, x + 0.185, drain_y + 0.145)
        cuts("Via1", x - 0.025, drain_y - 0.145, x + 0.185, drain_y + 0.145, 0.19, 0.22, 0.01)
    rect("Metal2", strips[1] - 0.025, drain_y - 0.2, right + 1.0, drain_y + 0.2)
    return {
        "gate": (x0 - 0.8, gate_y),
        "drain": (right + 0.8, drain_y),
        "source": (right + 1.8, source_y),
    }


# Floorplan (um): the C1..C4 array at the bottom right, the switches to its left,
# the small devices in one row above, and Cgn, Cgp to the right of that row.
ARRAY_X, ARRAY_Y = 70.0, 0.0
UNIT = 60.555
UNIT_PITCH_X = 63.8
UNIT_PITCH_Y = 69.8
CHANNEL = 8.0
BANKS = [[0, 1, 2, 3], [3, 2, 1, 0]]  # bank of each unit, bottom row first

# C1..C4 units
ROWS = len(BANKS)
units = {}
for row in range(ROWS):
    for column in range(4):
        x = ARRAY_X + column * UNIT_PITCH_X + 0.6
        y = ARRAY_Y + CHANNEL + row * UNIT_PITCH_Y + 0.6
        place("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
        units[row, column] = (x, y)

# B lines in the channel below each row, one per bank
def line_y(row, bank):
    return ARRAY_Y + row * UNIT_PITCH_Y + 1.0 + 2.0 * bank


COLLECTOR_X = [67.0 - 2.5 * bank for bank in range(4)]
array_right = ARRAY_X + 3 * UNIT_PITCH_X + UNIT + 1.2

# bottom plates tap down to their bank's line; each line runs only from its collector
# to its unit's tab, to keep the B nodes light
for (row, column), (x, y) in units.items():
    bank = BANKS[row][column]
    middle = x + UNIT / 2
    level = line_y(row, bank)
    hwire("Metal4", COLLECTOR_X[bank] - 0.5, middle + 1.0, level, 0.8)
    stack(COLLECTOR_X[bank] - 0.5, level - 0.4, COLLECTOR_X[bank] + 0.5, level + 0.4, "Metal3", "Metal4")
    rect("Metal5", middle - 1.0, level - 0.4, middle + 1.0, y - 0.6)
    stack(middle - 1.0, level - 0.4, middle + 1.0, level + 0.4, "Metal4", "Metal5")

# OUT: a TopMetal2 strip down each column, joined by a bar over the top row's plates,
# where the plates shield it from the substrate
OUT_BAR_Y = units[ROWS - 1, 0][1] + UNIT - 6.0
for column in range(4):
    middle = ARRAY_X + column * UNIT_PITCH_X + 0.6 + UNIT / 2
    rect("TopMetal2", middle - 5, ARRAY_Y + CHANNEL + 0.6, middle + 5, OUT_BAR_Y + 5)
    for row in range(ROWS):
        x, y = units[row, column]
        cuts("TopVia2", middle - 5, y + 1.0, middle + 5, y + UNIT - 1.0, 0.9, 1.06, 0.5)

# Switches: each split in two halves, in the order S1 S2 S3 S4 S4 S3 S2 S1
SWITCH_X, SWITCH_Y, SWITCH_PITCH = 16.0, 100.0, 4.0
ORDER = [0, 1, 2, 3, 3, 2, 1, 0]
taps = {bank: [] for bank in range(4)}
for index, bank in enumerate(ORDER):
    x0 = SWITCH_X + SWITCH_PITCH * index
    place("nmos", x0, SWITCH_Y, w="12u", l="0.13u", ng=2)
    strips = [x0 + 0.07 + 0.51 * i for i in range(3)]
    rect("GatPoly", x0 + 0.34, SWITCH_Y + 6.1, x0 + 0.98, SWITCH_Y + 6.54)
    rect("Cont", x0 + 0.58, SWITCH_Y + 6.28, x0 + 0.74, SWITCH_Y + 6.44)
    rect("Metal1", x0 + 0.34, SWITCH_Y + 6.22, x0 + 0.98, SWITCH_Y + 6.54)
    for x in strips[0::2]:
        rect("Metal1", x, SWITCH_Y - 0.3, x + 0.16, SWITCH_Y + 0.1)
    rect("Metal1", strips[0], SWITCH_Y - 0.62, strips[2] + 0.16, SWITCH_Y - 0.3)
    x = strips[1]
    rect("Metal1", x - 0.025, SWITCH_Y + 2.855, x + 0.185, SWITCH_Y + 3.145)
    cuts("Via1", x - 0.025, SWITCH_Y + 2.855, x + 0.185, SWITCH_Y + 3.145, 0.19, 0.22, 0.01)
    taps[bank].append(x0 + 0.66)

# RFIN across the drains on Metal2
hwire("Metal2", 1.0, SWITCH_X + SWITCH_PITCH * 7 + 1.4, SWITCH_Y + 3.0, 0.4)

# LO gate wires: each LO net has the same length, its bar shortened by its longer drops
LO_END = 49.0
for bank in range(4):
    level = SWITCH_Y + 8.0 + 2.5 * bank
    end = LO_END - 2 * 2.5 * bank
    hwire("Metal3", 0.0, end, level, 1.0)
    for x in taps[bank]:
        rect("Metal2", x - 0.2, SWITCH_Y + 6.18, x + 0.2, level + 0.2)
        pad(x, SWITCH_Y + 6.38, "Metal1", "Metal2")
        pad(x, level, "Metal2", "Metal3")
    label(f"LO{bank + 1}", "Metal3", 0.5, level)

# B bars below the switches to the collectors
for bank in range(4):
    level = SWITCH_Y - 3.5 - 2.5 * bank
    hwire("Metal4", min(taps[bank]) - 0.5, COLLECTOR_X[bank] + 0.8, level, 1.0)
    for x in taps[bank]:
        rect("Metal2", x - 0.2, level - 0.2, x + 0.2, SWITCH_Y - 0.3)
        pad(x, SWITCH_Y - 0.46, "Metal1", "Metal2")
        pad(x, level, "Metal2", "Metal4")
    stack(COLLECTOR_X[bank] - 0.5, level - 0.5, COLLECTOR_X[bank] + 0.5, level + 0.5, "Metal3", "Metal4")
    vwire("Metal3", COLLECTOR_X[bank], line_y(0, bank) - 0.4, max(line_y(ROWS - 1, bank), level) + 0.5, 1.0)
    label(f"B{bank + 1}", "Metal3", COLLECTOR_X[bank], level)

# substrate ties on both sides of the switches, joined on Metal5
for x in [10.0, SWITCH_X + SWITCH_PITCH * 7 + 3.0]:
    place("ptap1", x, SWITCH_Y + 1.0, w="1u", l="4u")
    stack(x + 0.1, SWITCH_Y + 4.0, x + 0.9, SWITCH_Y + 4.8, "Metal1", "Metal5")
hwire("Metal5", 6.5, SWITCH_X + SWITCH_PITCH * 7 + 3.9, SWITCH_Y + 4.4, 0.8)

# Small devices in one row; every terminal rises on Metal3 to its net's track on Metal4
ROW_Y = 146.0
TRACKS = ["RFIN", "VSS", "VDD", "EN", "ENB", "FAST", "VBN", "GN", "GP", "OUT"]
track_y = {net: ROW_Y + 23.0 + 1.8 * i for i, net in enumerate(TRACKS)}
terminals = []


def rise(net, x, y, low="Metal1"):
    pad(x, y, low, "Metal3")
    vwire("Metal3", x, y - 0.2, track_y[net] + 0.2, 0.4)
    pad(x, track_y[net], "Metal3", "Metal4")
    terminals.append((net, x))


# Rb: RFIN to VSS
place("rppd", 10.0, ROW_Y, w="1u", l="7.425u", b=0)
rise("RFIN", 10.5, ROW_Y + 7.705)
rect("Metal1", 10.02, ROW_Y - 0.43, 12.0, ROW_Y - 0.13)
rise("VSS", 11.8, ROW_Y - 0.28)

# substrate tie under the NMOS devices
place("ptap1", 13.4, ROW_Y - 2.0, w="33u", l="0.78u")
rise("VSS", 13.8, ROW_Y - 1.61)

devices = [
    ("nmos", "MCL", 16.0, 4.0, 1, "FAST", "RFIN", "VSS"),
    ("nmos", "MIN", 22.0, 0.5, 1, "EN", "ENB", "VSS"),
    ("nmos", "MDN", 28.0, 1.0, 1, "ENB", "GN", "VSS"),
    ("nmos", "MFN", 34.0, 2.0, 1, "FAST", "VBN", "GN"),
    ("nmos", "MN", 40.0, 5.0, 8, "GN", "OUT", "VSS"),
    ("pmos", "MIP", 50.0, 1.0, 1, "EN", "ENB", "VDD"),
    ("pmos", "MDP", 56.0, 2.0, 1, "EN", "GP", "VDD"),
    ("pmos", "MP", 62.0, 5.0, 16, "GP", "OUT", "VDD"),
]
for kind, name, x0, finger, fingers, gate, drain, source in devices:
    pins = mos(kind, x0, ROW_Y, finger, fingers)
    rise(gate, *pins["gate"])
    rise(drain, *pins["drain"], low="Metal2")
    rise(source, *pins["source"])

# n-well and its tie for the PMOS devices
rect("NWell", 47.8, ROW_Y - 2.7, 74.0, ROW_Y + 6.3)
place("ntap1", 48.1, ROW_Y - 2.4, w="22u", l="1u")
rise("VDD", 48.5, ROW_Y - 1.9)

# RF: OUT to GP; RBN: VBN to GN
place("rppd", 76.0, ROW_Y, w="0.5u", l="2.6154u", b=0)
rise("OUT", 76.25, ROW_Y + 2.9)
rect("Metal1", 76.02, ROW_Y - 0.43, 77.7, ROW_Y - 0.13)
rise("GP", 77.5, ROW_Y - 0.28)
place("rppd", 79.0, ROW_Y, w="0.5u", l="38.19u", b=0)
rect("Metal1", 79.02, ROW_Y - 0.43, 80.7, ROW_Y - 0.13)
rise("VBN", 80.5, ROW_Y - 0.28)
rbn_top = ROW_Y + 38.19 + 0.28
pad(79.25, rbn_top, "Metal1", "Metal3")
vwire("Metal3", 79.25, track_y["GN"] - 0.2, rbn_top + 0.2, 0.4)
pad(79.25, track_y["GN"], "Metal3", "Metal4")
terminals.append(("GN", 79.25))

# tracks
for net in TRACKS:
    xs = [x for n, x in terminals if n == net]
    hwire("Metal4", min(xs) - 0.4, max(xs) + 0.4, track_y[net], 0.8)

# port labels on the tracks
for net in ["VDD", "EN", "FAST", "VBN"]:
    xs = [x for n, x in terminals if n == net]
    label(net, "Metal4", min(xs), track_y[net])

# VSS down the left edge to the switch ties
hwire("Metal4", 6.5, 12.0, track_y["VSS"], 0.8)
stack(6.5, track_y["VSS"] - 0.4, 8.5, track_y["VSS"] + 0.4, "Metal4", "Metal5")
vwire("Metal5", 7.5, SWITCH_Y + 4.0, track_y["VSS"] + 0.4, 2.0)
label("VSS", "Metal4", 7.5, track_y["VSS"])

# Cgn and Cgp beside the row, their top plates on RFIN
CAP_TOP = ROW_Y + 58.5
CGN_X = 88.0
CGP_X = [CGN_X + 36.515 + 4.0, CGN_X + 36.515 + 4.0 + 57.735 + 3.0]
place("cmim", CGN_X, CAP_TOP - 36.515, w="36.515u", l="36.515u")
for x in CGP_X:
    place("cmim", x, CAP_TOP - 57.735, w="57.735u", l="57.735u")
rect("Metal5", CGP_X[0] + 57.0, CAP_TOP - 57.735 - 0.6, CGP_X[1], CAP_TOP - 57.735 + 5.0)

# GN and GP tracks to the bottom plates
hwire("Metal4", 79.0, CGN_X - 0.4, track_y["GN"], 0.8)
stack(CGN_X - 2.6, track_y["GN"] - 0.8, CGN_X - 0.6, track_y["GN"] + 0.8, "Metal4", "Metal5")
rect("Metal5", CGN_X - 2.6, track_y["GN"] - 0.8, CGN_X, track_y["GN"] + 0.8)
hwire("Metal4", 77.0, CGP_X[0] - 0.4, track_y["GP"], 0.8)
stack(CGP_X[0] - 2.6, track_y["GP"] - 0.8, CGP_X[0] - 0.6, track_y["GP"] + 0.8, "Metal4", "Metal5")
rect("Metal5", CGP_X[0] - 2.6, track_y["GP"] - 0.8, CGP_X[0], track_y["GP"] + 0.8)

# RFIN on TopMetal2 over the top plates, down the left edge to the switches
RFIN_Y = CAP_TOP - 5.0
rect("TopMetal2", 0.0, RFIN_Y - 3.0, CGP_X[1] + 57.0, RFIN_Y + 3.0)
for x, size in [(CGN_X, 36.515)] + [(x, 57.735) for x in CGP_X]:
    cuts("TopVia2", x + 1.0, RFIN_Y - 3.0, x + size - 1.0, RFIN_Y + 3.0, 0.9, 1.06, 0.5)
rect("TopMetal2", 0.0, SWITCH_Y + 1.0, 5.0, RFIN_Y)
stack(0.5, SWITCH_Y + 1.0, 4.5, SWITCH_Y + 5.0, "Metal2", "TopMetal2")
hwire("Metal4", 0.5, 12.0, track_y["RFIN"], 0.8)
stack(0.5, track_y["RFIN"] - 2.0, 4.5, track_y["RFIN"] + 2.0, "Metal4", "TopMetal2")
label("RFIN", "TopMetal2", 2.5, SWITCH_Y + 20.0)

# OUT from the row down to the bar over the array
out_x = 84.0
hwire("Metal4", 70.0, out_x + 1.5, track_y["OUT"], 0.8)
stack(out_x - 1.5, track_y["OUT"] - 0.4, out_x + 1.5, track_y["OUT"] + 2.6, "Metal4", "TopMetal2")
rect("TopMetal2", out_x - 1.5, OUT_BAR_Y - 5, out_x + 1.5, track_y["OUT"] + 2.6)
rect("TopMetal2", out_x - 1.5, OUT_BAR_Y - 5, array_right, OUT_BAR_Y + 5)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
