# ------------------------------------------------------------------------------
# nitsar_comparator.py    Layout of the StrongARM comparator
# ------------------------------------------------------------------------------

import klayout.db as db

# ==============================================================================
# Devices, as in circuit/nitsar_comparator.spice
# ==============================================================================

# The drain is the middle strip of a two-finger device and the odd strips of
# any other, the source the even strips.
DEVICES = {         # kind    w        l        ng   drain     gate      source
    # clock buffer
    "XB1N":        ("nmos",  "0.3u",  "0.13u", 1,   "CLK1",   "CKC",    "VSS"),
    "XB1P":        ("pmos",  "0.6u",  "0.13u", 1,   "CLK1",   "CKC",    "AVDD"),
    "XB2N":        ("nmos",  "0.15u", "0.6u",    1,   "CLK2",   "CLK1",   "VSS"),
    "XB2P":        ("pmos",  "0.6u",  "0.6u",    1,   "CLK2",   "CLK1",   "AVDD"),
    "XB3N":        ("nmos",  "0.3u",  "0.13u", 1,   "CLK3",   "CLK2",   "VSS"),
    "XB3P":        ("pmos",  "0.6u",  "0.13u", 1,   "CLK3",   "CLK2",   "AVDD"),
    "XB4N":        ("nmos",  "1u",    "0.13u", 2,   "CLKI",   "CLK3",   "VSS"),
    "XB4P":        ("pmos",  "2u",    "0.13u", 2,   "CLKI",   "CLK3",   "AVDD"),
    # StrongARM, tail with VSS in the middle
    "XM0":         ("nmos",  "1.5u",  "0.13u", 2,   "VSS",    "CLKI",   "TAIL"),
    "XM3":         ("nmos",  "1.6u",  "0.4u",  2,   "OA",     "OB",     "XA"),
    "XM4":         ("nmos",  "1.6u",  "0.4u",  2,   "OB",     "OA",     "XB"),
    "XM5":         ("pmos",  "2u",    "0.3u",  2,   "OA",     "OB",     "AVDD"),
    "XM6":         ("pmos",  "2u",    "0.3u",  2,   "OB",     "OA",     "AVDD"),
    "XM7":         ("pmos",  "0.5u",  "0.13u", 1,   "OA",     "CLKI",   "AVDD"),
    "XM8":         ("pmos",  "0.5u",  "0.13u", 1,   "OB",     "CLKI",   "AVDD"),
    "XM9":         ("pmos",  "0.5u",  "0.13u", 1,   "XA",     "CLKI",   "AVDD"),
    "XM10":        ("pmos",  "0.5u",  "0.13u", 1,   "XB",     "CLKI",   "AVDD"),
    # output latch
    "XI1N":        ("nmos",  "1u",    "0.13u", 1,   "SETA",   "OA",     "VSS"),
    "XI1P":        ("pmos",  "0.5u",  "0.13u", 1,   "SETA",   "OA",     "AVDD"),
    "XI2N":        ("nmos",  "1u",    "0.13u", 1,   "SETB",   "OB",     "VSS"),
    "XI2P":        ("pmos",  "0.5u",  "0.13u", 1,   "SETB",   "OB",     "AVDD"),
    "XJ1N":        ("nmos",  "0.3u",  "0.13u", 1,   "SETA_B", "SETA",   "VSS"),
    "XJ1P":        ("pmos",  "0.6u",  "0.13u", 1,   "SETA_B", "SETA",   "AVDD"),
    "XJ2N":        ("nmos",  "0.3u",  "0.13u", 1,   "SETB_B", "SETB",   "VSS"),
    "XJ2P":        ("pmos",  "0.6u",  "0.13u", 1,   "SETB_B", "SETB",   "AVDD"),
    "XDBN":        ("nmos",  "0.5u",  "0.13u", 1,   "CMP",    "SETB",   "VSS"),
    "XDAP":        ("pmos",  "1u",    "0.13u", 1,   "CMP",    "SETA_B", "AVDD"),
    "XDAN":        ("nmos",  "0.5u",  "0.13u", 1,   "CMP_B",  "SETA",   "VSS"),
    "XDBP":        ("pmos",  "1u",    "0.13u", 1,   "CMP_B",  "SETB_B", "AVDD"),
    "XK1N":        ("nmos",  "0.15u", "0.5u",  1,   "CMP_B",  "CMP",    "VSS"),
    "XK1P":        ("pmos",  "0.15u", "0.5u",  1,   "CMP_B",  "CMP",    "AVDD"),
    "XK2N":        ("nmos",  "0.15u", "0.5u",  1,   "CMP",    "CMP_B",  "VSS"),
    "XK2P":        ("pmos",  "0.15u", "0.5u",  1,   "CMP",    "CMP_B",  "AVDD"),
}

