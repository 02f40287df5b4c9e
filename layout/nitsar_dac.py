# ------------------------------------------------------------------------------
# nitsar_dac.py    Layout of one capacitor DAC side
# ------------------------------------------------------------------------------

import math

import klayout.db as db

# ==============================================================================
# Array
# ==============================================================================

UNIT = "2.3u"       # cap_cmim, as in circuit/nitsar_dac.spice
SIDE = 2.3
ROWS = COLUMNS = 16
GROUPS = 7
PITCH_X = 8.0       # room for five tracks each side of a strap
PITCH_Y = 4.0
ENCLOSURE = 0.6     # Metal5 of the PCell around the MIM
TILE_SPACE = 0.24   # Mn.e between wide Metal5

# TopMetal1 straps and patches are drawn at the minimum width and space.
STRAP = 1.64
TM_SPACE = 1.64
VMIM_OVER = 0.52    # PCell's TopMetal1 patch, from the MIM edge
TV1 = 0.42
TV1_METAL5 = 0.1
TV1_TOP = 0.42

# Metal2 tracks under the tiles and Metal3 buses at the driver edge. Tracks
# and buses keep to low metal and wide spaces to hold down the load that
# they add to the drivers.
TRACK = 0.26
BUS_PITCH = 1.0
PAD = 0.4
TRACKS_PER_SIDE = 5
TRACK_FIRST = STRAP / 2 + 0.48   # from the column centre, clear of the strap
TRACK_LAST = 3.6
VIA_DROP = -1.0                  # Via4 height from the MIM centre
VIA = 0.19
ENDCAP = 0.05
BUS_TOP = -6.0
PIN = 0.3

LAYERS = {"Metal1": 8, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66,
          "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
LABEL = 25

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("nitsar_dac")


def box(layer, x1, y1, x2, y2):
    index = layout.layer(LAYERS[layer], 0)
    top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y, size=VIA):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def drop(x, y):
    """Via stack from a Metal5 plate down to a Metal2 track."""
    for cut, pad in (("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", None)):
        via(cut, x, y)
        if pad:
            box(pad, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer], LABEL)).insert(db.DText(text, x, y))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def left(column):
    return column * PITCH_X


def bottom(row):
    return row * PITCH_Y


def centre_x(column):
    return left(column) + SIDE / 2


def centre_y(row):
    return bottom(row) + SIDE / 2


# ==============================================================================
# Placement
# ==============================================================================

# Cells are taken in pairs mirrored through the array centre, and each group
# takes its A half from one cell of each of its pairs and its B half from
# the mirror, so the two halves share the centre as their centroid. Of each
# pair, A takes the cell that keeps its own centroid nearest the centre.
middle = (ROWS - 1) / 2


def mirror(cell):
    return (ROWS - 1 - cell[0], COLUMNS - 1 - cell[1])


# The top-plate join runs over the top row, so every unit there gains the
# same coupling to its own bottom plate. The top row therefore holds the
# groups in binary proportion, by a ruler pattern (group 7 in every second
# cell, group 6 in every fourth and so on), with its mirrors in the bottom
# row, and no group's weight moves against the others by more than half a
# unit's share.
edge_pairs = {group: [] for group in range(1, GROUPS + 1)}
for column in range(COLUMNS):
    group = GROUPS - ((column + 1) & -(column + 1)).bit_length() + 1
    edge_pairs[group].append(((ROWS - 1, column), mirror((ROWS - 1, column))))

# The other rows are filled from the centre out, L0 and the fixed dummy
# first, then group 1 and the larger groups.
order = sorted(((row, column) for row in range(1, ROWS - 1) for column in range(COLUMNS)),
               key=lambda cell: (math.hypot(cell[0] - middle, cell[1] - middle),
                                 math.atan2(cell[0] - middle, cell[1] - middle)))
pairs, taken = [], set()
for cell in order:
    if cell not in taken:
        taken |= {cell, mirror(cell)}
        pairs.append((cell, mirror(cell)))

nets = {pairs[0][0]: "B0", pairs[0][1]: "VSS", pairs[1][0]: "B1", pairs[1][1]: "B2"}
start = 2
for group in range(2, GROUPS + 1):
    count = 2 ** (group - 1) - len(edge_pairs[group])
    drift = [0.0, 0.0]
    for a, b in edge_pairs[group] + pairs[start:start + count]:
        spread = lambda cell: (drift[0] + cell[0] - middle) ** 2 + (drift[1] + cell[1] - middle) ** 2
        if spread(b) < spread(a):
            a, b = b, a
        drift = [drift[0] + a[0] - middle, drift[1] + a[1] - middle]
        nets[a], nets[b] = f"B{2 * group - 1}", f"B{2 * group}"
    start += count
assert len(nets) == ROWS * COLUMNS

# ==============================================================================
# Units and tiles
# ==============================================================================

