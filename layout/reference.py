# birail_reference layout: rhigh array under CBP on the left, metal3 trunks, four device rows on the right
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

block = Block("birail_reference")

M1 = 0.16
TRACK_PITCH = 0.7
GATE_DROP = 0.55
FIRST_TRACK = 1.2
GAP = 0.6


def via12(x, y):
    block.box("metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    block.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Row:
    """Devices left to right on one baseline; every terminal leaves downwards to the channel below."""

    def __init__(self, x, y):
        self.x, self.y = x, y
        self.terminals = []
        self.pmos = []
        self.top = y

    def device(self, kind, w, l, left, gate, right):
        x, y = self.x, self.y
        cell = block.place((kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}), x, y)
        metal = sorted(block.extent(cell, "metal1"), key=lambda b: b.left)
        poly = block.extent(cell, "poly")[0]
        active = block.extent(cell, "activ")[0]
        left_x, right_x = x + metal[0].center().x, x + metal[-1].center().x
        bottom = y + metal[0].bottom
        pad_y = y - GATE_DROP

        # long gates are contacted under their middle, short ones to the right of the drain
        gate_left, gate_right = x + poly.left, x + poly.right
        block.box("poly", gate_left, pad_y - 0.16, gate_right, y + poly.bottom)
        if l >= 0.5:
            gate_x = (gate_left + gate_right) / 2
            end = x + active.right
        else:
            gate_x = right_x + 0.5
            block.box("poly", gate_left, pad_y - 0.16, gate_x + 0.15, pad_y + 0.16)
            end = gate_x + 0.3
        block.poly_contact(gate_x, pad_y)

        self.terminals += [(left_x, bottom, left), (gate_x, pad_y, gate), (right_x, bottom, right)]
        if kind == "pmos":
            self.pmos.append((x + active.left, x + active.right, w))
        self.top = max(self.top, y + active.top)
        self.x = end + GAP
        return cell

    def tap(self, net):
        block.place(("ntap1", {"w": "1u", "l": "1u"}), self.x, self.y)
        self.terminals.append((self.x + 0.5, self.y + 0.03, net))
        self.tap_left = min(self.x, getattr(self, "tap_left", self.x))
        self.tap_right = self.x + 1.0
        self.x += 1.0 + GAP

    def well(self):
        """One n-well and one implant over the row's PMOS, since their gaps are narrower than pSD spacing."""
        left = min(a for a, b, w in self.pmos)
        well_left = min(left - 0.31, getattr(self, "tap_left", left) - 0.24)
        right = max(b for a, b, w in self.pmos)
        height = max(max(w, 0.3) for a, b, w in self.pmos)
        block.box("psd", left - 0.18, self.y - 0.3, right + 0.18, self.y + height + 0.3)
        well_right = max(right + 0.31, getattr(self, "tap_right", right) + 0.24)
        block.box("nwell", well_left, self.y - 0.31, well_right, self.y + max(height, 1.0) + 0.31)
        self.top = max(self.top, self.y + max(height, 1.0) + 0.31)


# ring and resistor array
RING_LEFT, RING_BOTTOM = -1.6, -1.2
STRIP = 0.78
SEGMENTS = 24
# Twelve segments a resistor on the 5 nm grid. The outer segment of each takes the remainder of
# 317 um and stands a little further off, since its salicide block must clear the next head.
SEGMENT_L = 26.415
LAST_L = 317.0 - 11 * SEGMENT_L
SEGMENT_PITCH = 0.7
OUTER_PITCH = 1.35
RES_Y = 1.0

segment_l = [LAST_L if k in (0, SEGMENTS - 1) else SEGMENT_L for k in range(SEGMENTS)]
segment_x = [0.0]
for k in range(1, SEGMENTS):
    pitch = OUTER_PITCH if k in (1, SEGMENTS - 1) else SEGMENT_PITCH
    segment_x.append(segment_x[-1] + pitch)

# trunks, left to right
TRUNKS = ["V1P2", "VBP", "SENSE", "VC", "VBN", "ND", "PD2"]
TRUNK_X0 = segment_x[-1] + 1.0
trunk_x = {net: TRUNK_X0 + k * TRACK_PITCH for k, net in enumerate(TRUNKS)}
ROW_X = TRUNK_X0 + len(TRUNKS) * TRACK_PITCH + 0.6

