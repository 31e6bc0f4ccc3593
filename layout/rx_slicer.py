import sys
from collections import defaultdict

import gdstk

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
LABEL, PIN = 25, 2

PORTS = ["IN", "VREF", "CK", "CAL", "T0", "T1", "T2", "T3", "T4", "Q", "QB", "VDD", "VSS"]

# Slot pitch and track pitch keep three Metal2 columns a device (source, gate, drain at -0.42, 0, 0.42)
# and one Metal3 track a net at least Mn.b apart, with Via2 and Via3 on a 0.48 um grid.
SLOT = 1.3
COLUMN = 0.42
TRACK = 0.48

# Channel order from the row up. CK takes the lowest track, so that every Metal2 riser beside
# a CK riser runs beside it for the same length, and the row's rail shields it from the
# decision nodes, whose pairs are mirrored about TAIL.
CHANNEL = ["CK", "RAIL", "OP", "XP", "G1", "TAIL", "G2", "XN", "ON"]
HALF_VIA = 0.095
VIA_END = 0.145

cell = gdstk.Cell("rx_slicer")


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


# DEVICE TABLE
def fingers(name, drain, gate, source, width, length, count=1):
    return [(name, drain, gate, source, round(width / count, 3), length)] * count


def dummy(kind, width, length=0.13):
    rail = "VDD" if kind == "p" else "VSS"
    return ("dummy", rail, rail, rail, width, length)


def trim_logic_n(bit):
    b, units = str(bit), 2 ** bit
    return (fingers("MGP" + b + "NA", "EP" + b, "T4", "VSS", 0.3, 0.13)
            + fingers("MGP" + b + "NB", "EP" + b, "T" + b, "VSS", 0.3, 0.13)
            + fingers("MIP" + b + "N", "DP" + b, "EP" + b, "VSS", 0.3, 0.13)
            + fingers("MGN" + b + "NA", "DN" + b, "T4", "MGN" + b + "M", 0.5, 0.13)
            + fingers("MGN" + b + "NB", "MGN" + b + "M", "T" + b, "VSS", 0.5, 0.13)
            + fingers("MIN" + b + "N", "EN" + b, "DN" + b, "VSS", 0.3, 0.13)
            + fingers("MTGP" + b + "N", "VREF", "EP" + b, "GP" + b, 0.3 * units, 0.13, units)
            + fingers("MTGN" + b + "N", "VREF", "EN" + b, "GN" + b, 0.3 * units, 0.13, units))


def trim_logic_p(bit):
    b = str(bit)
    return (fingers("MGP" + b + "PA", "MGP" + b + "M", "T4", "VDD", 0.6, 0.13)
            + fingers("MGP" + b + "PB", "EP" + b, "T" + b, "MGP" + b + "M", 0.6, 0.13)
            + fingers("MIP" + b + "P", "DP" + b, "EP" + b, "VDD", 0.6, 0.13)
            + fingers("MGN" + b + "PA", "DN" + b, "T4", "VDD", 0.4, 0.13)
            + fingers("MGN" + b + "PB", "DN" + b, "T" + b, "VDD", 0.4, 0.13)
            + fingers("MIN" + b + "P", "EN" + b, "DN" + b, "VDD", 0.6, 0.13))


def trim_switches_p(bit, side):
    b, units = str(bit), 2 ** bit
    on = "DP" if side == "P" else "DN"
    off = "EP" if side == "P" else "EN"
    return (fingers("MTG" + side + b + "P", "VREF", on + b, "G" + side + b, 0.3 * units, 0.13, units)
            + fingers("MPU" + side + b, "G" + side + b, off + b, "VDD", 0.3 * units, 0.13, units))


def unit(code):
    if code == "PE":
        return fingers("MUPE", "XP", "GPE", "TAIL", 0.15, 0.28)[0]
    if code == "ND":
        return fingers("MUND", "XN", "VDD", "TAIL", 0.15, 0.2)[0]
    side, bit = code[0], code[1]
    return ("MU" + code, "X" + side, "G" + side + bit, "TAIL", 0.15, 0.28 if side == "P" else 0.2)


