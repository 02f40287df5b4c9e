# ------------------------------------------------------------------------------
# nitsar_switch.py    Layout of the bootstrapped switch pair
# ------------------------------------------------------------------------------

import math

import klayout.db as db

# ==============================================================================
# Sizes, as in circuit/nitsar_switch.spice
# ==============================================================================

SIZES = {           # w        l          ng
    "MAIN":        ("5u",     "0.13u",   2),
    "DUMMY":       ("5u",     "0.13u",   2),
    "CHARGE":      ("2u",     "0.13u",   1),
    "BOTTOM":      ("2u",     "0.13u",   1),
    "BASE":        ("1u",     "0.13u",   1),
    "BASEHI":      ("1u",     "0.13u",   1),
    "PASS":        ("3u",     "0.13u",   1),
    "PASSUP":      ("2u",     "0.13u",   1),
    "PASSDN":      ("2u",     "0.13u",   1),
    "FOLLOW":      ("0.5u",   "0.13u",   1),
    "CASC":        ("8u",     "0.13u",   1),
    "PULL":        ("1u",     "0.13u",   1),
    "MIDUP":       ("0.5u",   "0.13u",   1),
    "C1N":         ("0.5u",   "0.13u",   1),
    "C1P":         ("1u",     "0.13u",   1),
    "C2N":         ("1u",     "0.13u",   1),
    "C2P":         ("2u",     "0.13u",   1),
}
BOOST_CAP = ("45u", "45u")  # w, l

# Wider devices are drawn in fingers of at most this width, which LVS merges
# back into one device.
FINGER = 4.0

# ==============================================================================
# Connections of one side
# ==============================================================================

# {s} is this side, {o} the other side. The clock inverter of the P side makes
# HOLD from CK_SAMPLE and that of the N side makes TRACK from HOLD.
DEVICES = {         # kind     drain          gate           source
    "MAIN":        ("nmos",   "TOP{s}",      "VGATE_{s}",   "VIN{s}"),
    "DUMMY":       ("nmos",   "TOP{s}",      "VSS",         "VIN{o}"),
    "CHARGE":      ("pmos",   "BOOST_{s}",   "VGATE_{s}",   "AVDD"),
    "BOTTOM":      ("nmos",   "BASE_{s}",    "HOLD",        "VSS"),
    "BASE":        ("nmos",   "BASE_{s}",    "TRACK",       "VIN{s}"),
    "BASEHI":      ("pmos",   "BASE_{s}",    "HOLD",        "VIN{s}"),
    "PASS":        ("pmos",   "VGATE_{s}",   "PASS_{s}",    "BOOST_{s}"),
    "PASSUP":      ("pmos",   "PASS_{s}",    "TRACK",       "AVDD"),
    "PASSDN":      ("nmos",   "PASS_{s}",    "TRACK",       "BASE_{s}"),
    "FOLLOW":      ("nmos",   "PASS_{s}",    "VGATE_{s}",   "BASE_{s}"),
    "CASC":        ("nmos",   "VGATE_{s}",   "AVDD",        "MID_{s}"),
    "PULL":        ("nmos",   "MID_{s}",     "HOLD",        "VSS"),
    "MIDUP":       ("pmos",   "MID_{s}",     "HOLD",        "AVDD"),
    "CLOCKN":      ("nmos",   "{out}",       "{in}",        "VSS"),
    "CLOCKP":      ("pmos",   "{out}",       "{in}",        "AVDD"),
}
SIDES = {
    "P": {"s": "P", "o": "N", "in": "CK_SAMPLE", "out": "HOLD", "clock": "C1"},
    "N": {"s": "N", "o": "P", "in": "HOLD", "out": "TRACK", "clock": "C2"},
}

# Row of one side from the centre outwards. The well on AVDD runs across the
# centre and holds every PMOS whose bulk is AVDD.
ROW = ["well AVDD", "CLOCKP", "PASSUP", "BASEHI", "MIDUP", "ntap AVDD", "end",
       "gap 1.5", "CLOCKN", "PASSDN", "FOLLOW", "BOTTOM", "BASE", "CASC", "PULL",
       "feed VIN{s}", "feed VGATE_{s}", "feed PASS_{s}", "feed AVDD", "feed VSS", "feed {out}",
       "gap 1.5", "well BOOST_{s}", "CHARGE", "ntap BOOST_{s}", "PASS", "end",
       "gap 1.5", "MAIN", "DUMMY", "MAIN", "DUMMY", "MAIN", "DUMMY", "MAIN", "DUMMY",
       "gap 1.0", "tie VSS"]

# The sampling blocks take their sources down to the input tracks, so that
# only their own drains run beside the top-plate wires.
SOURCES_BELOW = {"MAIN", "DUMMY"}