# channels: tracks from the bottom up, each below its row
CHANNELS = {
    "A": ["NR", "ND", "VBN"],
    "B": ["V1P2", "VBP", "VC", "SENSE"],
    "C": ["SENSE", "PD1", "VBN", "PD2", "VC", "ND", "VBP"],
    "D": ["PD2", "VBN", "VSS", "VBP", "NRDY", "SENSE", "READY", "V1P2"],
}
track_y = {}

# channel A starts on the resistor heads, so NR runs straight from R1 to the pair
for k, net in enumerate(CHANNELS["A"]):
    track_y[("A", net)] = RES_Y - 0.28 + k * TRACK_PITCH
ROW_A_Y = track_y[("A", "VBN")] + FIRST_TRACK

rows = {}

# matched NMOS pair: dummy, B, B, A, B, B, dummy
row = rows["A"] = Row(ROW_X, ROW_A_Y)
for name in ("dummy", "MN2A", "MN2B", "MN1", "MN2C", "MN2D", "dummy"):
    if name == "dummy":
        row.device("nmos", 3, 3, "VSS", "VSS", "VSS")
    elif name == "MN1":
        row.device("nmos", 3, 3, "VSS", "VBN", "VBN")
    else:
        row.device("nmos", 3, 3, "NR", "VBN", "ND")


def next_row(previous, name):
    # the lowest track clears the row below by a via pad and Metal1 spacing
    start = previous.top + 0.45
    for k, net in enumerate(CHANNELS[name]):
        track_y[(name, net)] = start + k * TRACK_PITCH
    y = start + (len(CHANNELS[name]) - 1) * TRACK_PITCH + FIRST_TRACK
    rows[name] = Row(ROW_X, y)
    return rows[name]


# PMOS mirror between well ties: dummy, MP1, MP2, MS1, dummy
row = next_row(rows["A"], "B")
row.tap("V1P2")
row.device("pmos", 1, 4, "V1P2", "V1P2", "V1P2")
row.device("pmos", 1, 4, "V1P2", "VBP", "VC")
row.device("pmos", 1, 4, "V1P2", "VBP", "VBP")
row.device("pmos", 1, 4, "V1P2", "VBP", "SENSE")
row.device("pmos", 1, 4, "V1P2", "V1P2", "V1P2")
row.tap("V1P2")
row.well()

# sense stack, upper half, and the cascodes
row = next_row(rows["B"], "C")
row.device("nmos", 0.15, 10, "SENSE", "VBN", "PD1")
row.device("nmos", 0.15, 10, "PD1", "VBN", "PD2")
row.device("nmos", 1, 1, "VBN", "VC", "VC")
row.device("nmos", 1, 1, "ND", "VC", "VBP")

# sense stack foot, kick, READY buffer and its discharge PMOS
row = next_row(rows["C"], "D")
row.device("nmos", 0.15, 10, "PD2", "VBN", "VSS")
row.device("nmos", 0.15, 0.13, "VSS", "NRDY", "VBP")
row.device("nmos", 0.15, 1, "VSS", "SENSE", "NRDY")
row.device("nmos", 0.15, 0.13, "VSS", "NRDY", "READY")
row.x += 1.0
row.device("pmos", 0.15, 4, "V1P2", "VBP", "READY")
row.device("pmos", 0.5, 0.13, "V1P2", "SENSE", "NRDY")
row.device("pmos", 0.3, 0.13, "V1P2", "NRDY", "READY")
row.tap("V1P2")
row.well()

ring_right = max(r.x for r in rows.values()) + 1.0
ring_top = max(rows["D"].top + 1.0, RES_Y + LAST_L + 1.0)

# wiring collected per net: points on each channel's track, points on each trunk
track_points = {key: [] for key in track_y}
trunk_points = {net: [] for net in TRUNKS}
ring_bottom_metal = RING_BOTTOM + STRIP - 0.14

for name, row in rows.items():
    for x, y, net in row.terminals:
        if name == "A" and net == "VSS":
            block.box("metal1", x - M1 / 2, ring_bottom_metal - 0.1, x + M1 / 2, y + 0.1)
            continue
        track = track_y[(name, net)]
        block.box("metal1", x - M1 / 2, track, x + M1 / 2, y + 0.1)
        via12(x, track)
        track_points[(name, net)].append(x)

for (name, net), y in track_y.items():
    if net in trunk_x:
        track_points[(name, net)].append(trunk_x[net])
        trunk_points[net].append(y)
        block.via_stack(trunk_x[net], y, 2, 3, 0.19)