# Input pair in one row of two-finger units, each with its drain inside, and
# a dummy finger at each end. The units read ABBAABBA, so XA and XB each get
# four equal drains and the row is mirrored about its middle.
PAIR = ("nmos", "2.5u", "0.2u")
UNITS = "ABBAABBA"
UNIT_NETS = {"A": ("XA", "INP"), "B": ("XB", "INN")}

# ==============================================================================
# Floor plan
# ==============================================================================

# Columns from the middle outwards, the NMOS of each in the lower row and the
# PMOS in the upper row. A column's two devices share one poly gate across
# C2, contacted in the gap on its inner side, and a long-channel gate narrows
# to NECK there. The cross pair is a column on each side of the tail. The
# latch inverters and the clock buffer sit beyond the reset devices, and the
# keepers end the right side.
CORE_LEFT = [("XM3", "XM5")]
CORE_RIGHT = [("XM4", "XM6")]
RESET_LEFT = ["XM9", "XM7"]
RESET_RIGHT = ["XM10", "XM8"]
BUFFER = ["XI1", "XJ1", (None, "XDAP"), ("XDAN", None), "XB4", "XB3", "XB2", "XB1"]
LATCH = ["XI2", "XJ2", ("XDBN", None), (None, "XDBP"), "XK1", "XK2"]

# Horizontal Metal3 tracks by net, as slots of 0.6 um counted away from the
# row below (C0 counts down from the input row). C0 and C1 lie below and
# above the input row, C2 between the NMOS and PMOS rows and C3 above them.
# Nets of one slot must not overlap. A net with slots by side (-1 left of
# the core, 0 in it, 1 right of it) gets a track on each. XA and XB take both
# sides of one slot, twice in C2 so that OA and OB see the same neighbours,
# and the two TAIL tracks of C1 do the same for XA and XB. The CLKI feed to
# the tail's gate lands on two short tracks in the middle of C2, one beside
# each O track, because a single one kicked OA alone on the clock edge and
# slowed every decision of one sign.
CHANNELS = {
    "C0": {"INN": 0, "INP": 2},
    "C1": {"TAIL": [0, 6], "XA": 2, "XB": 4, "VSS": 7},
    "C2": {"XA": [0, 3], "XB": [0, 3], "OA": 1, "OB": 2, "AVDD": 4,
           "CLKI": {-1: 0, 0: [0, 3]}, "CMP": {-1: 0, 1: 2}, "CMP_B": {-1: 0, 1: 0}, "CKC": 0,
           "SETA": 1, "SETB": 0, "SETA_B": 2, "SETB_B": 1, "CLK3": 1, "CLK2": 2, "CLK1": 3},
    "C3": {"CLKI": 0, "CMP_B": 3, "CMP": 6},
}
TWINS = [("XA", "XB"), ("OA", "OB"), ("INP", "INN")]
PORTS = {"INP": "C0", "INN": "C0", "CKC": "C2", "CMP": "C3", "AVDD": "C2"}

