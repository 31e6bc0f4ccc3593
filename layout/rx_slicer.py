import sys
from collections import defaultdict

import gdstk

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
LABEL, PIN = 25, 2

PORTS = ["IN", "VREF", "CK", "CAL", "T0", "T1", "T2", "T3", "T4", "Q", "QB", "VDD", "VSS"]

# The cell is drawn mirrored about x = 0: the IN side (XP, OP, G1) on the left, the VREF side
# (XN, ON, G2) on the right, so that every decision node meets the same wires as its partner.
# The input pair and the latch are interdigitated within rows that are their own mirror images.
MIRROR = {"XP": "XN", "OP": "ON", "G1": "G2", "OPB": "ONB", "RR": "SS", "Q": "QB",
          "GP3": "GN3", "GP2": "GN2", "GP1": "GN1", "GP0": "GN0"}
IN_SIDE = set(MIRROR)
DECISION = {"XP", "XN", "OP", "ON"}  # an empty Metal4 column to every other trunk
UNIT_GATES = {"GP0", "GP1", "GP2", "GP3", "GPE", "GN0", "GN1", "GN2", "GN3"}  # 3.3 um from CK
RAILS = {"VDD", "VSS"}  # a trunk on each half, mirrored, whatever their pieces
DATA = {"IN", "G1"}  # 1.9 um from every net that VREF drives
REFERENCE = {"VREF", "G2"} | UNIT_GATES
MIRROR.update({b: a for a, b in MIRROR.items()})

TRACK = 0.5       # Metal3 track pitch: risers from above and below ending on neighbouring tracks stay Mn.b apart
COLUMN = 0.48     # Metal4 trunk grid
GAP = 0.36        # active to active between islands: S/D risers stay 0.51 apart
EDGE = 0.9        # island edge to the row's tap: 0.3 pSD overhang plus NWell and tap clearance
HALF_VIA = 0.095
VIA_END = 0.145

cell = gdstk.Cell("rx_slicer")


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


# ISLANDS
# An island is one active strip: the nets of its diffusions with its gates between them,
# [net, (gate, l), net, (gate, l), ..., net], all fingers one width. Sources and drains are
# strapped down to the channel below the row, gates up to the channel above.
def island(width, *items, pitch=None):
    return {"w": width, "items": list(items), "pitch": pitch}


def mos(drain, gate, source, width, length=0.13, fingers=1):
    items = [drain]
    for finger in range(fingers):
        items += [(gate, length), source if finger % 2 == 0 else drain]
    return island(round(width / fingers, 3), *items)


def mirror(strip, rename=MIRROR):
    items = [(rename.get(i[0], i[0]), i[1]) if isinstance(i, tuple) else rename.get(i, i)
             for i in reversed(strip["items"])]
    return {**strip, "items": items}


def rail_dummy(kind, width):
    rail = "VDD" if kind == "p" else "VSS"
    return island(width, rail, (rail, 0.13), rail)


# TRIM DAC UNITS: 16 a side in one strip, TAIL and XP (XN) diffusions alternating; bits spread
# about the strip's middle. XP units are 0.28 um long, XN units 0.20 um (the pair's gm is lower
# where IN sits above VREF); both strips keep the 0.72 um pitch of the longer unit.
ORDER = ["3", "2", "3", "1", "3", "2", "3", "0", "E", "3", "2", "3", "1", "3", "2", "3"]


def units(side):
    length = 0.28 if side == "P" else 0.2
    items = ["TAIL"]
    for index, bit in enumerate(ORDER if side == "P" else ORDER[::-1]):
        gate = ("GPE" if side == "P" else "VDD") if bit == "E" else "G" + side + bit
        items += [(gate, length), ("X" + side) if index % 2 == 0 else "TAIL"]
    return island(0.19, *items, pitch=0.72)


# CORE: the input pair interdigitated in pairs of fingers (AABBAABB), the latch PMOS and NMOS one
# finger apart (ABAB), every row a mirror image of itself with the IN and VREF sides swapped.
# Where a G1 finger meets a G2 finger, their shared TAIL column is widened (a number in an island
# is extra space) for a VDD shield between the two gate risers: side by side they coupled 1 fF.
WIDE = 0.16
PAIR = island(2.5, "TAIL", ("G1", 0.13), "XP", ("G1", 0.13), WIDE, "TAIL", WIDE, ("G2", 0.13), "XN", ("G2", 0.13),
              WIDE, "TAIL", WIDE, ("G1", 0.13), "XP", ("G1", 0.13), WIDE, "TAIL", WIDE, ("G2", 0.13), "XN",
              ("G2", 0.13), "TAIL")
