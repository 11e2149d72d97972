# birail_deglitch layout: resistor array under the two MIMs, one device row with its channel below
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Channel  # noqa: E402

block = Block("birail_deglitch")

# MV: its six stacks on one strip of diffusion, every other one reversed, so that the twelve
# devices match and their inner nodes need no tracks
MV = ["lostb", "mva", "VSS", "mvb", "lostb", "mvc", "VSS", "mvd", "lostb", "mve", "VSS", "mvf", "lostb"]
INNER = set(MV) - {"lostb", "VSS"}

# devices in row order: name, kind, w, l, drain, gate, source; the well starts with its tie
DEVICES = [
    ("xsn1", "nmos", "0.3u", "0.13u", "sn", "cf", "VSS"),
    ("xsn2", "nmos", "0.3u", "0.13u", "sb", "cf", "sn"),
    ("xsn3", "nmos", "0.15u", "0.13u", "sn", "sb", "V1P2"),
    ("xclamp", "nmos", "1u", "0.13u", "cf", "readyb", "VSS"),
    ("xrin", "nmos", "0.3u", "0.13u", "readyb", "ARM", "VSS"),
    ("xgn1", "nmos", "1u", "0.13u", "BOD_OK", "readyb", "VSS"),
    ("xgn2", "nmos", "0.3u", "0.13u", "BOD_OK", "sb", "VSS"),
    ("xclampv", "nmos", "1u", "0.13u", "cf", "lost", "VSS"),
    ("xlon", "nmos", "0.3u", "0.13u", "lost", "lostm", "VSS"),
    ("xlin", "nmos", "0.6u", "0.13u", "lostm", "lostb", "VSS"),
    ("chain", "nmos", "0.9u", "0.13u", "V0P6", MV),
    ("well", "V1P2"),
    ("xsp1", "pmos", "0.5u", "0.5u", "sp", "cf", "V1P2"),
    ("xsp2", "pmos", "0.5u", "0.5u", "sb", "cf", "sp"),
    ("xsp3", "pmos", "0.3u", "0.5u", "sp", "sb", "VSS"),
    ("xrip", "pmos", "0.6u", "0.13u", "readyb", "ARM", "V1P2"),
    ("xgp1", "pmos", "0.6u", "0.13u", "gp", "readyb", "V1P2"),
    ("xgp2", "pmos", "0.6u", "0.13u", "BOD_OK", "sb", "gp"),
    ("xlip", "pmos", "0.15u", "0.5u", "lostm", "lostb", "V1P2"),
    ("xlop", "pmos", "0.6u", "0.13u", "lost", "lostm", "V1P2"),
    ("xmpl", "pmos", "1u", "4u", "lostb", "VBP", "V1P2"),
    ("tap", "V1P2"),
]

# cf and ARM on the top tracks, so that their drops from the array cross no other track. V0P6's
# track lines up with the macro's gap between the detector and the divider, where it leaves.
TRACKS = ["V1P2", "sn", "sp", "sb", "gp", "readyb", "lostm", "lost", "V0P6", "lostb", "VBP", "BOD_OK", "ARM", "cf"]
PORTS = ["V1P2", "BOD_OK", "ARM", "V0P6", "VBP"]

RING = 2.0

# resistor array: 10 segments for each filter resistor, 5 for the READY delay
# The pitch keeps neighbouring SalBlock 0.42 um apart (Sal.b). Abutted segments fail too, because
# their implants and EXTBlock leave notches.
SEGMENT_PITCH = 1.32
FILTER_SEGMENT = 38.6
DELAY_SEGMENT = 40.0
FILTER_COUNT = 40
DELAY_COUNT = 5
ARRAY_Y = 12.5

# MIMs: CF over the filter resistors, CDLY beside it on the same Metal5 plate
CF_SIDE = 36.5
CDLY_SIDE = 16.0
# CF's TopMetal1 overhangs its MIM slightly, so the gap is wider than TopMetal1 spacing asks
CAP_GAP = 2.0
CAP_Y = 14.4
# top-plate islands sit over the array heads, below the Metal5 sheet
ISLAND_Y = ARRAY_Y + 0.5

columns, _, _ = block.device_row(DEVICES)
columns = [column for column in columns if column[2] not in INNER]

# resistor array: straight segments, joined head to head in Metal1
def segment_x(k):
    return k * SEGMENT_PITCH


def head(k, end):
    """Centre of segment k's contact head; end is 'bottom' or 'top'."""
    length = FILTER_SEGMENT if k < FILTER_COUNT else DELAY_SEGMENT
    y = ARRAY_Y - 0.28 if end == "bottom" else ARRAY_Y + length + 0.28
    return segment_x(k) + 0.25, y


for k in range(FILTER_COUNT + DELAY_COUNT):
    length = FILTER_SEGMENT if k < FILTER_COUNT else DELAY_SEGMENT
    block.place(("rhigh", {"w": "0.5u", "l": f"{length}u"}), segment_x(k), ARRAY_Y)