# VSS of row D leaves on the right into the ring
vss_y = track_y[("D", "VSS")]
track_points[("D", "VSS")].append(ring_right - STRIP / 2)
via12(ring_right - STRIP / 2, vss_y)

# resistor segments side by side: R1 on the left twelve, R2 on the right twelve
for x, length in zip(segment_x, segment_l):
    block.place(("rhigh", {"w": "0.5u", "l": f"{length:.3f}u"}), x, RES_Y)
low_y = RES_Y - 0.28
for k in range(SEGMENTS - 1):
    if k % 2 == 0:
        y0 = RES_Y + min(segment_l[k:k + 2]) + 0.15
        y1 = RES_Y + max(segment_l[k:k + 2]) + 0.41
    else:
        y0, y1 = low_y - 0.13, low_y + 0.13
    block.box("metal1", segment_x[k] + 0.02, y0, segment_x[k + 1] + 0.48, y1)

# NR from the first segment straight along the bottom to the pair's sources
nr_x = segment_x[0] + 0.25
via12(nr_x, low_y)
track_points[("A", "NR")].append(nr_x)

# far end of R2 into the ring
vss_x = segment_x[-1] + 0.25
block.box("metal1", vss_x - 0.13, ring_bottom_metal - 0.1, vss_x + 0.13, low_y)

# CBP over the resistors and trunks: bottom plate VBP, top plate V1P2 through an island above
CBP_SIDE = 25.8
CBP_X, CBP_Y = 0.6, -0.2
block.place(("cmim", {"w": f"{CBP_SIDE}u", "l": f"{CBP_SIDE}u"}), CBP_X, CBP_Y)
plate_top = CBP_Y + CBP_SIDE + 0.6
vbp_y = track_y[("B", "VBP")]
block.via_stack(trunk_x["VBP"], vbp_y, 3, 5)

island_x = trunk_x["V1P2"]
island_y = plate_top + 1.2
block.box("topmetal1", island_x - 1.0, CBP_Y + CBP_SIDE - 3.0, island_x + 1.0, island_y + 1.0)
block.top_via(island_x, island_y)
block.via_stack(island_x, island_y, 3, 5)
trunk_points["V1P2"].append(island_y)
ring_top = max(ring_top, island_y + 1.0)

# CS over row D's channel: bottom plate VSS on the VSS track, top plate SENSE through an island
CS_SIDE = 5.0
cs_x = ring_right - 9.0
cs_y = track_y[("D", "VSS")] - 2.0
block.place(("cmim", {"w": f"{CS_SIDE}u", "l": f"{CS_SIDE}u"}), cs_x, cs_y)
block.via_stack(cs_x + 1.0, vss_y, 2, 5)
track_points[("D", "VSS")].append(cs_x + 1.0)
sense_y = track_y[("D", "SENSE")]
cs_island_x = cs_x + CS_SIDE + 1.4
block.box("topmetal1", cs_x + CS_SIDE - 2.0, sense_y - 1.0, cs_island_x + 1.0, sense_y + 1.0)
block.top_via(cs_island_x, sense_y)
block.via_stack(cs_island_x, sense_y, 2, 5)
track_points[("D", "SENSE")].append(cs_island_x)

# tracks and trunks
for (name, net), points in track_points.items():
    if points:
        y = track_y[(name, net)]
        block.hwire("metal2", min(points), max(points), y, 0.3)
for net, points in trunk_points.items():
    block.vwire("metal3", trunk_x[net], min(points), max(points), 0.3)

# substrate-tie ring
block.tie_ring(RING_LEFT, RING_BOTTOM, ring_right, ring_top, STRIP)

# ports and inner nets
block.label("metal1", "VSS", RING_LEFT + STRIP / 2, RING_BOTTOM + STRIP / 2, port=True)
block.label("metal3", "V1P2", trunk_x["V1P2"], island_y, port=True)
block.label("metal3", "VBP", trunk_x["VBP"], vbp_y, port=True)
ready_points = track_points[("D", "READY")]
block.label("metal2", "READY", max(ready_points), track_y[("D", "READY")], port=True)
for net, channel in (("VBN", "A"), ("ND", "A"), ("NR", "A"), ("VC", "B"), ("SENSE", "B"),
                     ("PD1", "C"), ("PD2", "C"), ("NRDY", "D")):
    block.label("metal2", net, max(track_points[(channel, net)]), track_y[(channel, net)])
block.label("metal1", "NR1", segment_x[11] + 0.65, low_y)

block.write(out)