for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        pcell("cmim", {"w": UNIT, "l": UNIT}, left(column), bottom(row))

# Each active unit's bottom plate is widened to a tile of the whole pitch,
# which takes the fringe of the strap above it and shields the tracks below.
for row, column in nets:
    box("Metal5", centre_x(column) - (PITCH_X - TILE_SPACE) / 2, centre_y(row) - (PITCH_Y - TILE_SPACE) / 2,
        centre_x(column) + (PITCH_X - TILE_SPACE) / 2, centre_y(row) + (PITCH_Y - TILE_SPACE) / 2)

# ==============================================================================
# Tracks
# ==============================================================================

# Each column carries its own nets on Metal2 tracks under its tiles, left
# and right of the strap, and each unit drops a via stack onto its track. The
# fixed dummy's net takes the innermost place, which lies under the bottom
# dummy.
slots = {}
for column in range(COLUMNS):
    present = sorted({nets[row, column] for row in range(ROWS)}, key=lambda net: (net != "VSS", len(net), net))
    assert len(present) <= 2 * TRACKS_PER_SIDE, f"column {column} holds {len(present)} nets"
    per_side = (len(present) + 1) // 2
    pitch = (TRACK_LAST - TRACK_FIRST) / max(per_side - 1, 1)
    for index, net in enumerate(present):
        offset = TRACK_FIRST + (index // 2) * pitch
        slots[column, net] = round(centre_x(column) + (offset if index % 2 else -offset), 2)

tops = {}
for (row, column), net in nets.items():
    x, y = slots[column, net], centre_y(row) + VIA_DROP
    drop(x, y)
    tops[column, net] = max(tops.get((column, net), y), y)

# ==============================================================================
# Top plate
# ==============================================================================

# A strap covers each column's units. The straps join over the top half of
# the top row, and one exit runs up between two dummies to the pin. Vias of
# the top row sit below the join, so no track runs under TOP.
join_top = centre_y(ROWS - 1) + SIDE / 2
join_bottom = join_top - STRAP
strap_bottom = bottom(-1) + SIDE - VMIM_OVER + TM_SPACE
assert join_bottom > centre_y(ROWS - 1) + VIA_DROP + VIA / 2 + 0.3, "a top-row via lies under the join"
assert strap_bottom > bottom(0) - (PITCH_Y - SIDE - TILE_SPACE) / 2, "a strap leaves its bottom tile"
for column in range(COLUMNS):
    box("TopMetal1", centre_x(column) - STRAP / 2, strap_bottom, centre_x(column) + STRAP / 2, join_top)
box("TopMetal1", centre_x(0) - STRAP / 2, join_bottom, centre_x(COLUMNS - 1) + STRAP / 2, join_top)
exit_x = (centre_x(COLUMNS // 2 - 1) + centre_x(COLUMNS // 2)) / 2

# ==============================================================================
# Dummy ring
# ==============================================================================

# A dummy's top plate goes up to TopMetal1 through the PCell's Vmim and back
# down to its own bottom plate through a TopVia1 beside the MIM, on the side
# away from the array.
def tie_top_plate(row, column):
    x0, y0 = left(column), bottom(row)
    low, high = VMIM_OVER, SIDE - VMIM_OVER
    reach = ENCLOSURE + TV1 + TV1_TOP
    if column in (-1, COLUMNS):
        outward = -1 if column < 0 else 1
        edge = x0 + (0.0 if outward < 0 else SIDE)
        via_x = edge + outward * (ENCLOSURE + TV1 / 2)
        box("TopMetal1", x0 + (low if outward > 0 else high), y0 + SIDE / 2 - STRAP / 2,
            edge + outward * reach, y0 + SIDE / 2 + STRAP / 2)
        box("Metal5", edge, y0 + SIDE / 2 - TV1 / 2 - TV1_METAL5,
            via_x + outward * (TV1 / 2 + TV1_METAL5), y0 + SIDE / 2 + TV1 / 2 + TV1_METAL5)
        via("TopVia1", via_x, y0 + SIDE / 2, TV1)
    else:
        outward = -1 if row < 0 else 1
        edge = y0 + (0.0 if outward < 0 else SIDE)
        via_y = edge + outward * (ENCLOSURE + TV1 / 2)
        box("TopMetal1", x0 + SIDE / 2 - STRAP / 2, y0 + (low if outward > 0 else high),
            x0 + SIDE / 2 + STRAP / 2, edge + outward * reach)
        box("Metal5", x0 + SIDE / 2 - TV1 / 2 - TV1_METAL5, edge,
            x0 + SIDE / 2 + TV1 / 2 + TV1_METAL5, via_y + outward * (TV1 / 2 + TV1_METAL5))
        via("TopVia1", x0 + SIDE / 2, via_y, TV1)


ring = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)
        if row in (-1, ROWS) or column in (-1, COLUMNS)]
for row, column in ring:
    tie_top_plate(row, column)

# Bottom plates of the ring: Metal5 bridges down the sides and along the
# bottom row, and a Metal4 rail under the top row, which the exit crosses.
for row in range(-1, ROWS):
    for column in (-1, COLUMNS):
        box("Metal5", centre_x(column) - 0.5, bottom(row) + SIDE, centre_x(column) + 0.5, bottom(row + 1))
for column in range(-1, COLUMNS):
    box("Metal5", left(column) + SIDE, centre_y(-1) - 0.5, left(column + 1), centre_y(-1) + 0.5)
rail_y = bottom(ROWS) + SIDE + ENCLOSURE / 2
box("Metal4", centre_x(-1) - 0.2, rail_y - 0.15, centre_x(COLUMNS) + 0.2, rail_y + 0.15)
for column in range(-1, COLUMNS + 1):
    via("Via4", centre_x(column), rail_y)

# ==============================================================================
# Bottom-plate buses and pins
# ==============================================================================

# One Metal3 bus a net below the array, B0 nearest, and one Metal4 pin
# below column k for Bk. The fixed dummy's track ends on the bottom dummy.
bottom_nets = [f"B{index}" for index in range(2 * GROUPS + 1)]
bus_y = {net: BUS_TOP - index * BUS_PITCH for index, net in enumerate(bottom_nets)}
reach = VIA / 2 + ENDCAP
for (column, net), x in slots.items():
    if net == "VSS":
        end = centre_y(-1)
        drop(x, end)
    else:
        end = bus_y[net]
        via("Via2", x, end)
    box("Metal2", x - TRACK / 2, end - reach, x + TRACK / 2, tops[column, net] + reach)

pin_bottom = BUS_TOP - len(bottom_nets) * BUS_PITCH - 1.5
for index, net in enumerate(bottom_nets):
    y, pin_x = bus_y[net], centre_x(index)
    xs = [x for (column, name), x in slots.items() if name == net] + [pin_x]
    box("Metal3", min(xs) - reach, y - TRACK / 2, max(xs) + reach, y + TRACK / 2)
    via("Via3", pin_x, y)
    box("Metal4", pin_x - PIN / 2, pin_bottom, pin_x + PIN / 2, y + reach)
    label("Metal4", net, pin_x, pin_bottom + 0.3)

# ==============================================================================
# Substrate tie ring
# ==============================================================================

ring_left = left(-1) - ENCLOSURE - 3.0
ring_right = left(COLUMNS) + SIDE + ENCLOSURE + 3.0
ring_bottom = pin_bottom
ring_top = bottom(ROWS) + SIDE + ENCLOSURE + TV1 + TV1_TOP + 1.5

# The ring's VSS reaches the dummies through a via stack beside each corner.
for row in (-1, ROWS):
    for column in (-1, COLUMNS):
        outward = -1 if column < 0 else 1
        edge = left(column) + (0.0 if outward < 0 else SIDE)
        x = edge + outward * 1.8
        box("Metal5", edge, centre_y(row) - 0.3, x + outward * 0.35, centre_y(row) + 0.3)
        pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
              x, centre_y(row))
        wall = ring_left + 1.0 if outward < 0 else ring_right - 1.0
        box("Metal1", x, centre_y(row) - 0.3, wall, centre_y(row) + 0.3)

