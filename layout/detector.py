# birail_detector layout: one row of devices, a two-layer channel above it, CCOUPLE on top
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

block = Block("birail_detector")
box, extent, via_stack = block.box, block.extent, block.via_stack


def place(pcell, params, x, y):
    return block.place((pcell, params), x, y)


# devices in row order: name, kind, w, l, drain, gate, source; a well starts with its tie
DEVICES = [
    ("xmn1", "nmos", "0.5u", "0.5u", "inb", "V0P6", "VSS"),
    ("xmn2", "nmos", "0.5u", "0.5u", "nz", "inb", "VSS"),
    ("xmn3", "nmos", "1u", "0.5u", "ny", "V0P6", "VSS"),
    ("xmn6", "nmos", "0.15u", "0.13u", "okb", "nz", "VSS"),
    ("xmn7", "nmos", "0.3u", "0.13u", "DET_OK", "okb", "VSS"),
    ("xmpg", "nmos", "0.3u", "1u", "V1P2", "ny", "nx"),
    ("well", "nx"),
    ("xmp1", "pmos", "0.15u", "1u", "inb", "V0P6", "nx"),
    ("well", "V1P2"),
    ("xmp4", "pmos", "0.3u", "2u", "ny_split", "V0P6", "V1P2"),
    ("xmp2", "pmos", "0.3u", "2u", "ny", "nz", "ny_split"),
    ("xmp5", "pmos", "0.15u", "5u", "nz_split", "inb", "V1P2"),
    ("xmp3", "pmos", "0.15u", "5u", "nz", "ny", "nz_split"),
    ("xmp6", "pmos", "0.3u", "0.13u", "okb", "nz", "V1P2"),
    ("xmp7", "pmos", "0.6u", "0.13u", "DET_OK", "okb", "V1P2"),
    ("tap", "V1P2"),
]

TRACKS = ["V1P2", "nx", "ny", "V0P6", "nz", "inb", "okb", "DET_OK", "ny_split", "nz_split"]
PORTS = ["V1P2", "V0P6", "VSS", "DET_OK"]

PITCH = 0.65
REGION_GAP = 3.0
WELL_MARGIN = 0.31
CHANNEL = 2.6
TRACK_PITCH = 0.7
RING = 2.0

columns = []
wells = []
x = 0.0

# device row
for entry in DEVICES:
    if len(entry) == 2:
        kind, net = entry
        if kind == "well":
            x += REGION_GAP
            wells.append([x, x + 1.0])
        else:
            x += 0.5
            wells[-1][1] = x + 1.0
        place("ntap1", {"w": "1u", "l": "1u"}, x, 0.0)
        columns.append((x + 0.5, 0.5, net))
        x += 1.0 + 1.0
        continue

    name, kind, width, length, drain, gate, source = entry
    device = place(kind, {"w": width, "l": length, "ng": "1"}, x, 0.0)
    metal = sorted(extent(device, "metal1"), key=lambda b: b.left)
    poly = extent(device, "poly")[0]
    active_top = max(b.top for b in extent(device, "activ"))
    left, right = metal[0], metal[-1]
    source_x = x + left.center().x
    drain_x = x + right.center().x
    gate_x = drain_x + PITCH

    # gate taken up and over the drain to a contact of its own column
    jog = active_top + 0.25
    box("poly", x + poly.left, poly.top, x + poly.right, jog + 0.3)
    box("poly", x + poly.left, jog, gate_x + 0.15, jog + 0.3)
    box("cont", gate_x - 0.08, jog + 0.07, gate_x + 0.08, jog + 0.23)
    box("metal1", gate_x - 0.1, jog + 0.02, gate_x + 0.1, jog + 0.28)

    columns.append((source_x, left.bottom, source))
    columns.append((drain_x, right.bottom, drain))
    columns.append((gate_x, jog + 0.02, gate))
    if kind == "pmos":
        wells[-1][1] = max(wells[-1][1], x + max(b.right for b in extent(device, "activ")))
    x = gate_x + 0.5

row_right = x

# n-wells: xmp1 alone in the first, the other PMOS in the second
for well_left, well_right in wells:
    box("nwell", well_left - WELL_MARGIN, -WELL_MARGIN, well_right + WELL_MARGIN, 1.0 + WELL_MARGIN)