# Metal4 feeds, at a strip or gate of the device named, join a net's tracks
# across channels. A VSS feed ends on the tie ring below. CMP and CMP_B cross
# the core in C3, away from the supplies, on tracks that only feeds reach.
FEEDS = {
    "XA": [("XM3", 0)], "XB": [("XM4", 0)],
    "CLKI": [("XM0", "gate"), ("XB4N", 1)],
    "CMP": [("XDAP", 1), ("XDBN", 1)], "CMP_B": [("XDAN", 1), ("XDBP", 1)],
    "VSS": [("XM0", 1)],
}

# ==============================================================================
# Layers and helpers
# ==============================================================================

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19,
          "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "NWell": 31}
LABEL = 25     # text datatype
GAP = 0.7      # between devices, enough for pSD.b
PAD = 0.29     # Metal1 under a Via1
TRACK = 0.3    # Metal3 track
SLOT = 0.6
WIRE = 0.2     # Metal2 stub
FEED = 0.24    # Metal4 feed
VIA = 0.19
CORE = 1.6     # from the middle to the cross pair columns
REGION = 0.7   # between the reset devices and the latch columns
NECK = 0.2

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("nitsar_comparator")
stubs = []       # (channel, net, x, y of its Via1)
anchors = {}     # (device, strip index or "gate"): x


def um(text):
    return float(text.rstrip("u"))


def box(layer, x1, y1, x2, y2):
    index = layout.layer(LAYERS[layer], 0)
    top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y):
    box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer], LABEL)).insert(db.DText(text, x, y))


def pcell(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes(cell, trans, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(LAYERS[layer], 0))).merged()
    found = (polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each())
    return sorted(found, key=lambda item: item.left)


def trial(name, layer):
    """Shapes of a device as drawn at the origin, from a trial instance."""
    kind, w, l, ng, *_ = DEVICES[name]
    cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    return shapes(cell, db.DTrans(), layer)


def width(name):
    return trial(name, "Activ")[0].width()


def height(kind):
    return max(um(entry[1]) / entry[3] for entry in DEVICES.values() if entry[0] == kind)


# ==============================================================================
# Pads and gates
# ==============================================================================

def pad_up(channel, net, x, y):
    box("Metal1", x - PAD / 2, y - 0.1, x + PAD / 2, y + 0.6)
    via("Via1", x, y + 0.4)
    stubs.append((channel, net, x, y + 0.4))


def pad_down(channel, net, x, y):
    box("Metal1", x - PAD / 2, y - 0.83, x + PAD / 2, y)
    via("Via1", x, y - 0.68)
    stubs.append((channel, net, x, y - 0.68))


def gate(fingers, channel, net, edge, up):
    """Join poly fingers beyond the active edge and contact them in the middle."""
    x = sum(finger.center().x for finger in fingers) / len(fingers)
    sign = 1 if up else -1
    near, far = edge + sign * 0.6, edge + sign * 0.9
    for finger in fingers:
        box("GatPoly", finger.left, finger.top if up else finger.bottom, finger.right, near)
    box("GatPoly", min(fingers[0].left, x - 0.15), near, max(fingers[-1].right, x + 0.15), far)
    box("Cont", x - 0.08, near + sign * 0.07, x + 0.08, near + sign * 0.23)
    if channel:
        (pad_up if up else pad_down)(channel, net, x, near + sign * 0.02)
    return x


def device(name, x, y, mirror, strip_channel, gate_channel, strips_up):
    """Place one device with its strips to one channel and its gate to the other."""
    kind, w, l, ng, drain, gate_net, source = DEVICES[name]
    cell, trans = pcell(kind, {"w": w, "l": l, "ng": ng}, x, y, mirror)
    strips = shapes(cell, trans, "Metal1")
    strips = list(reversed(strips)) if mirror else strips
    for index, strip in enumerate(strips):
        net = drain if index % 2 else source
        if strips_up:
            pad_up(strip_channel, net, strip.center().x, strip.top)
        else:
            pad_down(strip_channel, net, strip.center().x, strip.bottom + 0.1)
        anchors[name, index] = strip.center().x
    area = shapes(cell, trans, "Activ")[0]
    anchors[name, "gate"] = gate(shapes(cell, trans, "GatPoly"), gate_channel, gate_net,
                                 area.bottom if strips_up else area.top, not strips_up)
    return area