LATCH_P = [island(4.0, "XP", ("ON", 0.13), "OP"), island(4.0, "XN", ("OP", 0.13), "ON")]
RESETS = island(1.5, "XP", ("CK", 0.13), "VSS", ("CK", 0.13), "OP")
LATCH_N = island(3.0, "OP", ("ON", 0.13), "VSS", ("OP", 0.13), "ON")
TAIL = island(4.0, "TAIL", ("CK", 0.13), "VDD", ("CK", 0.13), "TAIL", ("CK", 0.13), "VDD", ("CK", 0.13), "TAIL",
              ("CK", 0.13), "VDD", ("CK", 0.13), "TAIL")

# Input pass gates: IN onto G1 and the calibration T-switch (G1, VC, VREF) on the left, the
# always-on gates onto G2 and the off dummies mirrored. The T-switch's VREF side is its own island
# nearest the axis, so that VREF's diffusions and tracks never meet G1's or IN's; its mirror image
# is a dummy on the rail alone, which keeps G2's surroundings equal to G1's off VREF.
def pass_gates(data_gate, cal_gate):
    outer = ["G1"]
    for finger in range(4):
        outer += [(data_gate, 0.13), "IN" if finger % 2 == 0 else "G1"]
    for finger in range(8):
        outer += [(cal_gate, 0.13), "VC" if finger % 2 == 0 else "G1"]
    inner = ["VC"]
    for finger in range(8):
        inner += [(cal_gate, 0.13), "VREF" if finger % 2 == 0 else "VC"]
    return [island(3.0, *outer), island(3.0, *inner)]


def pass_mirror(strips, rail):
    outer, inner = strips
    rename = {"IN": "VREF", "G1": "G2", "CAL": "VSS", "CALB": "VDD", "VC": rail}
    return [mirror(inner, {net: rail for net in ("VC", "VREF", "CAL", "CALB")}), mirror(outer, rename)]


PASS_P = pass_gates("CAL", "CALB")
PASS_N = pass_gates("CALB", "CAL")

# Output buffers and the driven SR latch, OP side on the left; the first inverters sit in the core
# rows. Q's pull-down and keeper sit with RR on the left, its pull-up with ONB on the right (QB
# mirrored), so Q and QB cross the axis and the first inverters' outputs do not.
FIRST_N = mos("OPB", "OP", "VSS", 3)
FIRST_P = mos("OPB", "OP", "VDD", 4, fingers=2)
BUFFER_N = [mos("Q", "QB", "VSS", 0.5), mos("Q", "RR", "VSS", 3), mos("RR", "OPB", "VSS", 2)]
BUFFER_P = [mos("Q", "QB", "VDD", 1.0), mos("QB", "OPB", "VDD", 6, fingers=2),
            mos("RR", "OPB", "VDD", 4, fingers=2)]


# TRIM LOGIC: EPx = NOR(T4, Tx) and DPx for the XP units on the left, DNx = NAND(T4, Tx) and ENx
# for the XN units on the right; each unit gate gets VREF through a transmission gate or VDD.
def switch_n(enable, gate, count):
    items = ["VREF"]
    for finger in range(count):
        items += [(enable, 0.13), gate if finger % 2 == 0 else "VREF"]
    return island(0.3, *items)