# Trim units: 16 a side in two rows, each bit spread about the middle, XP units (l 0.28) and XN
# units (l 0.20) alternating so that both sides see the same neighbours.
UNITS_A = ["P3", "N3", "P2", "N2", "P3", "N3", "P1", "N1", "N0", "P0", "N3", "P3", "N2", "P2", "N3", "P3"]
UNITS_B = ["N3", "P3", "N2", "P2", "N3", "P3", "N1", "P1", "PE", "ND", "P3", "N3", "P2", "N2", "P3", "N3"]

M1 = fingers("M1", "XP", "G1", "TAIL", 8, 0.13, 4)[0]
M2 = fingers("M2", "XN", "G2", "TAIL", 8, 0.13, 4)[0]
M3 = fingers("M3", "OP", "ON", "XP", 3, 0.13, 2)[0]
M4 = fingers("M4", "ON", "OP", "XN", 3, 0.13, 2)[0]
M5 = fingers("M5", "OP", "ON", "VSS", 1.5, 0.13, 2)[0]
M6 = fingers("M6", "ON", "OP", "VSS", 1.5, 0.13, 2)[0]
TAIL = fingers("MT", "TAIL", "CK", "VDD", 12, 0.13, 4)[0]

CAL_N = (fingers("MCI_N", "CALB", "CAL", "VSS", 0.3, 0.13)
         + fingers("MTI4N", "TB4", "T4", "VSS", 0.3, 0.13)
         + fingers("MTGPEN", "VREF", "TB4", "GPE", 0.3, 0.13))
CAL_P = (fingers("MCI_P", "CALB", "CAL", "VDD", 0.6, 0.13)
         + fingers("MTI4P", "TB4", "T4", "VDD", 0.6, 0.13)
         + fingers("MTGPEP", "VREF", "T4", "GPE", 0.3, 0.13)
         + fingers("MPUPE", "GPE", "TB4", "VDD", 0.3, 0.13))

# Input pass gates in rows of their own, the fingers of the IN and CAL paths to G1 interleaved
# with those of the G2 path.
PASS_N = [device for finger in range(4) for device in
          (fingers("MTG1N", "IN", "CALB", "G1", 3, 0.13)[0], fingers("MTG3N", "VREF", "VDD", "G2", 3, 0.13)[0],
           fingers("MTG2N", "VREF", "CAL", "G1", 3, 0.13)[0], fingers("MTG4N", "VREF", "VSS", "G2", 3, 0.13)[0])]
PASS_P = [device for finger in range(4) for device in
          (fingers("MTG1P", "IN", "CAL", "G1", 3, 0.13)[0], fingers("MTG3P", "VREF", "VSS", "G2", 3, 0.13)[0],
           fingers("MTG2P", "VREF", "CALB", "G1", 3, 0.13)[0], fingers("MTG4P", "VREF", "VDD", "G2", 3, 0.13)[0])]

# Rows from the bottom up; the output side of OP is on the left and that of ON on the right,
# as in the core.
ROWS = [
    ("n", fingers("BI2N_OP", "RR", "OPB", "VSS", 2, 0.13) + fingers("BI1N_OP", "OPB", "OP", "VSS", 1, 0.13)
     + fingers("NQ_NA", "Q", "RR", "VSS", 3, 0.13) + fingers("NQ_NB", "Q", "QB", "VSS", 0.5, 0.13)
     + fingers("NQB_NB", "QB", "Q", "VSS", 0.5, 0.13) + fingers("NQB_NA", "QB", "SS", "VSS", 3, 0.13)
     + fingers("BI1N_ON", "ONB", "ON", "VSS", 1, 0.13) + fingers("BI2N_ON", "SS", "ONB", "VSS", 2, 0.13)),
    ("p", fingers("BI2P_OP", "RR", "OPB", "VDD", 4, 0.13) + fingers("BI1P_OP", "OPB", "OP", "VDD", 1, 0.13)
     + fingers("NQ_PB", "Q", "RR", "QM", 4, 0.13, 2) + fingers("NQ_PA", "QM", "QB", "VDD", 4, 0.13, 2)
     + fingers("NQB_PA", "QBM", "Q", "VDD", 4, 0.13, 2) + fingers("NQB_PB", "QB", "SS", "QBM", 4, 0.13, 2)
     + fingers("BI1P_ON", "ONB", "ON", "VDD", 1, 0.13) + fingers("BI2P_ON", "SS", "ONB", "VDD", 4, 0.13)),
    ("n", [dummy("n", 0.75)] + fingers("MR3", "XP", "CK", "VSS", 0.5, 0.13) + fingers("MR1", "OP", "CK", "VSS", 0.5, 0.13)
     + [M5, M6, M6, M5] + fingers("MR2", "ON", "CK", "VSS", 0.5, 0.13) + fingers("MR4", "XN", "CK", "VSS", 0.5, 0.13)
     + [dummy("n", 0.75)]),
    ("p", [dummy("p", 3), TAIL, TAIL, M1, M2, M2, M1, M3, M4, M4, M3, M1, M2, M2, M1, TAIL, TAIL, dummy("p", 3)]),
    ("p", [dummy("p", 0.15, 0.28)] + [unit(code) for code in UNITS_A] + [dummy("p", 0.15, 0.28)]),
    ("p", [dummy("p", 0.15, 0.2)] + [unit(code) for code in UNITS_B] + [dummy("p", 0.15, 0.2)]),
    ("p", PASS_P),
    ("n", PASS_N),
    ("p", trim_switches_p(3, "N") + CAL_P),
    ("n", trim_logic_n(2) + CAL_N),
    ("p", trim_logic_p(3) + trim_switches_p(3, "P")),
    ("n", trim_logic_n(3)),
    ("p", trim_logic_p(2) + trim_switches_p(2, "P") + trim_switches_p(2, "N")),
    ("n", trim_logic_n(0) + trim_logic_n(1)),
    ("p", trim_logic_p(0) + trim_switches_p(0, "P") + trim_switches_p(0, "N")
     + trim_logic_p(1) + trim_switches_p(1, "P") + trim_switches_p(1, "N")),
]