# Horizontal Metal3 tracks by net, above the row (drains and sources) and
# below it (gates and the sampling sources), as offsets in um from the row.
# No other track runs beside TOP, and the boosted gate tracks keep wider
# spaces to hold down the load on the boost capacitors.
UPPER = {"TOP": 0.0, "VGATE": 1.2, "PASS": 2.1, "MID": 2.7, "VINP": 3.3, "VINN": 3.9,
         "AVDD": 4.5, "VSS": 5.1, "HOLD": 5.7, "TRACK": 6.3, "BOOST": 7.3, "BASE": 8.8}
LOWER = {"VINP": 0.0, "VINN": 0.6, "VGATE": 1.5, "VSS": 2.4, "PASS": 3.0, "TRACK": 3.6,
         "HOLD": 4.2, "AVDD": 4.8, "CK_SAMPLE": 5.4}
PORTS = ["VINP", "VINN", "TOPP", "TOPN", "CK_SAMPLE", "AVDD"]

# ==============================================================================
# Layers and helpers
# ==============================================================================

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19,
          "Via2": 29, "Metal3": 30, "NWell": 31, "Metal5": 67, "TopMetal1": 126}
LABEL = 25     # text datatype
GAP = 0.7      # between devices, enough for pSD.b
PAD = 0.29     # Metal1 under a Via1
TRACK = 0.3    # Metal3 track
WIRE = 0.2     # Metal2 stub
VIA = 0.19

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("nitsar_switch")
upper_points, lower_points = {}, {}   # net: [(x, where its stub starts)]
stacks = []                           # (net, x) where a cap plate comes down


def um(text):
    return float(text.rstrip("u"))


def drawn(size):
    """Width, length and fingers of a device as drawn."""
    w, l, ng = SIZES[size]
    return w, l, max(ng, math.ceil(um(w) / FINGER - 1e-6))


def finger(size):
    w, l, ng = drawn(size)
    return um(w) / ng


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


# ==============================================================================
# Devices
# ==============================================================================

def pad_up(net, x, y):
    box("Metal1", x - PAD / 2, y - 0.1, x + PAD / 2, y + 0.6)
    via("Via1", x, y + 0.4)
    upper_points.setdefault(net, []).append((x, y + 0.25))


def pad_down(net, x, y):
    box("Metal1", x - PAD / 2, y - 0.83, x + PAD / 2, y)
    via("Via1", x, y - 0.68)
    lower_points.setdefault(net, []).append((x, y - 0.53))


def gate(fingers, net):
    """Join the poly fingers below the active and contact them in the middle."""
    x = sum(finger.center().x for finger in fingers) / len(fingers)
    for finger in fingers:
        box("GatPoly", finger.left, finger.bottom, finger.right, -0.6)
    box("GatPoly", min(fingers[0].left, x - 0.15), -0.9, max(fingers[-1].right, x + 0.15), -0.6)
    box("Cont", x - 0.08, -0.83, x + 0.08, -0.67)
    pad_down(net, x, -0.62)


def device(kind, size, nets, x, mirror):
    w, l, ng = drawn(size)
    cell, trans = pcell(kind, {"w": w, "l": l, "ng": ng}, x, 0.0, mirror)
    drain, gate_net, source = nets
    strips = shapes(cell, trans, "Metal1")
    for index, strip in enumerate(reversed(strips) if mirror else strips):
        if index % 2:
            pad_up(drain, strip.center().x, strip.top)
        elif size in SOURCES_BELOW:
            pad_down(source, strip.center().x, strip.bottom + 0.1)
        else:
            pad_up(source, strip.center().x, strip.top)
    gate(shapes(cell, trans, "GatPoly"), gate_net)
    return shapes(cell, trans, "Activ")[0]


def ntap(net, x, height):
    metal = shapes(*pcell("ntap1", {"w": "1u", "l": f"{height}u"}, x, 0.0), "Metal1")[0]
    pad_up(net, metal.center().x, metal.top)


def side(letter):
    """Place one side's row; return its far end, its wells and its links."""
    names = SIDES[letter]
    sign = -1 if letter == "P" else 1
    size = lambda word: word.replace("CLOCK", names["clock"])
    x, wells, links = 0.5, [], []
    for index, item in enumerate(ROW):
        word, _, value = item.partition(" ")
        value = value.format(**names)
        if word == "gap":
            x += float(value)
        elif word in ("feed", "tie"):
            links.append((word, value, sign * x))
            x += GAP
        elif word == "well":
            inside = ROW[index + 1:ROW.index("end", index)]
            height = max(finger(size(name)) for name in inside if name in DEVICES)
            well = (value, sign * (x - 0.31))
        elif word == "end":
            wells.append((*well, sign * (x - GAP + 0.31), height))
        elif word == "ntap":
            ntap(value, sign * x - (1.0 if sign < 0 else 0.0), height)
            if value.startswith("BOOST"):
                stacks.append((value, sign * (x + 0.5)))
            x += 1.0 + GAP
        else:
            kind, *nets = DEVICES[word]
            nets = [net.format(**names) for net in nets]
            area = device(kind, size(word), nets, sign * x, sign < 0)
            if word == "BASE":
                stacks.append((nets[0], area.center().x))
            x += area.width() + GAP
    return x, wells, links


