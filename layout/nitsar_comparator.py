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
    "XB2N":        ("nmos",  "0.15u", "0.3u",  1,   "CLK2",   "CLK1",   "VSS"),
    "XB2P":        ("pmos",  "0.6u",  "0.3u",  1,   "CLK2",   "CLK1",   "AVDD"),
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

# Core rows from the middle outwards. The left half is drawn mirrored.
CORE_NMOS = {"middle": "XM0", "left": ["XM3"], "right": ["XM4"]}
CORE_PMOS = {"middle": "ntap", "left": ["gap 0.75", "XM5", "XM7", "XM9", "ntap"],
             "right": ["gap 0.75", "XM6", "XM8", "XM10", "ntap"]}

# Columns beside the core, the NMOS below and the PMOS above, from the middle
# outwards. An inverter's two devices share one poly gate across C2, which is
# contacted in the gap on its source side, so the buffer and latch nets stay
# in C2. The latch is split like the core, each side with its own set or
# reset drivers, so that only CMP and CMP_B cross the core.
BUFFER = ["XI1", "XJ1", (None, "XDAP"), ("XDAN", None), "XB4", "XB3", "XB2", "XB1"]
LATCH = ["XI2", "XJ2", ("XDBN", None), (None, "XDBP"), "XK1", "XK2"]

# ==============================================================================
# Channels
# ==============================================================================

# Horizontal Metal3 tracks by net, as slots of 0.6 um counted away from the
# row below (C0 counts down from the input row). Nets of one slot must not
# overlap. Each X and O track has its twin at the same length, either in its
# own slot or mirrored in one slot. Shield tracks on TAIL, VSS or AVDD run
# beside the X, O and input tracks over the length of the O or input tracks.
# OA and OB keep an empty slot between them and their shields, because they
# move apart while the latch regenerates, and so do CMP and CMP_B.
CHANNELS = {
    "C0": {"VSS": [0, 3], "INP": 1, "INN": 2},
    "C1": {"TAIL": [0, 3, 9], "XA": 1, "XB": 2, "OA": 5, "OB": 7, "CLKI": 10},
    "C2": {"VSS": 0, "TAIL": 1, "XA": 2, "XB": 2, "OA": 3, "OB": 3, "AVDD": 5, "CLKI": 6, "CMP": 7, "CMP_B": 9,
           "CKC": 1, "CLK1": 2, "CLK2": 3, "CLK3": 1,
           "SETA": 1, "SETB": 1, "SETA_B": 2, "SETB_B": 2},
    "C3": {"CLKI": 0, "AVDD": [2, 8], "OA": 4, "OB": 6},
}
TWINS = [("XA", "XB"), ("OA", "OB"), ("INP", "INN")]
SHIELDS = {("C0", "VSS"): "INP", ("C1", "TAIL"): "OA", ("C3", "AVDD"): "OA"}
PORTS = {"INP": "C0", "INN": "C0", "CKC": "C2", "CMP": "C2", "AVDD": "C2"}