def ntap(x, y, tall, channel):
    metal = shapes(*pcell("ntap1", {"w": "1u", "l": f"{tall}u"}, x, y), "Metal1")[0]
    pad_down(channel, "AVDD", metal.center().x, metal.bottom + 0.1)


# ==============================================================================
# Input row
# ==============================================================================

kind, w, l = PAIR
fingers = 2 * len(UNITS) + 2
cell = layout.create_cell(kind, "SG13_dev", {"w": f"{um(w) * fingers}u", "l": l, "ng": fingers})
row_width = shapes(cell, db.DTrans(), "Activ")[0].width()
cell, trans = pcell(kind, {"w": f"{um(w) * fingers}u", "l": l, "ng": fingers}, -row_width / 2, 0.0)
strips = shapes(cell, trans, "Metal1")
polys = shapes(cell, trans, "GatPoly")
pair_height = um(w)

for index, strip in enumerate(strips):
    unit = (index - 1) // 2
    net = UNIT_NETS[UNITS[unit]][0] if index % 2 == 0 and 0 < index < fingers else "TAIL"
    pad_up("C1", net, strip.center().x, strip.top)
links = [strips[0].center().x, strips[-1].center().x]

# The dummy gates go straight down to the tie ring on Metal1, so no VSS
# track runs beside the inputs.
dummies = [gate([polys[0]], None, "VSS", 0.0, False), gate([polys[-1]], None, "VSS", 0.0, False)]
for unit, letter in enumerate(UNITS):
    gate(polys[1 + 2 * unit:3 + 2 * unit], "C0", UNIT_NETS[letter][1], 0.0, False)

# ==============================================================================
# Rows
# ==============================================================================

def listed(value):
    if isinstance(value, dict):
        return [slot for side in value.values() for slot in listed(side)]
    return value if isinstance(value, list) else [value]


def slots(channel):
    return max(max(listed(value)) for value in CHANNELS[channel].values())


c1_y = pair_height + 1.0
nmos_y = c1_y + SLOT * slots("C1") + 1.9
c2_y = nmos_y + height("nmos") + 0.9
pmos_y = c2_y + SLOT * slots("C2") + 1.0
c3_y = pmos_y + height("pmos") + 1.9
CHANNEL_Y = {"C0": -1.9, "C1": c1_y, "C2": c2_y, "C3": c3_y}


def strips_of(name, x, mirror):
    """Strip centres of a device placed at x, index 0 first."""
    centres = [strip.center().x for strip in trial(name, "Metal1")]
    return [x - centre for centre in centres] if mirror else [x + centre for centre in centres]


def column_device(name, x, y, mirror):
    """Place a column device with its strips in C2 and return its poly fingers."""
    kind, w, l, ng, drain, gate_net, source = DEVICES[name]
    cell, trans = pcell(kind, {"w": w, "l": l, "ng": ng}, x, y, mirror)
    strips = shapes(cell, trans, "Metal1")
    for index, strip in enumerate(reversed(strips) if mirror else strips):
        net = drain if index % 2 else source
        if kind == "nmos" and net == "VSS":
            box("Metal1", strip.left, strip.bottom, strip.right, BUS - 0.15)
            grounds.append(strip.center().x)
        elif kind == "nmos":
            pad_up("C2", net, strip.center().x, strip.top)
        else:
            pad_down("C2", net, strip.center().x, strip.bottom + 0.1)
        anchors[name, index] = strip.center().x
    return shapes(cell, trans, "GatPoly")


