# ------------------------------------------------------------------------------
# nitsar_dac.py    Layout of one capacitor DAC side
# ------------------------------------------------------------------------------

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
GAP = 0.2           # more, each side, between tiles of two nets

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
TRACK_LAST = 3.3                 # inside a tile that stands back by GAP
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

# Each half of groups 6 and 7 takes whole columns in pairs mirrored through
# the array centre, from the edges in, and each half of group 5 takes half
# of two mirrored columns, so every half is point-symmetric about the centre
# and most tiles lie beside tiles of their own net. The two middle columns
# hold groups 1 to 4, L0 and the fixed dummy, with L0, the dummy and group 1
# in the four centre cells. The top-plate join runs over the top row, so
# every unit there gains the same coupling to its own bottom plate, and the
# top row holds the groups in binary proportion (8, 4, 2, 1 and 1 units of
# groups 7 to 3). Only the left half is listed, as columns from the bottom
# row up, and the right half is its mirror.
# L0 and one half of group 1 mirror onto the fixed dummy and the other half.
PARTNERS = {"B0": "VSS", "B2": "B1"}


def mirror(cell):
    return (ROWS - 1 - cell[0], COLUMNS - 1 - cell[1])


plan = [["B13"] * ROWS, ["B13"] * ROWS, ["B14"] * ROWS, ["B14"] * ROWS, ["B11"] * ROWS, ["B12"] * ROWS,
        ["B10"] * (ROWS // 2) + ["B9"] * (ROWS // 2),
        ["B8"] * 4 + ["B6"] * 2 + ["B4", "B2", "B0", "B3"] + ["B7"] * 4 + ["B5"] * 2]
nets = {}
for column, rows in enumerate(plan):
    for row, net in enumerate(rows):
        nets[row, column] = net
        nets[mirror((row, column))] = PARTNERS.get(net, net)
assert len(nets) == ROWS * COLUMNS

# ==============================================================================
# Units and tiles
# ==============================================================================

for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        pcell("cmim", {"w": UNIT, "l": UNIT}, left(column), bottom(row))

# Each active unit's bottom plate is widened to a tile of the whole pitch,
# which takes the fringe of the strap above it and shields the tracks below.
# Tiles of one net merge. Where the next tile in the row belongs to another
# net, each side stands back by GAP to cut the coupling between the nets.
# Gaps under a strap stay at the minimum, because the strap's fringe reaches
# the substrate through any wider gap and TOP gains capacitance to VSS.
def reach(cell, step, net):
    """Tile edge from the cell's centre line, towards a neighbour."""
    neighbour = nets.get((cell[0] + step[0], cell[1] + step[1]))
    pitch = PITCH_X if step[1] else PITCH_Y
    if neighbour == net:
        return pitch / 2
    return (pitch - TILE_SPACE) / 2 - (GAP if step[1] and neighbour else 0.0)


for (row, column), net in nets.items():
    x, y = centre_x(column), centre_y(row)
    box("Metal5", x - reach((row, column), (0, -1), net), y - reach((row, column), (-1, 0), net),
        x + reach((row, column), (0, 1), net), y + reach((row, column), (1, 0), net))

# ==============================================================================
# Tracks
# ==============================================================================

# Each run of one net's tiles in a column drops through a via stack at its
# lowest unit onto a Metal2 track of its own under the column, left or right
# of the strap. Long and short tracks take turns outwards from the strap, so
# no two long tracks run side by side.
drops = {}
for (row, column), net in sorted(nets.items()):
    if nets.get((row - 1, column)) != net:
        drops.setdefault((column, net), []).append(row)

slots = {}
for column in range(COLUMNS):
    ranked = sorted((net for place, net in drops if place == column),
                    key=lambda net: (-max(drops[column, net]), net))
    assert len(ranked) <= 2 * TRACKS_PER_SIDE, f"column {column} holds {len(ranked)} nets"
    per_side = (len(ranked) + 1) // 2
    pitch = (TRACK_LAST - TRACK_FIRST) / max(per_side - 1, 1)

    # two longest, two shortest, and so on, one of each pair a side
    order = []
    while ranked:
        order += ranked[:2] + ranked[2:][-2:][::-1]
        ranked = ranked[2:-2]
    for index, net in enumerate(order):
        offset = TRACK_FIRST + (index // 2) * pitch
        slots[column, net] = round(centre_x(column) + (offset if index % 2 else -offset), 2)

tops = {}
for (column, net), rows in drops.items():
    for row in rows:
        drop(slots[column, net], centre_y(row) + VIA_DROP)
    tops[column, net] = centre_y(max(rows)) + VIA_DROP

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