def switch_p(on, off, gate, count):
    items = ["VREF"]
    for pair in range(count // 2):
        items += [(on, 0.13), gate, (off, 0.13), "VDD", (off, 0.13), gate, (on, 0.13), "VREF"]
    if count == 1:
        items += [(on, 0.13), gate, (off, 0.13), "VDD"]
    return island(0.3, *items)


def logic_p_n(b):
    return [island(0.3, "DP" + b, ("EP" + b, 0.13), "VSS", ("T4", 0.13), "EP" + b, ("T" + b, 0.13), "VSS"),
            switch_n("EP" + b, "GP" + b, 2 ** int(b))]


def logic_p_p(b):
    return [island(0.6, "DP" + b, ("EP" + b, 0.13), "VDD", ("T4", 0.13), "MGP" + b + "M", ("T" + b, 0.13), "EP" + b),
            switch_p("DP" + b, "EP" + b, "GP" + b, 2 ** int(b))]


def logic_n_n(b):
    return [island(0.5, "DN" + b, ("T4", 0.13), "MGN" + b + "M", ("T" + b, 0.13), "VSS"),
            mos("EN" + b, "DN" + b, "VSS", 0.3), switch_n("EN" + b, "GN" + b, 2 ** int(b))]


def logic_n_p(b):
    return [island(0.4, "VDD", ("T4", 0.13), "DN" + b, ("T" + b, 0.13), "VDD"),
            mos("EN" + b, "DN" + b, "VDD", 0.6), switch_p("DN" + b, "EN" + b, "GN" + b, 2 ** int(b))]


INVERTERS_N = [mos("VC", "CALB", "VSS", 2.0, fingers=4), mos("CALB", "CAL", "VSS", 1.0, fingers=2),
               mos("TB4", "T4", "VSS", 0.3), island(0.3, "VREF", ("TB4", 0.13), "GPE")]
INVERTERS_P = [mos("CALB", "CAL", "VDD", 2.0, fingers=4), mos("TB4", "T4", "VDD", 0.6),
               island(0.3, "VREF", ("T4", 0.13), "GPE", ("TB4", 0.13), "VDD")]

# ROWS, from the bottom up: (kind, left islands outward-in, centre island or tap, right islands
# inward-out). A row with no right list is mirrored from its left.
ROWS = [
    ("p", BUFFER_P, None, None),
    ("n", BUFFER_N, None, None),
    ("n", [FIRST_N, RESETS, LATCH_N], None, None),
    ("p", [FIRST_P] + LATCH_P, PAIR, None),
    ("p", [units("P")], None, [units("N")]),
    ("p", [], TAIL, None),
    ("p", PASS_P, None, pass_mirror(PASS_P, "VDD")),
    ("n", PASS_N, None, pass_mirror(PASS_N, "VSS")),
    ("p", INVERTERS_P + logic_p_p("0") + logic_p_p("1"), "tap", logic_n_p("0") + logic_n_p("1")),
    ("n", INVERTERS_N + logic_p_n("0") + logic_p_n("1"), "tap", logic_n_n("0") + logic_n_n("1")),
    ("p", logic_p_p("2") + logic_p_p("3"), "tap", logic_n_p("2") + logic_n_p("3")),
    ("n", logic_p_n("2") + logic_p_n("3"), "tap", logic_n_n("2") + logic_n_n("3")),
]


# DEVICES
def contacts(x, y, height):
    count = max(1, int((height - 0.3) / 0.34 + 1e-6) + 1)
    step = (height - 0.3) / (count - 1) if count > 1 else 0
    for i in range(count):
        square(CONT, x, y + round((0.15 + i * step) / 0.005) * 0.005, 0.08)


def columns(strip):
    """S/D column and gate centres from the island's first column at 0."""
    x, spots = 0.0, []
    for item in strip["items"]:
        if isinstance(item, tuple):
            narrow = strip["w"] < 0.3
            half = strip["pitch"] / 2 if strip["pitch"] else item[1] / 2 + (0.22 if narrow else 0.19)
            spots.append((item, x + half))
            x += 2 * half
        elif isinstance(item, float):
            x += item
        else:
            spots.append((item, x))
    return spots


def span(strip):
    return columns(strip)[-1][1] + 0.3


def draw(strip, x0, y, emit=True):
    """Draws an island with its first active edge at x0; returns (net, x, via y, direction)."""
    width = strip["w"]
    height = max(width, 0.3)
    top = y + height
    spots = [(item, x0 + 0.15 + x) for item, x in columns(strip)]
    pins = [(item[0], x, top + 0.795, 1) if isinstance(item, tuple) else (item, x, y - 0.25, -1)
            for item, x in spots]
    if not emit:
        return pins
    first, last = spots[0][1], spots[-1][1]
    strip_y = (height - width) / 2
    if width < 0.3:
        for item, x in spots:
            if not isinstance(item, tuple):
                box(ACTIV, x - 0.15, y, x + 0.15, top)
        box(ACTIV, first, y + strip_y, last, y + strip_y + width)
    else:
        box(ACTIV, first - 0.15, y, last + 0.15, top)
    for item, x in spots:
        if isinstance(item, tuple):
            length = item[1]
            box(GATPOLY, x - length / 2, y + strip_y - 0.18, x + length / 2, top + 0.595)
            box(GATPOLY, x - 0.15, top + 0.595, x + 0.15, top + 0.895)
            square(CONT, x, top + 0.745, 0.08)
            box(METAL1, x - 0.105, top + 0.575, x + 0.105, top + 1.015)
            square(VIA1, x, top + 0.795, HALF_VIA)
        else:
            contacts(x, y, height)
            box(METAL1, x - 0.08, y - 0.25, x + 0.08, top - 0.02)
            box(METAL1, x - 0.105, y - 0.395, x + 0.105, y - 0.105)
            square(VIA1, x, y - 0.25, HALF_VIA)
    return pins


def tap(x, y, kind):
    box(ACTIV, x - 0.15, y, x + 0.15, y + 0.64)
    for contact_y in (0.15, 0.49):
        square(CONT, x, y + contact_y, 0.08)
    box(METAL1, x - 0.08, y - 0.25, x + 0.08, y + 0.62)
    box(METAL1, x - 0.105, y - 0.395, x + 0.105, y - 0.105)
    square(VIA1, x, y - 0.25, HALF_VIA)
    if kind == "n":
        box(PSD, x - 0.25, y - 0.1, x + 0.25, y + 0.74)
    return ("VDD" if kind == "p" else "VSS", x, y - 0.25, -1)


# PLACEMENT: each row's islands from the axis outwards, right half mirrored unless given.
def placed(row):
    kind, left, centre, right = row
    if right is None:
        right = [mirror(strip) for strip in reversed(left)]
    out = []
    inner = EDGE if centre == "tap" else span(centre) / 2 + GAP if centre else GAP / 2
    x = -inner
    for strip in reversed(left):
        x -= span(strip)
        out.append((strip, x))
        x -= GAP
    if centre and centre != "tap":
        out.append((centre, -span(centre) / 2))
    x = inner
    for strip in right:
        out.append((strip, x))
        x += span(strip) + GAP
    if not any(DECISION & set(i[0] if isinstance(i, tuple) else i for i in s["items"]) for s, _ in out):
        return out
    # rows that hold a decision node end in a dummy finger tied to the rail on each side
    ends = min(x for _, x in out), max(x + span(s) for s, x in out)
    widths = [s["w"] for s, x in out if x == ends[0]] + [s["w"] for s, x in out if x + span(s) == ends[1]]
    lead = rail_dummy(kind, widths[0])
    out.append((lead, ends[0] - GAP - span(lead)))
    out.append((mirror(lead), ends[1] + GAP))
    return out


rows = [placed(row) for row in ROWS]
heights = [max(max(s["w"], 0.3) for s, _ in row) for row in rows]

# Channel k lies under row k: its lower tracks take row k-1's gates, its upper tracks row k's
# sources and drains, so no riser from above meets one from below; a net in both has a track in
# each, joined by its trunk. Terminals at y = 0 give every channel its nets before stacking.
def row_pins(k, y):
    row = rows[k]
    pins = [pin for strip, x in row for pin in draw(strip, x, y, emit=False)]
    lo = min(x for _, x in row) - EDGE
    hi = max(x + span(s) for s, x in row) + EDGE
    rail = "VDD" if ROWS[k][0] == "p" else "VSS"
    taps = [lo, hi] + ([0.0] if ROWS[k][2] == "tap" else [])
    return pins + [(rail, x, y - 0.25, -1) for x in taps], taps


dry = [row_pins(k, 0.0)[0] for k in range(len(rows))]


def half(xs):
    if max(xs) < 0:
        return "L"
    if min(xs) > 0:
        return "R"
    return "B"


def slots(k):
    """Track slots of channel k, bottom up: (direction, {half: net}), the row below's gates first."""
    up = defaultdict(list)
    down = defaultdict(list)
    if k > 0:
        for net, x, _, d in dry[k - 1]:
            if d > 0:
                up[net].append(x)
    if k < len(dry):
        for net, x, _, d in dry[k]:
            if d < 0:
                down[net].append(x)
    out = []
    for d, where in ((1, up), (-1, down)):
        sides = {net: half(xs) for net, xs in where.items()}
        left = [net for net in where if sides[net] == "L"]
        right = [net for net in where if sides[net] == "R"]
        slots = []
        for net in where:  # a pair on both halves splits into two mirrored slots, one a half each
            partner = MIRROR.get(net)
            if sides[net] == "B" and sides.get(partner) == "B" and net in IN_SIDE:
                slots += [{"L": net, "R": partner}, {"L": partner, "R": net}]
            elif sides[net] == "B" and not (sides.get(partner) == "B" and partner in IN_SIDE):
                slots.append({"B": net})
        for net in list(left):
            if MIRROR.get(net) in right:
                slots.append({"L": net, "R": MIRROR[net]})
                left.remove(net)
                right.remove(MIRROR[net])
        for i in range(max(len(left), len(right))):
            slots.append({side: names[i] for side, names in (("L", left), ("R", right)) if i < len(names)})
        out += [(d, slot) for slot in slots]
    return out


# Row heights and channel tracks give every row's y.
track_y = {}  # (channel, net): y
y = 0.0
row_y = []
for k in range(len(rows) + 1):
    channel = slots(k)
    base = y if k == 0 else row_y[-1] + heights[k - 1] + 1.25
    for i, (d, slot) in enumerate(channel):
        for side, net in slot.items():
            track_y[k, net, d, side] = base + i * TRACK
    top_track = base + max(len(channel) - 1, 0) * TRACK
    if k < len(rows):
        row_y.append(top_track + 0.7)

# Draw the rows at their heights; every terminal gets a Metal2 riser to its net's track.
taps_x = []
terminals = [[] for _ in rows]
pieces = defaultdict(list)  # net: [[channel, x, track y]]
for k, row in enumerate(rows):
    kind = ROWS[k][0]
    y0 = row_y[k]
    for strip, x in row:
        draw(strip, x, y0)
    pins, taps = row_pins(k, y0)
    for x in taps:
        tap(x, y0, kind)
    taps_x.append((min(taps), max(taps)))
    terminals[k] = pins
    if kind == "p":  # one pSD box a row, split about a middle tap
        sides = [row] if ROWS[k][2] != "tap" else [[(s, x) for s, x in row if x < 0], [(s, x) for s, x in row if x > 0]]
        for part in sides:
            x0 = min(x for _, x in part) - 0.3
            x1 = max(x + span(s) for s, x in part) + 0.3
            box(PSD, x0, y0 - 0.3, x1, y0 + heights[k] + 0.3)

# NWell over each run of p rows, taps included.
k = 0
while k < len(rows):
    if ROWS[k][0] != "p":
        k += 1
        continue
    j = k
    while j + 1 < len(rows) and ROWS[j + 1][0] == "p":
        j += 1
    x0 = min(taps_x[i][0] for i in range(k, j + 1)) - 0.46
    x1 = max(taps_x[i][1] for i in range(k, j + 1)) + 0.46
    box(NWELL, x0, row_y[k] - 0.31, x1, row_y[j] + max(heights[j], 0.64) + 0.31)
    k = j + 1

# ROUTING
for k, pins in enumerate(terminals):
    for net, x, via_y, d in pins:
        channel = k + 1 if d > 0 else k
        key = (channel, net, d, "B") if (channel, net, d, "B") in track_y else (channel, net, d, "L" if x < 0 else "R")
        ty = track_y[key]
        box(METAL2, x - 0.1, min(via_y, ty) - VIA_END, x + 0.1, max(via_y, ty) + VIA_END)
        square(VIA2, x, ty, HALF_VIA)
        pieces[net].append([channel, x, ty])

# Shields between G1 and G2 gate risers: a VDD riser from above the row to VDD's gate track.
for k, row in enumerate(rows):
    for strip, x0 in row:
        spots = columns(strip)
        for (before, _), (item, x), (after, _) in zip(spots, spots[1:], spots[2:]):
            if isinstance(before, tuple) and isinstance(after, tuple) and {before[0], after[0]} == {"G1", "G2"}:
                ty = track_y[k + 1, "VDD", 1, "B"]
                box(METAL2, x0 + 0.15 + x - 0.1, row_y[k] + heights[k] + 0.3, x0 + 0.15 + x + 0.1, ty + VIA_END)
                square(VIA2, x0 + 0.15 + x, ty, HALF_VIA)
                pieces["VDD"].append([k + 1, x0 + 0.15 + x, ty])

# Track pieces: a net's terminals in one channel and half.
segments = defaultdict(list)  # net: [[channel, half, y, x0, x1]]
for net, items in pieces.items():
    by_channel = defaultdict(list)
    for channel, x, ty in items:
        by_channel[channel, ty].append(x)
    for (channel, ty), xs in by_channel.items():
        segments[net].append([channel, half(xs), ty, min(xs), max(xs)])

# Trunks: Metal4 columns joining a net's pieces on each half, the right half mirrored from the
# left; a net with pieces on both halves and none across joins its two trunks with Metal5.
taken = []  # ([x, low, high], net)


# Beside CK a trim unit's gate takes a kick each clock edge that its small switch cannot hold off:
# CK one column from the bit-0 trunks (1.38 fF) made the trim steps alternate 4.4 / 0.4 mV at fast,
# and 1.4 um left 0.34 fF on the bit-1 trunks (2.8 um still 0.13 fF beside the wider pass gates).
def clearance(net, other):
    if "CK" in (net, other) and UNIT_GATES & {net, other}:
        return 3.3
    if DATA & {net, other} and REFERENCE & {net, other}:
        return 1.9
    return 0.9 if (DECISION | {"CK"}) & {net, other} else 0.4


def free(x, low, high, net=None):
    return all(abs(x - t[0]) > clearance(net, other) or t[2] < low - 0.5 or t[1] > high + 0.5
               for t, other in taken)


def column_for(net, side, low, high, mate=None):
    """The free Metal4 column on one half that lengthens the net's pieces least; with a mate, the
    mirrored column must be free for the mate's trunk too."""
    sign = -1 if side == "L" else 1
    lowest = 1 if all(s[1] == "B" for s in segments[net]) else 2  # a half's piece keeps off its partner
    if net in RAILS:  # outside the core: rail trunks beside OP and XP added 3 fF to each
        lowest = 15
    mine = [s for s in segments[net] if s[1] in (side, "B")]
    best = None
    for c in range(lowest, 80):
        x = sign * (c * COLUMN - 0.24)
        cost = sum(max(0, s[3] - x, x - s[4]) for s in mine)
        if (best is None or cost < best[0]) and free(x, low, high, net) and \
                (mate is None or free(-x, low, high, mate)):
            best = (cost, x)
    if best is None:
        raise SystemExit(f"no trunk column for {net}")
    return best[1]


# A net takes a trunk on each half where it has pieces of that half alone; a net whose pieces all
# cross the axis takes one, on the IN side for IN-side names and mirrored for their partners, and
# two mirrored for a net that is its own mirror image. The rails take two mirrored trunks always,
# so that both halves' nets meet the same rail wiring.
need = [net for net in segments if len(segments[net]) > 1]
spans = {}  # (net, side): [low, high]
for net in need:
    halves = {s[1] for s in segments[net]}
    sides = [side for side in ("L", "R") if side in halves]
    if not sides:
        sides = ["L"] if net in IN_SIDE else ["R"] if net in MIRROR else ["L", "R"]
    if net in RAILS:
        sides = ["L", "R"]
    for side in sides:
        heights_of = [s[2] for s in segments[net]]
        if net not in RAILS:
            heights_of = [s[2] for s in segments[net] if s[1] in (side, "B")]
        spans[net, side] = [min(heights_of), max(heights_of)]

# Bridges: mirror pairs that cross on Metal5 stack as a palindrome (OP, XP, XN, ON), so that every
# bridge has its partner's neighbours at the same distance, with a VSS shield on Metal5 between
# each two. Adjacent unshielded bridges (ON, OP, XN, XP) had put 1.89 fF from XN to OP against
# 1.15 fF from XP to ON, a +12 mV offset; shields outside the stack too cost 8 ps at slow.
BRIDGE_GROUPS = [["OP", "XP"], ["G1"], ["Q"]]  # IN-side names, outer pair first
SHIELD = 0.5  # bridge to shield pitch: 0.3 um of space on Metal5
crossing = {net for net in need if {"L", "R"} <= {s[1] for s in segments[net]}
            and "B" not in {s[1] for s in segments[net]}}
grouped = {n for g in BRIDGE_GROUPS for n in g} | {MIRROR[n] for g in BRIDGE_GROUPS for n in g}
if crossing - grouped:
    raise SystemExit(f"bridges outside a stack: {sorted(crossing - grouped)}")
bridge_y = {}
shield_y = []
for group in BRIDGE_GROUPS:
    stack = group + [MIRROR[n] for n in reversed(group)]
    middles = []
    for net in stack:
        (l1, h1), (l2, h2) = spans[net, "L"], spans[net, "R"]
        middles.append((max(l1, l2) + min(h1, h2)) / 2)
    base = round((sum(middles) / len(middles) - (len(stack) - 1) * SHIELD) / TRACK) * TRACK + TRACK / 2
    for i, net in enumerate(stack):
        bridge_y[net] = base + 2 * i * SHIELD
    shield_y += [base + (2 * i - 1) * SHIELD for i in range(1, len(stack))]
for net, yb in bridge_y.items():
    for side in ("L", "R"):
        spans[net, side] = [min(spans[net, side][0], yb), max(spans[net, side][1], yb)]
for side in ("L", "R"):
    spans["VSS", side] = [min([spans["VSS", side][0]] + shield_y), max([spans["VSS", side][1]] + shield_y)]

trunks = {}  # (net, side): [x, low, high]
# CK goes first, nearest the axis, and the unit-gate trunks keep their distance from it, so that
# its track to the tail crosses none of them.
order = sorted(need, key=lambda n: (n != "CK", -len(segments[n]), n))
for net in order:  # a left trunk and its mirror partner's right trunk are placed together
    if (net, "L") not in spans or (net, "L") in trunks:
        continue
    low, high = spans[net, "L"]
    mate = MIRROR.get(net, net)
    if (mate, "R") not in spans or (mate, "R") in trunks or \
            max(abs(p - q) for p, q in zip(spans[mate, "R"], (low, high))) > 1e-6:
        mate = None
    x = column_for(net, "L", low, high, mate)
    trunks[net, "L"] = [x, low, high]
    taken.append((trunks[net, "L"], net))
    if mate:
        trunks[mate, "R"] = [-x, low, high]
        taken.append((trunks[mate, "R"], mate))
for net in order:
    if (net, "R") in spans and (net, "R") not in trunks:
        low, high = spans[net, "R"]
        trunks[net, "R"] = [column_for(net, "R", low, high), low, high]
        taken.append((trunks[net, "R"], net))

for net, yb in bridge_y.items():
    left, right = trunks[net, "L"][0], trunks[net, "R"][0]
    for x in (left, right):
        square(VIA4, x, yb, HALF_VIA)
    box(METAL5, min(left, right) - VIA_END, yb - 0.1, max(left, right) + VIA_END, yb + 0.1)
reach = max([abs(trunks["VSS", side][0]) for side in ("L", "R")] +
            [abs(trunks[net, side][0]) for net in bridge_y for side in ("L", "R")]) + 0.5
for ys in shield_y:
    for side in ("L", "R"):
        square(VIA4, trunks["VSS", side][0], ys, HALF_VIA)
    box(METAL5, -reach, ys - 0.1, reach, ys + 0.1)

for (net, side), (x, low, high) in trunks.items():
    grow = max(0, 0.72 - (high - low) - 2 * VIA_END) / 2  # Metal4 area
    box(METAL4, x - 0.1, low - VIA_END - grow, x + 0.1, high + VIA_END + grow)
    for segment in segments[net]:
        if segment[1] in (side, "B"):
            square(VIA3, x, segment[2], HALF_VIA)
            segment[3], segment[4] = min(segment[3], x), max(segment[4], x)

for net, items in segments.items():
    for channel, side, ty, x0, x1 in items:
        x0, x1 = x0 - VIA_END, x1 + VIA_END
        if x1 - x0 < 0.8:  # Metal3 area: grow the piece away from the axis
            x0, x1 = (x1 - 0.8, x1) if side == "L" else (x0, x0 + 0.8) if side == "R" else (x0 - 0.4, x1 + 0.4)
        box(METAL3, x0, ty - 0.1, x1, ty + 0.1)

# PORT LABELS on the lowest piece of each port, at its outer end.
for port in PORTS:
    channel, side, ty, x0, x1 = min(segments[port], key=lambda s: s[2])
    x = x0 if side == "L" else x1
    box((METAL3[0], PIN), x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
    cell.add(gdstk.Label(port, (x, ty), layer=METAL3[0], texttype=LABEL))

library = gdstk.Library("rx_slicer", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rx_slicer.gds")