def join(k, end):
    x0, y = head(k, end)
    x1, _ = head(k + 1, end)
    block.box("metal1", x0 - 0.23, y - 0.13, x1 + 0.23, y + 0.13)


# filter: IN enters at the bottom of segment 0, cf leaves at the bottom of segment 39
for k in range(FILTER_COUNT - 1):
    join(k, "top" if k % 2 == 0 else "bottom")
# READY delay: READY at the top of segment 40, ARM at the bottom of segment 44
for k in range(FILTER_COUNT, FILTER_COUNT + DELAY_COUNT - 1):
    join(k, "bottom" if (k - FILTER_COUNT) % 2 == 0 else "top")

for index, net in enumerate(("r1", "r2", "r3")):
    k = 10 * (index + 1) - 1
    x_joint = (head(k, "bottom")[0] + head(k + 1, "bottom")[0]) / 2
    block.label("metal1", net, x_joint, head(k, "bottom")[1])

# channel: a Metal2 track per net, Metal1 verticals from each terminal
channel = Channel(block, TRACKS)
channel.connect(columns, -RING)
track_y = channel.y

# V0P6 out to the left edge
channel.reach("V0P6", 0.0)

# VBP leaves upwards near the block's right edge, clear of the comparator above it in the macro
channel.reach("VBP", 56.48)

# array ends that drop onto the channel
for k, net in ((FILTER_COUNT - 1, "cf"), (FILTER_COUNT + DELAY_COUNT - 1, "ARM")):
    drop_x, drop_y = head(k, "bottom")
    block.box("metal1", drop_x - 0.1, track_y[net], drop_x + 0.1, drop_y)
    channel.pad(drop_x, net)

# MIMs, bottom plates on one Metal5 sheet tied to VSS
cap_y = CAP_Y
cf_x = 0.0
cdly_x = cf_x + CF_SIDE + CAP_GAP
block.place(("cmim", {"w": f"{CF_SIDE}u", "l": f"{CF_SIDE}u"}), cf_x, cap_y)
block.place(("cmim", {"w": f"{CDLY_SIDE}u", "l": f"{CDLY_SIDE}u"}), cdly_x, cap_y)
block.box("metal5", cf_x + CF_SIDE, cap_y - 0.6, cdly_x, cap_y + CDLY_SIDE + 0.6)

# top plates leave on TopMetal1 and come down to their tracks below the sheet
for net, cap_x, side in (("cf", cf_x, CF_SIDE), ("ARM", cdly_x, CDLY_SIDE)):
    island_x = cap_x + side / 2
    block.box("topmetal1", island_x - 1.0, ISLAND_Y - 1.0, island_x + 1.0, cap_y + 3.0)
    block.top_via(island_x, ISLAND_Y)
    y = track_y[net]
    block.box("metal5", island_x - 0.15, y, island_x + 0.15, ISLAND_Y)
    block.via_stack(island_x, y, 2, 5)
    channel.reach(net, island_x)

channel.draw(PORTS)

# substrate-tie ring, four ptap1 strips joined on Metal1
strip = 0.78
ring_left = -RING
ring_right = max(segment_x(FILTER_COUNT + DELAY_COUNT - 1) + 0.7, cdly_x + CDLY_SIDE + 0.6) + 2.0
ring_bottom = -RING - strip / 2
ring_top = ARRAY_Y + DELAY_SEGMENT + 0.61 + 1.0
block.tie_ring(ring_left, ring_bottom, ring_right, ring_top, strip)
block.label("metal1", "VSS", ring_left + strip / 2, ring_bottom + strip / 2, port=True,
            pin=(ring_left + 0.14, ring_bottom + 0.14, ring_left + strip - 0.14, ring_bottom + strip - 0.14))

# Metal5 sheet to the left ring
ring_x = ring_left + strip / 2
sheet_y = cap_y + CF_SIDE / 2
block.box("metal5", ring_x - 0.2, sheet_y - 1.0, cf_x - 0.6, sheet_y + 1.0)
block.via_stack(ring_x, sheet_y, 1, 5)

# IN from the left edge, READY from the top edge, both on Metal2
in_x, in_y = head(0, "bottom")
block.box("via1", in_x - 0.095, in_y - 0.095, in_x + 0.095, in_y + 0.095)
block.hwire("metal2", ring_left, in_x, in_y, 0.3)
block.label("metal2", "IN", ring_left + 0.2, in_y, port=True,
            pin=(ring_left - 0.15, in_y - 0.15, ring_left + 0.45, in_y + 0.15))

ready_x, ready_y = head(FILTER_COUNT, "top")
block.box("via1", ready_x - 0.095, ready_y - 0.095, ready_x + 0.095, ready_y + 0.095)
block.vwire("metal2", ready_x, ready_y, ring_top + strip, 0.3)
block.label("metal2", "READY", ready_x, ring_top + strip - 0.1, port=True,
            pin=(ready_x - 0.15, ring_top + strip - 0.45, ready_x + 0.15, ring_top + strip + 0.15))

block.write(out)