# TRANSISTOR AND TAP
def contacts(x, y, height):
    count = max(1, int((height - 0.3) / 0.34 + 1e-6) + 1)
    step = (height - 0.3) / (count - 1) if count > 1 else 0
    for i in range(count):
        square(CONT, x, y + round((0.15 + i * step) / 0.005) * 0.005, 0.08)


def transistor(x, y, width, length, kind):
    """Draws one finger with its active's bottom at y; returns the via centres of drain, gate and source."""
    height = max(width, 0.3)
    half = length / 2
    narrow = width < 0.3
    reach = half + (0.22 if narrow else 0.19)
    edge = reach + 0.15
    if narrow:
        strip = (height - width) / 2
        box(ACTIV, x - edge, y, x - reach + 0.15, y + height)
        box(ACTIV, x + reach - 0.15, y, x + edge, y + height)
        box(ACTIV, x - edge, y + strip, x + edge, y + strip + width)
    else:
        strip = 0
        box(ACTIV, x - edge, y, x + edge, y + height)
    top = y + height
    box(GATPOLY, x - half, y + strip - 0.18, x + half, top + 0.595)
    box(GATPOLY, x - 0.15, top + 0.595, x + 0.15, top + 0.895)
    square(CONT, x, top + 0.745, 0.08)
    box(METAL1, x - 0.105, top + 0.575, x + 0.105, top + 1.015)
    square(VIA1, x, top + 0.795, HALF_VIA)
    ends = []
    for sign in (1, -1):
        column = x + sign * reach
        contacts(column, y, height)
        box(METAL1, column - 0.08, y + 0.02, column + 0.08, top + 0.395)
        via = x + sign * COLUMN
        box(METAL1, min(column - 0.08, via - 0.105), top + 0.105, max(column + 0.08, via + 0.105), top + 0.395)
        square(VIA1, via, top + 0.25, HALF_VIA)
        ends.append((via, top + 0.25))
    return ends[0], (x, top + 0.795), ends[1]


def tap(x, y, kind):
    box(ACTIV, x - 0.15, y, x + 0.15, y + 0.64)
    for contact_y in (0.15, 0.49):
        square(CONT, x, y + contact_y, 0.08)
    box(METAL1, x - 0.105, y + 0.02, x + 0.105, y + 1.045)
    square(VIA1, x, y + 0.9, HALF_VIA)
    if kind == "n":
        box(PSD, x - 0.25, y - 0.1, x + 0.25, y + 0.74)
    return x, y + 0.9


