# birail_comparator layout from the kit's PCells; run by make with -rd out=FILE
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

block = Block("birail_comparator")
box, hwire, vwire, label, poly_contact = block.box, block.hwire, block.vwire, block.label, block.poly_contact
M1_WIRE = 0.26


def via(x, y, low, high):
    # 0.38 um square pads keep every enclosure and the Metal2 to 5 minimum area
    block.via_stack(x, y, low, high, pad=0.19)


def device(kind, w, l, x, y):
    block.place((kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}), x, y)


def tap(kind, x, y, width, length):
    block.place((kind, {"w": "%gu" % width, "l": "%gu" % length}), x, y)


class Row:
    """Devices abutted on one active strip; node k lies between devices k - 1 and k."""

    def __init__(self, kind, w, l, x, y, count):
        self.w, self.l, self.x, self.y, self.count = w, l, x, y, count
        self.pitch = l + 0.38
        for k in range(count):
            device(kind, w, l, x + k * self.pitch, y)

    def node_x(self, k):
        return self.x + k * self.pitch + 0.15

    def gate_x(self, k):
        return self.x + k * self.pitch + 0.34

    @property
    def top(self):
        return self.y + self.w

    def stripe_to(self, k, y):
        """Extend node k's contact stripe to height y."""
        x = self.node_x(k)
        edge = self.top if y > self.top else self.y
        box("metal1", x - 0.08, min(edge, y) - 0.13, x + 0.08, max(edge, y) + 0.13)
        box("metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def gate_bar(self, left):
        """Join every gate by a poly bar above the strip, contacted left of the first device."""
        y = self.top + 0.36
        for k in range(self.count):
            box("poly", self.gate_x(k), self.top, self.gate_x(k) + self.l, y)
        box("poly", left - 0.15, y - 0.16, self.gate_x(self.count - 1) + self.l, y + 0.16)
        poly_contact(left, y)
        return y


# load and gain rows, 16 and 8 series devices
X0 = 5.0
NA_TRUNK, NB_TRUNK, VSS_BAR, NC_TRUNK = 1.9, 3.4, 14.0, 38.4
RING_X, RING_Y = 43.0, 42.5

gain = Row("nmos", 1.2, 0.13, X0, 2.0, 8)
loads = {
    "diodea": (Row("nmos", 2.5, 0.13, X0, 5.0, 16), "na", "na"),
    "crossb": (Row("nmos", 3.12, 0.13, X0, 9.0, 16), "nb", "na"),
    "crossa": (Row("nmos", 3.12, 0.13, X0, 13.62, 16), "na", "nb"),
    "diodeb": (Row("nmos", 2.5, 0.13, X0, 18.24, 16), "nb", "nb"),
}
trunk = {"na": NA_TRUNK, "nb": NB_TRUNK}

for mid, (row, drain, gate) in loads.items():
    y_mid = row.y + row.w / 2
    hwire("metal1", trunk[drain], row.node_x(0), y_mid, M1_WIRE)
    via(trunk[drain], y_mid, 1, 3)
    y_gate = row.gate_bar(X0 - 0.4)
    hwire("metal1", trunk[gate], X0 - 0.4, y_gate, M1_WIRE)
    via(trunk[gate], y_gate, 1, 3)
    hwire("metal1", row.node_x(16), VSS_BAR, y_mid, M1_WIRE)
    via(VSS_BAR, y_mid, 1, 3)
    label("metal1", mid, row.node_x(8), y_mid)

y_gate = gain.gate_bar(X0 - 0.4)
hwire("metal1", NB_TRUNK, X0 - 0.4, y_gate, M1_WIRE)
via(NB_TRUNK, y_gate, 1, 3)
vwire("metal1", gain.node_x(0), 0.5, gain.y + 0.3, M1_WIRE)
y_nc = gain.y + gain.w / 2
hwire("metal1", gain.node_x(8), 10.0, y_nc, M1_WIRE)
via(10.0, y_nc, 1, 2)
hwire("metal2", 10.0, NC_TRUNK, y_nc)
via(NC_TRUNK, y_nc, 2, 3)
vwire("metal3", VSS_BAR, 0.5, loads["diodeb"][0].y + 1.25)
via(VSS_BAR, 0.5, 1, 3)

# input pair, cross-quad ABBA over BAAB between shorted dummies
UNIT_W, UNIT_L = 2.5, 4.0
DUMMY_LEFT, UNITS_X, DUMMY_RIGHT = 5.6, 10.88, 29.3
Y_LOW, Y_HIGH = 24.9, 30.4
lines = {
    "na_low": 22.5, "tail_low": 23.3, "nb_low": 24.1,
    "INN": 28.5, "INP": 29.3,
    "na_high": 33.7, "tail_high": 34.5, "nb_high": 35.3,
}
quad = {
    "high": (Row("pmos", UNIT_W, UNIT_L, UNITS_X, Y_HIGH, 4), ["na", "tail", "nb", "tail", "na"],
             ["INP", "INN", "INN", "INP"]),
    "low": (Row("pmos", UNIT_W, UNIT_L, UNITS_X, Y_LOW, 4), ["nb", "tail", "na", "tail", "nb"],
            ["INN", "INP", "INP", "INN"]),
}
dummies = {side: [Row("pmos", UNIT_W, UNIT_L, x, y, 1) for x in (DUMMY_LEFT, DUMMY_RIGHT)]
           for side, y in (("high", Y_HIGH), ("low", Y_LOW))}
box("nwell", 3.4, Y_LOW - 0.6, 36.2, Y_HIGH + UNIT_W + 0.5)
# one implant over each row, since the dummies' gaps are narrower than pSD spacing
for y in (Y_LOW, Y_HIGH):
    box("psd", DUMMY_LEFT - 0.18, y - 0.3, DUMMY_RIGHT + 4.68 + 0.18, y + UNIT_W + 0.3)

for side, (row, nodes, gates) in quad.items():
    outer = "_high" if side == "high" else "_low"
    for k, net in enumerate(nodes):
        y = lines[net + outer]
        row.stripe_to(k, y)
        via(row.node_x(k), y, 1, 2)
    # gates contacted on the channel side, the two rows at opposite ends of each gate
    for k, net in enumerate(gates):
        gx = row.gate_x(k)
        if side == "high":
            y_pad, x_pad = row.y - 0.42, gx + 0.5
            box("poly", gx, row.y - 0.62, gx + UNIT_L, row.y)
        else:
            y_pad, x_pad = row.top + 0.42, gx + UNIT_L - 0.5
            box("poly", gx, row.top, gx + UNIT_L, row.top + 0.62)
        poly_contact(x_pad, y_pad)
        vwire("metal1", x_pad, y_pad, lines[net], M1_WIRE)
        via(x_pad, lines[net], 1, 2)
    for dummy in dummies[side]:
        for k in (0, 1):
            dummy.stripe_to(k, lines["tail" + outer])
            via(dummy.node_x(k), lines["tail" + outer], 1, 2)
        gx = dummy.gate_x(0)
        if side == "high":
            y_pad = dummy.y - 0.42
            box("poly", gx, dummy.y - 0.62, gx + UNIT_L, dummy.y)
        else:
            y_pad = dummy.top + 0.42
            box("poly", gx, dummy.top, gx + UNIT_L, dummy.top + 0.62)
        poly_contact(gx + 0.5, y_pad)
        dummy.stripe_to(0, y_pad)
        hwire("metal1", dummy.node_x(0), gx + 0.5, y_pad, M1_WIRE)

# well ties of the pair, joining the two tail lines
for x in (3.9, 34.6):
    tap("ntap1", x, 28.0, 1.0, 1.0)
    vwire("metal1", x + 0.5, lines["tail_low"], lines["tail_high"], M1_WIRE)
    for y in (lines["tail_low"], lines["tail_high"]):
        via(x + 0.5, y, 1, 2)

# pair wiring; the tail lines run between the na and nb lines to keep the latch nodes apart
quad_left = quad["high"][0].node_x(0)
quad_right = quad["high"][0].node_x(4)
hwire("metal2", NA_TRUNK, quad_right, lines["na_high"])
hwire("metal2", NB_TRUNK, quad_right, lines["nb_high"])
hwire("metal2", NA_TRUNK, quad_right, lines["na_low"])
hwire("metal2", NB_TRUNK, quad_right, lines["nb_low"])
hwire("metal2", 4.4, 35.1, lines["tail_high"])
hwire("metal2", 4.4, 35.1, lines["tail_low"])
hwire("metal2", quad_left, DUMMY_RIGHT + 4.68, lines["INN"])
hwire("metal2", quad_left, 37.3, lines["INP"])
for net in ("na", "nb"):
    y_bottom = loads["diodea"][0].y + 1.25 if net == "na" else gain.top + 0.36
    vwire("metal3", trunk[net], y_bottom, lines[net + "_high"])
    via(trunk[net], lines[net + "_high"], 2, 3)
    via(trunk[net], lines[net + "_low"], 2, 3)

# tail source and second-stage source, one strip in the V1P2 well
# nodes: tail, tailmid, V1P2, tail, V1P2, sourcemid, nc
Y_BIAS = 37.6
bias = Row("pmos", 1.0, 4.0, 5.6, Y_BIAS, 6)
Y_NC, Y_VBP, Y_V1P2 = 36.4, 40.0, 40.8
box("nwell", 3.4, Y_BIAS - 0.5, 41.2, Y_BIAS + 1.9)
for k in (0, 3):
    bias.stripe_to(k, lines["tail_high"])
    via(bias.node_x(k), lines["tail_high"], 1, 2)
for k in (2, 4):
    bias.stripe_to(k, Y_V1P2)
    via(bias.node_x(k), Y_V1P2, 1, 2)
bias.stripe_to(6, Y_NC)
via(bias.node_x(6), Y_NC, 1, 2)
y_gate = bias.top + 0.36
for k in range(6):
    box("poly", bias.gate_x(k), bias.top, bias.gate_x(k) + 4.0, y_gate)
box("poly", bias.gate_x(0), y_gate - 0.16, bias.gate_x(5) + 4.0, y_gate + 0.16)
poly_contact(8.0, y_gate)
vwire("metal1", 8.0, y_gate, Y_VBP, M1_WIRE)
via(8.0, Y_VBP, 1, 2)
hwire("metal2", 8.0, 20.0, Y_VBP)
label("metal1", "tailmid", bias.node_x(1), Y_BIAS + 0.5)
label("metal1", "sourcemid", bias.node_x(5), Y_BIAS + 0.5)

# output inverter with one poly gate across both devices
outn = Row("nmos", 0.3, 0.3, 36.0, 35.6, 1)
outp = Row("pmos", 0.6, 0.3, 36.0, Y_BIAS, 1)
box("poly", outn.gate_x(0), outn.top, outn.gate_x(0) + 0.3, outp.y)
box("poly", outn.gate_x(0), 36.52, 37.6, 36.92)
poly_contact(37.34, 36.72)
vwire("metal1", outn.node_x(0), outn.y, outp.top, M1_WIRE)
hwire("metal1", 37.34, NC_TRUNK, 36.72, M1_WIRE)
vwire("metal1", NC_TRUNK, 36.72, Y_NC, M1_WIRE)
via(NC_TRUNK, Y_NC, 1, 3)
hwire("metal2", bias.node_x(6), NC_TRUNK, Y_NC)
vwire("metal3", NC_TRUNK, y_nc, Y_NC)
outn.stripe_to(1, 34.9)
hwire("metal1", outn.node_x(1), RING_X - 0.5, 34.9, M1_WIRE)
outp.stripe_to(1, Y_V1P2)
via(outp.node_x(1), Y_V1P2, 1, 2)

# V1P2 well ties
for x in (3.9, 39.4):
    tap("ntap1", x, Y_BIAS, 1.0, 1.0)
    vwire("metal1", x + 0.5, Y_BIAS + 0.5, Y_V1P2, M1_WIRE)
    via(x + 0.5, Y_V1P2, 1, 2)
hwire("metal2", 4.4, 39.9, Y_V1P2)

# tap filter capacitor: top plate INP, bottom plate VSS
CAP_X, CAP_Y = 17.0, 2.0
block.place(("cmim", {"w": "18.2u", "l": "18.2u"}), CAP_X, CAP_Y)
box("metal5", CAP_X + 7.0, 0.2, CAP_X + 8.0, CAP_Y)
via(CAP_X + 7.5, 0.5, 1, 5)
X_INP, Y_INP = 37.3, CAP_Y + 8.5
box("topmetal1", CAP_X + 17.0, Y_INP - 1.0, X_INP + 0.9, Y_INP + 1.0)
box("metal5", X_INP - 0.7, Y_INP - 0.8, X_INP + 0.7, Y_INP + 0.8)
box("topvia1", X_INP - 0.21, Y_INP - 0.21, X_INP + 0.21, Y_INP + 0.21)
via(X_INP, Y_INP, 3, 5)
vwire("metal3", X_INP, Y_INP, lines["INP"])
via(X_INP, lines["INP"], 2, 3)

# substrate ring
tap("ptap1", 0.0, 0.0, RING_X, 1.0)
tap("ptap1", 0.0, RING_Y, RING_X, 1.0)
tap("ptap1", 0.0, 1.0, 1.0, RING_Y - 1.0)
tap("ptap1", RING_X - 1.0, 1.0, 1.0, RING_Y - 1.0)
for x1, y1, x2, y2 in ((0, 0, RING_X, 1), (0, RING_Y, RING_X, RING_Y + 1), (0, 0, 1, RING_Y + 1),
                       (RING_X - 1, 0, RING_X, RING_Y + 1)):
    box("metal1", x1 + 0.08, y1 + 0.15, x2 - 0.08, y2 - 0.15)

# ports and probed nets
label("metal2", "INP", 36.0, lines["INP"], port=True)
label("metal2", "INN", 12.0, lines["INN"], port=True)
label("metal2", "VBP", 15.0, Y_VBP, port=True)
label("metal2", "V1P2", 20.0, Y_V1P2, port=True)
label("metal1", "VSS", 20.0, 0.5, port=True)
label("metal1", "OUT", outn.node_x(0), 36.6, port=True)
label("metal2", "na", 20.0, lines["na_high"])
label("metal2", "nb", 20.0, lines["nb_high"])
label("metal2", "tail", 20.0, lines["tail_high"])
label("metal2", "nc", 25.0, y_nc)

block.write(out)