def contact(net, x, y, fingers, reach):
    """Poly bar from the fingers to a contact in the gap, and its Via1."""
    for finger in fingers:
        if not finger.bottom <= y <= finger.top:
            box("GatPoly", finger.left, min(finger.top, y), finger.right, max(finger.bottom, y))
    box("GatPoly", min(x - 0.15, fingers[0].left), y - 0.15, max(x + 0.15, fingers[-1].right), y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - PAD / 2, min(y, y + reach) - 0.15, x + PAD / 2, max(y, y + reach) + 0.15)
    via("Via1", x, y + reach)
    stubs.append(("C2", net, x, y + reach))


def neck(lower, upper):
    """Poly from an NMOS finger to the PMOS finger above, no wider than it must be."""
    left, right = max(lower.left, upper.left), min(lower.right, upper.right)
    middle = (left + right) / 2
    if right - left >= NECK:
        left, right = middle - NECK / 2, middle + NECK / 2
    else:
        left, right = min(lower.left, upper.left), max(lower.right, upper.right)
    return db.DBox(left, lower.top, right, upper.bottom)


def columns(names, start, sign):
    """Place columns outwards from start; return the far end.

    The PMOS is moved so that its drain lies over the NMOS drain, since
    long-channel PCells of the two kinds place their strips differently.
    """
    x = start
    mirror = sign < 0
    bar_y = CHANNEL_Y["C2"] + SLOT * 1.5
    for entry in names:
        lower, upper = entry if isinstance(entry, tuple) else (entry + "N", entry + "P")
        present = [name for name in (lower, upper) if name]
        drains = {name: trial(name, "Metal1")[1].center().x for name in present}
        offset = {name: max(drains.values()) - drains[name] for name in present}
        span = max(width(name) + offset[name] for name in present)
        fingers = {}
        for name in present:
            origin = sign * (x + offset[name])
            fingers[name] = column_device(name, origin, nmos_y if name == lower else pmos_y, mirror)
        source = strips_of(present[0], sign * (x + offset[present[0]]), mirror)[0]
        gap_x = source - sign * 0.55
        if lower and upper:
            joined = [neck(n, p) for n, p in zip(fingers[lower], fingers[upper])]
            for finger in joined:
                box("GatPoly", finger.left, finger.bottom, finger.right, finger.top)
            contact(DEVICES[lower][5], gap_x, bar_y, joined, 0.3)
        else:
            name = present[0]
            contact(DEVICES[name][5], gap_x, bar_y, fingers[name], 0.3)
        x += span + GAP
    return x - GAP


# The NMOS sources of the columns go down to a Metal1 bus on each side,
# which ends on the tie ring.
BUS = nmos_y - 0.55
grounds = []

# tail, turned over so that TAIL stays in C1 and CLKI comes up into C2
half = width("XM0") / 2
device("XM0", -half, nmos_y, False, "C1", "C2", False)

# cross pair and reset devices, mirrored about the middle
core = 0.0
for sign, pair, reset in ((-1, CORE_LEFT, RESET_LEFT), (1, CORE_RIGHT, RESET_RIGHT)):
    x = columns(pair, CORE, sign) + GAP
    for name in reset:
        area = device(name, sign * x, pmos_y, sign < 0, "C2", "C3", False)
        x += area.width() + GAP
    core = max(core, x - GAP, row_width / 2)
ntap(-0.5, pmos_y, height("pmos"), "C2")

# latch and clock buffer columns, with a well tie at each end
start = core + REGION
buffer_end = columns(BUFFER, start, -1)
ntap(-buffer_end - GAP - 1.0, pmos_y, height("pmos"), "C2")
latch_end = columns(LATCH, start, 1)
ntap(latch_end + GAP, pmos_y, height("pmos"), "C2")
extent = {-1: buffer_end + GAP + 1.0, 1: latch_end + GAP + 1.0}
box("NWell", -buffer_end - GAP - 1.31, pmos_y - 0.31, latch_end + GAP + 1.31, pmos_y + height("pmos") + 0.31)