# PLACEMENT
terminals = defaultdict(list)  # row: [(net, x, via y)]
row_base, row_top = [], []
y = 0.0
for index, (kind, devices) in enumerate(ROWS):
    count = len(devices) + 2
    left = -SLOT * (count - 1) / 2
    height = max(max(width, 0.3) for *_, width, _ in devices)
    rail = "VDD" if kind == "p" else "VSS"
    for slot in (0, count - 1):
        terminals[index].append((rail, *tap(left + slot * SLOT, y, kind)))
    for slot, (name, drain, gate, source, width, length) in enumerate(devices, start=1):
        pins = transistor(left + slot * SLOT, y, width, length, kind)
        for net, (x, via_y) in zip((drain, gate, source), pins):
            terminals[index].append((net, x, via_y))
    if kind == "p":
        box(PSD, left + SLOT - 0.84, y - 0.3, left + (count - 2) * SLOT + 0.84, y + height + 0.3)
        box(NWELL, left - 0.46, y - 0.31, left + (count - 1) * SLOT + 0.46, y + max(height, 0.64) + 0.31)
    row_base.append(y)
    row_top.append(y + height + 1.05)
    nets = list(dict.fromkeys(net for net, *_ in terminals[index]))
    y = row_top[-1] + 0.3 + TRACK * (len(nets) - 1) + 0.75

# ROUTING
# Each row's nets get one Metal3 track each in the channel above the row, reached by Metal2 from
# every terminal; a net in several channels joins its tracks with one Metal4 trunk.
tracks = {}  # (row, net): track y
spread = defaultdict(list)  # net: terminal x
for index in terminals:
    rail = "VDD" if ROWS[index][0] == "p" else "VSS"
    order = [rail if net == "RAIL" else net for net in CHANNEL]
    nets = sorted(dict.fromkeys(net for net, *_ in terminals[index]),
                  key=lambda net: order.index(net) if net in order else len(order))
    for i, net in enumerate(nets):
        tracks[index, net] = row_top[index] + 0.3 + i * TRACK
    for net, x, via_y in terminals[index]:
        spread[net].append(x)

# The decision nodes' trunks sit mirrored about the middle with a free column between them, and
# no other trunk enters their band. CK and TAIL share the middle column, where CK ends in the
# core channel below TAIL's first track.
MIRRORED = {"CK": 0, "TAIL": 0, "G1": -2, "G2": 2, "XP": -4, "XN": 4, "OP": -6, "ON": 6}
BAND = 7

trunks = {}
taken = []  # (column, low, high)
for net in sorted(spread, key=lambda net: -len(spread[net])):
    rows = [index for index in terminals if (index, net) in tracks]
    if len(rows) < 2:
        continue
    low, high = tracks[rows[0], net], tracks[rows[-1], net]
    wanted = round(sum(spread[net]) / len(spread[net]) / TRACK)
    for step in range(400):
        column = wanted + (step + 1) // 2 * (1 if step % 2 else -1)
        if net in MIRRORED:
            column = MIRRORED[net]
        elif abs(column) <= BAND:
            continue
        if all(c != column or h < low - 0.5 or l > high + 0.5 for c, l, h in taken):
            break
    else:
        raise SystemExit(f"no trunk column for {net}")
    taken.append((column, low, high))
    trunks[net] = column * TRACK + TRACK / 2
    box(METAL4, trunks[net] - 0.1, low - VIA_END, trunks[net] + 0.1, high + VIA_END)

for (index, net), track_y in tracks.items():
    xs = [x for name, x, _ in terminals[index] if name == net]
    for x, via_y in ((x, via_y) for name, x, via_y in terminals[index] if name == net):
        box(METAL2, x - 0.1, via_y - VIA_END, x + 0.1, track_y + VIA_END)
        square(VIA2, x, track_y, HALF_VIA)
    if net in trunks:
        xs.append(trunks[net])
        square(VIA3, trunks[net], track_y, HALF_VIA)
    left, right = min(xs) - VIA_END, max(xs) + VIA_END
    if right - left < 0.8:
        left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
    box(METAL3, left, track_y - 0.1, right, track_y + 0.1)

# PORT LABELS
for port in PORTS:
    index = min(index for index, net in tracks if net == port)
    x = max(x for net, x, _ in terminals[index] if net == port)
    track_y = tracks[index, port]
    box((METAL3[0], PIN), x - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)
    cell.add(gdstk.Label(port, (x, track_y), layer=METAL3[0], texttype=LABEL))

library = gdstk.Library("rx_slicer", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rx_slicer.gds")