# The side strips stop 0.4 um short of the others, because contacts of
# abutting strips can land closer than Cnt.b. The Metal1 closes the ring.
ring_w, ring_h = ring_right - ring_left, ring_top - ring_bottom + 1.0
for x, y, w, l in ((ring_left, ring_bottom, ring_w, 1.0), (ring_left, ring_top, ring_w, 1.0),
                   (ring_left, ring_bottom + 1.4, 1.0, ring_h - 2.8),
                   (ring_right - 1.0, ring_bottom + 1.4, 1.0, ring_h - 2.8)):
    pcell("ptap1", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x, y)
for x1, y1, x2, y2 in ((ring_left, ring_bottom, ring_right, ring_bottom + 1.0),
                       (ring_left, ring_top, ring_right, ring_top + 1.0),
                       (ring_left, ring_bottom, ring_left + 1.0, ring_top + 1.0),
                       (ring_right - 1.0, ring_bottom, ring_right, ring_top + 1.0)):
    box("Metal1", x1, y1, x2, y2)
label("Metal1", "VSS", ring_left + 0.5, (ring_bottom + ring_top) / 2)

# ==============================================================================
# Top-plate pin
# ==============================================================================

# TOP leaves over the ring on the edge that faces the switch and comparator.
box("TopMetal1", exit_x - STRAP / 2, join_bottom, exit_x + STRAP / 2, ring_top + 1.0)
label("TopMetal1", "TOP", exit_x, ring_top + 0.5)

layout.write(output)