# ==============================================================================
# Tracks, stubs and feeds
# ==============================================================================

ring_left, ring_right = -extent[-1] - 1.6, extent[1] + 1.6
ring_y = CHANNEL_Y["C0"] - SLOT * slots("C0") - 2.0


def track_ys(channel, net, side=0):
    value = CHANNELS[channel][net]
    value = value[side] if isinstance(value, dict) else value
    sign = -1 if channel == "C0" else 1
    return [CHANNEL_Y[channel] + sign * SLOT * slot for slot in listed(value)]


def key(channel, net, x):
    side = (x > 0.5) - (x < -0.5) if isinstance(CHANNELS[channel].get(net), dict) else 0
    return channel, net, side


# Each track runs from its first tap to its last. A feed counts as a tap of
# its net on its own side of every channel where the net has a slot, and
# makes the track there if no pad taps it (CMP and CMP_B in C3).
feeds = {net: [anchors[spot] for spot in spots] for net, spots in FEEDS.items()}
spans = {}       # (channel, net, side): [x1, x2]
for channel, net, x, _ in stubs:
    span = spans.setdefault(key(channel, net, x), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)
tapped = {(channel, net) for channel, net, _ in spans}
for net, xs in feeds.items():
    for x in xs:
        for channel in CHANNELS:
            name = key(channel, net, x)
            if name in spans:
                spans[name][0], spans[name][1] = min(spans[name][0], x), max(spans[name][1], x)
            elif net in CHANNELS[channel] and (channel, net) not in tapped:
                spans[name] = [x, x]

# CKC reaches the cell's edge.
spans["C2", "CKC", 0][0] = -extent[-1]

# Twins that are not mirror images of each other take the same span.
for channel in CHANNELS:
    for first, second in TWINS:
        one, other = (channel, first, 0), (channel, second, 0)
        if one not in spans or other not in spans or CHANNELS[channel][first] == CHANNELS[channel][second]:
            continue
        if abs(spans[one][0] + spans[other][1]) > 0.01 or abs(spans[one][1] + spans[other][0]) > 0.01:
            left, right = min(spans[one][0], spans[other][0]), max(spans[one][1], spans[other][1])
            spans[one] = spans[other] = [left, right]

# Metal3 tracks, at least 0.6 um long
tracks = []      # (channel, y, net, x1, x2)
for (channel, net, side), (x1, x2) in spans.items():
    middle = (x1 + x2) / 2
    x1, x2 = min(x1 - 0.2, middle - 0.3), max(x2 + 0.2, middle + 0.3)
    for y in track_ys(channel, net, side):
        box("Metal3", x1, y - TRACK / 2, x2, y + TRACK / 2)
        tracks.append((channel, y, net, x1, x2))
        if PORTS.get(net) == channel:
            label("Metal3", net, x1 + 0.3 if net != "CMP" else x2 - 0.3, y)

# Metal2 stubs from pads to the nearest track of their net. The stubs at
# the ends of the input row go on to the second TAIL track and join the two.
wires = []       # (channel, net, x, y1, y2)
for channel, net, x, via_y in stubs:
    ys = sorted(track_ys(*key(channel, net, x)), key=lambda y: abs(y - via_y))
    ys = ys if (net == "TAIL" and x in links) else ys[:1]
    far = ys[-1]
    up = 1 if far > via_y else -1
    start, end = via_y - up * 0.15, far + up * 0.145
    if abs(end - start) < 0.75:
        start = end - up * 0.75
    box("Metal2", x - WIRE / 2, min(start, end), x + WIRE / 2, max(start, end))
    for y in ys:
        via("Via2", x, y)
    wires.append((channel, net, x, min(start, end), max(start, end)))