# Metal4 feeds join a net's tracks across channels. Each is placed at a gate
# or strip of the device named, so that the X and O feeds are mirrored.
FEEDS = {
    "TAIL": [("XM0", 0), ("XM0", 2)],
    "CLKI": [("XM0", "gate")],
    "XA": [("XM3", 2)], "XB": [("XM4", 2)],
    "OA": [("XM3", 1)], "OB": [("XM4", 1)],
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
REGION = 1.5   # between the core and the buffer or latch columns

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
    (pad_up if up else pad_down)(channel, net, x, near + sign * 0.02)
    return x


def device(name, x, y, mirror, below, above):
    """Place one device; S/D go to one channel and the gate to the other.

    An NMOS row takes its gates down and its strips up, a PMOS row the reverse.
    """
    kind, w, l, ng, drain, gate_net, source = DEVICES[name]
    cell, trans = pcell(kind, {"w": w, "l": l, "ng": ng}, x, y, mirror)
    strips = shapes(cell, trans, "Metal1")
    strips = list(reversed(strips)) if mirror else strips
    for index, strip in enumerate(strips):
        net = drain if index % 2 else source
        if kind == "nmos":
            pad_up(above, net, strip.center().x, strip.top)
        else:
            pad_down(below, net, strip.center().x, strip.bottom + 0.1)
        anchors[name, index] = strip.center().x
    up = kind == "pmos"
    area = shapes(cell, trans, "Activ")[0]
    anchors[name, "gate"] = gate(shapes(cell, trans, "GatPoly"), above if up else below, gate_net,
                                 area.top if up else area.bottom, up)
    return area


def ntap(x, y, height, channel):
    metal = shapes(*pcell("ntap1", {"w": "1u", "l": f"{height}u"}, x, y), "Metal1")[0]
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
gate([polys[0]], "C0", "VSS", 0.0, False)
gate([polys[-1]], "C0", "VSS", 0.0, False)
for unit, letter in enumerate(UNITS):
    gate(polys[1 + 2 * unit:3 + 2 * unit], "C0", UNIT_NETS[letter][1], 0.0, False)

# ==============================================================================
# Core, buffer and latch rows
# ==============================================================================

def slots(channel):
    return max(max(value) if isinstance(value, list) else value for value in CHANNELS[channel].values())


c1_y = pair_height + 1.0
nmos_y = c1_y + SLOT * slots("C1") + 1.9
nmos_height = max(um(entry[1]) / entry[3] for entry in DEVICES.values() if entry[0] == "nmos")
c2_y = nmos_y + nmos_height + 1.0
pmos_y = c2_y + SLOT * slots("C2") + 1.5
pmos_height = max(um(entry[1]) / entry[3] for entry in DEVICES.values() if entry[0] == "pmos")
c3_y = pmos_y + pmos_height + 1.9
CHANNEL_Y = {"C0": -1.9, "C1": c1_y, "C2": c2_y, "C3": c3_y}


def core_row(plan, y):
    """Place a mirrored core row; return its half width."""
    extent = 0.0
    if plan["middle"] == "ntap":
        ntap(-0.5, y, pmos_height, "C2")
        extent = 0.5
    else:
        half = width(plan["middle"]) / 2
        device(plan["middle"], -half, y, False, "C1", "C2")
        extent = half
    for sign, side in ((-1, "left"), (1, "right")):
        x = extent + GAP
        for name in plan[side]:
            if name.startswith("gap"):
                x += float(name.split()[1])
                continue
            if name == "ntap":
                ntap(sign * x - (1.0 if sign < 0 else 0.0), y, pmos_height, "C2")
                x += 1.0 + GAP
                continue
            area = device(name, sign * x, y, sign < 0, "C1" if y == nmos_y else "C2",
                          "C2" if y == nmos_y else "C3")
            x += area.width() + GAP
    return x - GAP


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
        if kind == "nmos":
            pad_up("C2", net, strip.center().x, strip.top)
        else:
            pad_down("C2", net, strip.center().x, strip.bottom + 0.1)
    return shapes(cell, trans, "GatPoly")


def contact(net, x, y, fingers, reach):
    """Poly bar from the fingers to a contact in the gap, and its Via1."""
    for finger in fingers:
        box("GatPoly", finger.left, min(finger.top, y), finger.right, max(finger.bottom, y))
    if fingers:
        box("GatPoly", min(x - 0.15, fingers[0].left), y - 0.15, max(x + 0.15, fingers[-1].right), y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - PAD / 2, y - 0.15, x + PAD / 2, y + reach + 0.15)
    via("Via1", x, y + reach)
    stubs.append(("C2", net, x, y + reach))


def columns(names, start, sign):
    """Place buffer or latch columns outwards from start; return the far end.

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
            joined = [db.DBox(min(n.left, p.left), n.top, max(n.right, p.right), p.bottom)
                      for n, p in zip(fingers[lower], fingers[upper])]
            for finger in joined:
                box("GatPoly", finger.left, finger.bottom, finger.right, finger.top)
            contact(DEVICES[lower][5], gap_x, bar_y, [], 0.3)
            box("GatPoly", min(gap_x - 0.15, joined[0].left), bar_y - 0.15,
                max(gap_x + 0.15, joined[-1].right), bar_y + 0.15)
        else:
            name = present[0]
            contact(DEVICES[name][5], gap_x, bar_y, fingers[name], 0.3)
        x += span + GAP
    return x - GAP


core = max(core_row(CORE_NMOS, nmos_y), core_row(CORE_PMOS, pmos_y), row_width / 2)
start = core + REGION
buffer_end = columns(BUFFER, start, -1)
ntap(-buffer_end - GAP - 1.0, pmos_y, pmos_height, "C2")
latch_end = columns(LATCH, start, 1)
ntap(latch_end + GAP, pmos_y, pmos_height, "C2")
extent = max(buffer_end, latch_end) + GAP + 1.0

well_left, well_right = -buffer_end - GAP - 1.31, latch_end + GAP + 1.31
box("NWell", well_left, pmos_y - 0.31, well_right, pmos_y + pmos_height + 0.31)

# ==============================================================================
# Tracks, stubs and feeds
# ==============================================================================

ring_x = extent + 2.0
ring_y = CHANNEL_Y["C0"] - SLOT * slots("C0") - 2.0


def track_ys(channel, net):
    value = CHANNELS[channel][net]
    sign = -1 if channel == "C0" else 1
    return [CHANNEL_Y[channel] + sign * SLOT * slot for slot in (value if isinstance(value, list) else [value])]


# feeds at their anchors; VSS comes down to the ring at both ends
feeds = {net: [anchors[anchor] for anchor in spots] for net, spots in FEEDS.items()}
feeds["VSS"] = feeds["AVDD"] = [-extent, extent]
spans = {}       # (channel, net): [x1, x2]
for channel, net, x, _ in stubs:
    span = spans.setdefault((channel, net), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)
for net, xs in feeds.items():
    for channel in CHANNELS:
        if (channel, net) in spans:
            span = spans[channel, net]
            span[0], span[1] = min(span[0], *xs), max(span[1], *xs)

# CKC reaches the cell's edge. CMP ends at its last device, because every
# micron of it slows the decision.
spans["C2", "CKC"][0] = -extent

# twins take the same length, and TAIL shields the X and O tracks of C1
for channel in CHANNELS:
    for first, second in TWINS:
        if (channel, first) in spans and (channel, second) in spans \
                and CHANNELS[channel][first] != CHANNELS[channel][second]:
            left = min(spans[channel, first][0], spans[channel, second][0])
            right = max(spans[channel, first][1], spans[channel, second][1])
            spans[channel, first] = spans[channel, second] = [left, right]
for (channel, net), twin in SHIELDS.items():
    span, shielded = spans.setdefault((channel, net), list(spans[channel, twin])), spans[channel, twin]
    span[0], span[1] = min(span[0], shielded[0]), max(span[1], shielded[1])
    if net in feeds:
        span[0], span[1] = min(span[0], *feeds[net]), max(span[1], *feeds[net])

# Metal3 tracks, at least 0.6 um long
tracks = []      # (channel, slot y, net, x1, x2)
for (channel, net), (x1, x2) in spans.items():
    middle = (x1 + x2) / 2
    x1, x2 = min(x1 - 0.2, middle - 0.3), max(x2 + 0.2, middle + 0.3)
    for y in track_ys(channel, net):
        box("Metal3", x1, y - TRACK / 2, x2, y + TRACK / 2)
        tracks.append((channel, y, net, x1, x2))
        if net in PORTS and PORTS[net] == channel:
            label("Metal3", net, x1 + 0.3 if net != "CMP" else x2 - 0.3, y)

# Metal2 stubs from pads to their tracks
wires = []       # (channel, net, x, y1, y2)
for channel, net, x, via_y in stubs:
    y = track_ys(channel, net)[0]
    up = 1 if y > via_y else -1
    start, end = via_y - up * 0.15, y + up * 0.145
    if abs(end - start) < 0.75:
        start = end - up * 0.75
    box("Metal2", x - WIRE / 2, min(start, end), x + WIRE / 2, max(start, end))
    via("Via2", x, y)
    wires.append((channel, net, x, min(start, end), max(start, end)))

# Metal4 feeds with a Via3 on each track of their net
verticals = []   # (net, x, y1, y2)
for net, xs in feeds.items():
    ys = [y for channel in CHANNELS if (channel, net) in spans for y in track_ys(channel, net)]
    low, high = min(ys), max(ys)
    if net == "VSS":
        low = ring_y + 0.5
    for x in xs:
        box("Metal4", x - FEED / 2, low - 0.15, x + FEED / 2, high + 0.15)
        for y in ys:
            via("Via3", x, y)
        if net == "VSS":
            pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal4", "vn_columns": 2, "vn_rows": 2},
                  x, low)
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
        if other[0] != net and abs(other[1] - x) < FEED + 0.22 and clash((y1, y2), (other[2], other[3]), 0.22):
            problems.append(f"Metal4 {net} and {other[0]} at x {x:.2f} and {other[1]:.2f}")
assert not problems, "\n".join(problems)

# ==============================================================================
# Substrate tie ring
# ==============================================================================

# The side strips stop 0.4 um short of the others, because contacts of
# abutting strips can land closer than Cnt.b. The Metal1 closes the ring.
ring_top = max(y for channel, y, *_ in tracks) + 2.0
ring_w, ring_h = 2 * ring_x, ring_top - ring_y - 1.8
for x, y, w, l in ((-ring_x, ring_y, ring_w, 1.0), (-ring_x, ring_top, ring_w, 1.0),
                   (-ring_x, ring_y + 1.4, 1.0, ring_h), (ring_x - 1.0, ring_y + 1.4, 1.0, ring_h)):
    pcell("ptap1", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x, y)
for x1, y1, x2, y2 in ((-ring_x, ring_y, ring_x, ring_y + 1.0), (-ring_x, ring_top, ring_x, ring_top + 1.0),
                       (-ring_x, ring_y, 1.0 - ring_x, ring_top), (ring_x - 1.0, ring_y, ring_x, ring_top)):
    box("Metal1", x1, y1, x2, y2)
label("Metal1", "VSS", 0.0, ring_y + 0.5)

# Trial instances used for widths are left over as top cells.
for cell in list(layout.top_cells()):
    if cell.cell_index() != top.cell_index():
        layout.delete_cell(cell.cell_index())
layout.write(output)