extent, wells, links = 0.0, [], []
for letter in SIDES:
    end, side_wells, side_links = side(letter)
    extent, wells, links = max(extent, end), wells + side_wells, links + side_links

# The two halves of the centre well are joined across the middle.
for net, x1, x2, height in wells:
    box("NWell", 0.0 if net == "AVDD" else x1, -0.31, x2, height + 0.31)

# ==============================================================================
# Tracks, stubs and feeds
# ==============================================================================

upper_y, lower_y = max(map(finger, SIZES)) + 1.0, -1.9
cap_y = upper_y + UPPER["BASE"] + 2.5
ring_y = lower_y - max(LOWER.values()) - 2.0
ring_x = max(extent, 3.6 + um(BOOST_CAP[0])) + 2.0


def generic(net):
    if net.startswith("TOP"):
        return "TOP"
    return net.split("_")[0] if net.startswith(("BOOST", "BASE", "VGATE", "PASS", "MID")) else net


def track_y(net, upper):
    return upper_y + UPPER[generic(net)] if upper else lower_y - LOWER[generic(net)]


def stub(x, y1, y2):
    box("Metal2", x - WIRE / 2, y1, x + WIRE / 2, y2)


# A feed joins a net's two tracks across the row. VSS feeds and ties go on
# down to the ring.
for word, net, x in links:
    low = high = track_y(net, False)
    lower_points.setdefault(net, []).append((x, low))
    if word == "feed":
        high = track_y(net, True)
        upper_points.setdefault(net, []).append((x, high))
    if net == "VSS":
        low = ring_y + 0.5
        via("Via1", x, low)
    stub(x, low - 0.145, high + 0.145)

for points, upper in ((upper_points, True), (lower_points, False)):
    for net, spots in points.items():
        y = track_y(net, upper)
        xs = [x for x, _ in spots] + [x for stack, x in stacks if stack == net and upper]
        box("Metal3", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
        for x, start in spots:
            stub(x, start, y + (0.145 if upper else -0.145))
            via("Via2", x, y)
        if net in PORTS:
            label("Metal3", net, sum(xs) / len(xs), y)

# ==============================================================================
# Boost capacitors
# ==============================================================================

cap_w, cap_l = um(BOOST_CAP[0]), um(BOOST_CAP[1])
assert all(4.5 < abs(x) < cap_w + 1.5 for net, x in stacks), "a plate tap misses its capacitor"
for sign in (-1, 1):
    pcell("cmim", {"w": BOOST_CAP[0], "l": BOOST_CAP[1]}, 3.0 if sign > 0 else -3.0 - cap_w, cap_y)
for net, x in stacks:
    y = track_y(net, True)
    if net.startswith("BOOST"):
        pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                            "vt1_columns": 2, "vt1_rows": 2}, x, y)
        box("TopMetal1", x - 1.05, y, x + 1.05, cap_y + 1.5)
    else:
        pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, x, y)
        box("Metal5", x - 0.5, y, x + 0.5, cap_y)

# ==============================================================================
# Substrate tie ring
# ==============================================================================

# The side strips stop 0.4 um short of the others, because contacts of
# abutting strips can land closer than Cnt.b. The Metal1 closes the ring.
ring_top = cap_y + cap_l + 2.0
ring_w, ring_h = 2 * ring_x, ring_top - ring_y - 1.8
for x, y, w, l in ((-ring_x, ring_y, ring_w, 1.0), (-ring_x, ring_top, ring_w, 1.0),
                   (-ring_x, ring_y + 1.4, 1.0, ring_h), (ring_x - 1.0, ring_y + 1.4, 1.0, ring_h)):
    pcell("ptap1", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x, y)
for x1, y1, x2, y2 in ((-ring_x, ring_y, ring_x, ring_y + 1.0), (-ring_x, ring_top, ring_x, ring_top + 1.0),
                       (-ring_x, ring_y, 1.0 - ring_x, ring_top), (ring_x - 1.0, ring_y, ring_x, ring_top)):
    box("Metal1", x1, y1, x2, y2)
label("Metal1", "VSS", 0.0, ring_y + 0.5)

layout.write(output)
