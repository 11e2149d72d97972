# birail_detector layout: one row of devices, a two-layer channel above it, CCOUPLE on top
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Channel  # noqa: E402

block = Block("birail_detector")
box, via_stack = block.box, block.via_stack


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

RING = 2.0

columns, wells, row_right = block.device_row(DEVICES)

# channel: a Metal2 track per net, Metal1 verticals from each terminal
channel = Channel(block, TRACKS)
channel.connect(columns, -RING)
track_y = channel.y

# CCOUPLE above the channel and xmp1, so the nx track stays short
cap_x = wells[0][0] - 4.0
cap_y = channel.top + 1.5
place("cmim", {"w": "6u", "l": "6u"}, cap_x, cap_y)

bottom_x = cap_x + 1.0
stack_y = track_y["V1P2"]
via_stack(bottom_x, stack_y, 2, 5)
box("metal5", bottom_x - 0.15, stack_y, bottom_x + 0.15, cap_y)
channel.reach("V1P2", bottom_x)

# the top plate leaves the MIM on TopMetal1 and comes down beside the bottom plate
island_x = cap_x + 6.6 + 1.2
island_y = cap_y + 3.0
box("topmetal1", cap_x + 4.0, island_y - 1.0, island_x + 1.0, island_y + 1.0)
block.top_via(island_x, island_y)
stack_y = track_y["nx"]
box("metal5", island_x - 0.15, stack_y, island_x + 0.15, island_y)
via_stack(island_x, stack_y, 2, 5)
channel.reach("nx", island_x)
channel.draw(PORTS)

# substrate-tie ring, four ptap1 strips joined on Metal1
strip = 0.78
ring_left = -RING - 1.0
ring_right = max(row_right, island_x) + 2.0
ring_bottom = -RING - strip / 2
ring_top = cap_y + 7.2 + 1.5
block.tie_ring(ring_left, ring_bottom, ring_right, ring_top, strip)
block.label("metal1", "VSS", ring_left + strip / 2, ring_bottom + strip / 2, port=True,
            pin=(ring_left + 0.14, ring_bottom + 0.14, ring_left + strip - 0.14, ring_bottom + strip - 0.14))

block.write(out)