# Metal4 feeds with a Via3 on each track of their net that they cross
verticals = []   # (net, x, y1, y2)
for net, xs in feeds.items():
    for x in xs:
        ys = [y for (channel, name, side), (x1, x2) in spans.items() if name == net and x1 <= x <= x2
              for y in track_ys(channel, net, side)]
        low, high = min(ys), max(ys)
        if net == "VSS":
            low = ring_y + 0.5
            pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal4", "vn_columns": 2, "vn_rows": 2}, x, low)
        box("Metal4", x - FEED / 2, low - 0.15, x + FEED / 2, high + 0.15)
        for y in ys:
            via("Via3", x, y)
        verticals.append((net, x, low - 0.15, high + 0.15))

# ==============================================================================
# Checks of the script's own wiring
# ==============================================================================

def clash(first, second, reach):
    return first[0] < second[1] + reach and second[0] < first[1] + reach


problems = []
for index, (channel, net, x, y1, y2) in enumerate(wires):
    for other in wires[index + 1:]:
        near = abs(other[2] - x) < WIRE + 0.22 if other[1] != net else 0.001 < abs(other[2] - x) < 0.43
        if other[0] == channel and near and clash((y1, y2), (other[3], other[4]), 0.22):
            problems.append(f"Metal2 {net} and {other[1]} at x {x:.2f} and {other[2]:.2f} in {channel}")
for index, (channel, y, net, x1, x2) in enumerate(tracks):
    for other in tracks[index + 1:]:
        if other[0] == channel and abs(other[1] - y) < 0.01 and other[2] != net \
                and clash((x1, x2), (other[3], other[4]), 0.22):
            problems.append(f"Metal3 {net} and {other[2]} overlap in {channel}")
for index, (net, x, y1, y2) in enumerate(verticals):
    for other in verticals[index + 1:]:
        if abs(other[1] - x) < FEED + 0.22 and clash((y1, y2), (other[2], other[3]), 0.22):
            problems.append(f"Metal4 {net} and {other[0]} at x {x:.2f} and {other[1]:.2f}")
assert not problems, "\n".join(problems)

# ==============================================================================
# Substrate tie ring
# ==============================================================================

# The side strips stop 0.4 um short of the others, because contacts of
# abutting strips can land closer than Cnt.b. The Metal1 closes the ring.
ring_top = max(y for channel, y, *_ in tracks) + 1.5
ring_w, ring_h = ring_right - ring_left, ring_top - ring_y - 1.8
for x, y, w, l in ((ring_left, ring_y, ring_w, 1.0), (ring_left, ring_top, ring_w, 1.0),
                   (ring_left, ring_y + 1.4, 1.0, ring_h), (ring_right - 1.0, ring_y + 1.4, 1.0, ring_h)):
    pcell("ptap1", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x, y)
for x1, y1, x2, y2 in ((ring_left, ring_y, ring_right, ring_y + 1.0),
                       (ring_left, ring_top, ring_right, ring_top + 1.0),
                       (ring_left, ring_y, ring_left + 1.0, ring_top), (ring_right - 1.0, ring_y, ring_right, ring_top)):
    box("Metal1", x1, y1, x2, y2)
label("Metal1", "VSS", 0.0, ring_y + 0.5)

# ground buses of the columns
for sign in (-1, 1):
    xs = [x for x in grounds if x * sign > 0]
    edge = ring_left + 1.0 if sign < 0 else ring_right - 1.0
    box("Metal1", edge, BUS - 0.15, min(xs, key=abs) - sign * 0.08, BUS + 0.15)

# dummy gates down to the ring
for x in dummies:
    box("Metal1", x - PAD / 2, ring_y + 0.5, x + PAD / 2, -0.6)

# Trial instances used for widths are left over as top cells.
for cell in list(layout.top_cells()):
    if cell.cell_index() != top.cell_index():
        layout.delete_cell(cell.cell_index())
layout.write(output)