# channel: a Metal2 track per net, Metal1 verticals from each terminal
track_y = {net: CHANNEL + i * TRACK_PITCH for i, net in enumerate(TRACKS)}
track_span = {net: [None, None] for net in TRACKS}
for column_x, column_y, net in columns:
    if net == "VSS":
        # sources on VSS go straight down into the substrate-tie ring
        box("metal1", column_x - 0.1, -RING, column_x + 0.1, column_y + 0.1)
        continue
    y = track_y[net]
    box("metal1", column_x - 0.1, column_y, column_x + 0.1, y + 0.145)
    box("metal1", column_x - 0.145, y - 0.145, column_x + 0.145, y + 0.145)
    box("via1", column_x - 0.095, y - 0.095, column_x + 0.095, y + 0.095)
    span = track_span[net]
    span[0] = column_x if span[0] is None else min(span[0], column_x)
    span[1] = column_x if span[1] is None else max(span[1], column_x)

# CCOUPLE above the channel and xmp1, so the nx track stays short
channel_top = CHANNEL + len(TRACKS) * TRACK_PITCH
cap_x = wells[0][0] - 4.0
cap_y = channel_top + 1.5
place("cmim", {"w": "6u", "l": "6u"}, cap_x, cap_y)

bottom_x = cap_x + 1.0
stack_y = track_y["V1P2"]
via_stack(bottom_x, stack_y, 2, 5)
box("metal5", bottom_x - 0.15, stack_y, bottom_x + 0.15, cap_y)
track_span["V1P2"][1] = max(track_span["V1P2"][1], bottom_x)

# the top plate leaves the MIM on TopMetal1 and comes down beside the bottom plate
island_x = cap_x + 6.6 + 1.2
island_y = cap_y + 3.0
box("topmetal1", cap_x + 4.0, island_y - 1.0, island_x + 1.0, island_y + 1.0)
box("topvia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
box("metal5", island_x - 0.4, island_y - 0.4, island_x + 0.4, island_y + 0.4)
stack_y = track_y["nx"]
box("metal5", island_x - 0.15, stack_y, island_x + 0.15, island_y)
via_stack(island_x, stack_y, 2, 5)
track_span["nx"][1] = max(track_span["nx"][1], island_x)

for net, (span_left, span_right) in track_span.items():
    if span_left is None:
        continue
    y = track_y[net]
    box("metal2", span_left - 0.2, y - 0.15, span_right + 0.2, y + 0.15)
    block.label("metal2", net, span_left + 0.1, y, port=net in PORTS,
                pin=(span_left - 0.2, y - 0.15, span_left + 0.4, y + 0.15))

# substrate-tie ring, four ptap1 strips joined on Metal1
strip = 0.78
ring_left = -RING - 1.0
ring_right = max(row_right, island_x) + 2.0
ring_bottom = -RING - strip / 2
ring_top = cap_y + 7.2 + 1.5
place("ptap1", {"w": f"{ring_right - ring_left:.2f}u", "l": f"{strip}u"}, ring_left, ring_bottom)
place("ptap1", {"w": f"{ring_right - ring_left:.2f}u", "l": f"{strip}u"}, ring_left, ring_top)
side = ring_top - ring_bottom - 2 * strip - 1.2
place("ptap1", {"w": f"{strip}u", "l": f"{side:.2f}u"}, ring_left, ring_bottom + strip + 0.6)
place("ptap1", {"w": f"{strip}u", "l": f"{side:.2f}u"}, ring_right - strip, ring_bottom + strip + 0.6)
box("metal1", ring_left + 0.14, ring_bottom + 0.14, ring_left + strip - 0.14, ring_top + strip - 0.14)
box("metal1", ring_right - strip + 0.14, ring_bottom + 0.14, ring_right - 0.14, ring_top + strip - 0.14)
block.label("metal1", "VSS", ring_left + strip / 2, ring_bottom + strip / 2, port=True,
            pin=(ring_left + 0.14, ring_bottom + 0.14, ring_left + strip - 0.14, ring_bottom + strip - 0.14))

block.write(out)
