# birail_divider layout: two rows of rhigh units, the tap tree in a strip above them
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from draw import Block  # noqa: E402
from model.divider import CODES, TOP_TAP, UNITS  # noqa: E402

block = Block("birail_divider")
box, hwire, vwire, via_stack, label = block.box, block.hwire, block.vwire, block.via_stack, block.label
poly_contact = block.poly_contact

UNIT = ("rhigh", {"w": "0.5u", "l": "15.2u"})
NMOS = ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"})
PMOS = ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"})
PMOS_WIDE = ("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"})

PITCH = 0.68
COLUMNS = UNITS // 2 + 2
X0 = 2.0
ROW_Y = {"a": 2.2, "b": 19.0}
HEAD = {"bottom": -0.28, "top": 15.48}
WIDTH = 59.2
HEIGHT = 54.0
WIRE = 0.2
PAD = 0.19


def column_x(column):
    return X0 + column * PITCH


# string: row a runs units 1 to 80 left to right, row b units 81 to 160 right to left,
# with a dummy in columns 0 and 81 of each row
def unit_place(unit):
    if unit <= UNITS // 2:
        return "a", unit
    return "b", UNITS + 1 - unit


def unit_ends(unit):
    """Nets at the bottom and top of a unit; u0 is VSS and u160 is V0P6."""
    low, high = f"u{unit - 1}", f"u{unit}"
    return (low, high) if unit % 2 else (high, low)


for row, y in ROW_Y.items():
    for column in range(COLUMNS):
        block.place(UNIT, column_x(column), y)

ends = {}
for unit in range(1, UNITS + 1):
    row, column = unit_place(unit)
    bottom, top = unit_ends(unit)
    ends.setdefault(bottom, []).append((row, column, "bottom"))
    ends.setdefault(top, []).append((row, column, "top"))


def head_box(row, column, end, left=None):
    y = ROW_Y[row] + HEAD[end]
    x_left = column_x(column if left is None else left) + 0.02
    box("metal1", x_left, y - 0.13, column_x(column) + 0.48, y + 0.13)


# junctions: metal1 between neighbours, metal2 from row a up to row b for u80
junction = {}
for net, heads in ends.items():
    if len(heads) != 2:
        continue
    (row_1, column_1, end_1), (row_2, column_2, end_2) = heads
    if row_1 == row_2:
        head_box(row_1, max(column_1, column_2), end_1, left=min(column_1, column_2))
        junction[net] = (column_x(min(column_1, column_2)) + 0.25 + PITCH / 2, ROW_Y[row_1] + HEAD[end_1])
    else:
        x = column_x(column_1) + 0.25
        via_stack(x, ROW_Y[row_1] + HEAD[end_1], 1, 2, PAD)
        via_stack(x, ROW_Y[row_2] + HEAD[end_2], 1, 2, PAD)
        vwire("metal2", x, ROW_Y[row_1] + HEAD[end_1], ROW_Y[row_2] + HEAD[end_2], WIRE)

# dummies and the grounded end, all on VSS through the ring sides
for row in ROW_Y:
    for end in HEAD:
        y = ROW_Y[row] + HEAD[end]
        box("metal1", 0.5, y - 0.13, column_x(0) + 0.48, y + 0.13)
        box("metal1", column_x(COLUMNS - 1) + 0.02, y - 0.13, WIDTH - 0.5, y + 0.13)
(_, first, _), = ends["u0"]
head_box("a", first, "bottom", left=0)

# V0P6 leaves on metal2 between the rows
(_, last, _), = ends["u160"]
y_v0p6 = ROW_Y["b"] + HEAD["bottom"]
via_stack(column_x(last) + 0.25, y_v0p6, 1, 2, PAD)
hwire("metal2", 0.4, column_x(last) + 0.25, y_v0p6, WIRE)

# tap tree strip
Y_RAIL_VSS = 35.5
Y_BUS_LOW = 36.2
BUS_PITCH = 0.5
Y_NMOS = Y_BUS_LOW + 7 * BUS_PITCH + 1.7
Y_TAPSTACK = Y_NMOS + 0.75
TRACK_Y = [Y_NMOS + 1.4, Y_NMOS + 2.0, Y_NMOS + 2.6]
Y_TAP = Y_NMOS + 3.2
Y_PMOS = Y_NMOS + 4.1
Y_BUS_HIGH = Y_PMOS + 2.5
Y_RAIL_V1P2 = Y_BUS_HIGH + 7 * BUS_PITCH + 0.7
# the two gate nets of a level lie four lines apart, so that no two pads of one pair face each other
BUSES = ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "tb0", "tb1", "tb2", "tb3"]
bus_low = {net: Y_BUS_LOW + k * BUS_PITCH for k, net in enumerate(BUSES)}
bus_high = {net: Y_BUS_HIGH + k * BUS_PITCH for k, net in enumerate(BUSES)}
pad_low = [Y_NMOS - 0.55, Y_NMOS - 1.15]
pad_high = [Y_PMOS + 0.6 + 0.55, Y_PMOS + 0.6 + 1.15]
STRIP_LEFT, STRIP_RIGHT = 1.7, WIDTH - 1.7

for net in BUSES:
    hwire("metal3", 2.0, STRIP_RIGHT - 0.3, bus_low[net], WIRE)
    hwire("metal3", 2.0, STRIP_RIGHT - 0.3, bus_high[net], WIRE)
box("metal1", 0.5, Y_RAIL_VSS - 0.2, WIDTH - 0.5, Y_RAIL_VSS + 0.2)
box("metal1", STRIP_LEFT, Y_RAIL_V1P2 - 0.2, STRIP_RIGHT, Y_RAIL_V1P2 + 0.2)
box("nwell", STRIP_LEFT, Y_PMOS - 0.75, STRIP_RIGHT, Y_PMOS + 1.05)


def gate_down(gate_x, pad_x, pad_y, top_of_poly, bus_y):
    """Poly from a gate to a contact at (pad_x, pad_y), then metal2 to a metal3 bus."""
    box("poly", gate_x, min(pad_y, top_of_poly), gate_x + 0.13, max(pad_y, top_of_poly))
    if abs(pad_x - gate_x - 0.065) > 1e-6:
        box("poly", gate_x, pad_y - 0.16, pad_x + 0.15, pad_y + 0.16)
    poly_contact(pad_x, pad_y)
    via_stack(pad_x, pad_y, 1, 2, PAD)
    vwire("metal2", pad_x, pad_y, bus_y, WIRE)
    via_stack(pad_x, bus_y, 2, 3, PAD)


# well ties on V1P2
for x in (2.0, 35.0, 55.3):
    block.place(("ntap1", {"w": "1u", "l": "1u"}), x, Y_PMOS - 0.35)
    vwire("metal1", x + 0.5, Y_PMOS + 0.15, Y_RAIL_V1P2, 0.3)

# trim bit inverters: one poly gate joins the two TRIM buses, the output strap the two tb buses
for bit in range(4):
    x = 3.3 + 2.4 * bit
    block.place(NMOS, x + 0.5, Y_NMOS)
    block.place(PMOS_WIDE, x + 0.5, Y_PMOS)
    gate = x + 0.5 + 0.34
    box("poly", gate, Y_NMOS + 0.3, gate + 0.13, Y_PMOS)
    gate_down(gate, x + 1.9, pad_low[0], Y_NMOS, bus_low[f"TRIM{bit}"])
    gate_down(gate, x + 1.9, pad_high[0], Y_PMOS + 0.6, bus_high[f"TRIM{bit}"])
    source, drain = x + 0.65, x + 1.16
    vwire("metal1", source, Y_RAIL_VSS, Y_NMOS + 0.15, 0.16)
    vwire("metal1", source, Y_PMOS + 0.3, Y_RAIL_V1P2, 0.16)
    vwire("metal1", drain, bus_low[f"tb{bit}"], bus_high[f"tb{bit}"], 0.16)
    via_stack(drain, bus_low[f"tb{bit}"], 1, 3, PAD)
    via_stack(drain, bus_high[f"tb{bit}"], 1, 3, PAD)


# transmission-gate pairs in order of the tree, each between its two inputs;
# the pair of level l and index j sits at position (2j + 1) 2^l - 1
def pair_x(position):
    return 13.8 + 2.7 * position + (1.6 if position >= 8 else 0.0)


def pair_at(level, index):
    return (2 * index + 1) * 2 ** level - 1


tree_input = {}
for level in range(4):
    for index in range(CODES >> (level + 1)):
        x = pair_x(pair_at(level, index))
        block.place(NMOS, x, Y_NMOS)
        block.place(NMOS, x + 0.51, Y_NMOS)
        block.place(PMOS, x, Y_PMOS)
        block.place(PMOS, x + 0.51, Y_PMOS)
        nodes = [x + 0.15, x + 0.66, x + 1.17]
        for node in nodes:
            vwire("metal1", node, Y_NMOS + 0.15, Y_PMOS + 0.15, 0.16)
        # input a passes while TRIM is low, input b while it is high
        on_a, on_b = f"tb{level}", f"TRIM{level}"
        for k, (low, high) in enumerate(((on_a, on_b), (on_b, on_a))):
            gate = x + 0.34 + 0.51 * k
            gate_down(gate, gate + 0.065, pad_low[k], Y_NMOS, bus_low[low])
            gate_down(gate, gate + 0.065, pad_high[k], Y_PMOS + 0.3, bus_high[high])
        if level > 0:
            for child, node in ((2 * index, nodes[0]), (2 * index + 1, nodes[2])):
                y = TRACK_Y[level - 1]
                child_x = pair_x(pair_at(level - 1, child)) + 0.66
                via_stack(node, y, 1, 2, PAD)
                via_stack(child_x, y, 1, 2, PAD)
                hwire("metal2", child_x, node, y, WIRE)
        else:
            tree_input[2 * index] = nodes[0]
            tree_input[2 * index + 1] = nodes[2]
x_tap = pair_x(pair_at(3, 0)) + 0.66
via_stack(x_tap, Y_TAP, 1, 2, PAD)
hwire("metal2", x_tap, x_tap + 1.2, Y_TAP, WIRE)

# taps: metal2 from each junction of row b to its own metal3 track over the row,
# then metal4 up to the tree input
for code in range(CODES):
    tap = f"u{TOP_TAP - code}"
    x_junction, y_junction = junction[tap]
    x_input = tree_input[code]
    y_track = ROW_Y["b"] + 1.0 + 0.6 * code
    via_stack(x_junction, y_junction, 1, 2, PAD)
    vwire("metal2", x_junction, y_junction, y_track, WIRE)
    via_stack(x_junction, y_track, 2, 3, PAD)
    hwire("metal3", x_junction, x_input, y_track, WIRE)
    via_stack(x_input, y_track, 3, 4, PAD)
    vwire("metal4", x_input, y_track, Y_TAPSTACK, WIRE)
    via_stack(x_input, Y_TAPSTACK, 1, 4, PAD)

# substrate ring
block.place(("ptap1", {"w": f"{WIDTH}u", "l": "1u"}), 0.0, 0.0)
block.place(("ptap1", {"w": f"{WIDTH}u", "l": "1u"}), 0.0, HEIGHT - 1.0)
# the sides stop short of the corners, whose contacts would otherwise crowd those of the ends
side = ("ptap1", {"w": "1u", "l": f"{HEIGHT - 2.6:.2f}u"})
block.place(side, 0.0, 1.3)
block.place(side, WIDTH - 1.0, 1.3)
for x in (0.0, WIDTH - 1.0):
    for y in (1.0, HEIGHT - 1.3):
        box("psd", x - 0.03, y - 0.03, x + 1.03, y + 0.33)
for x0, y0, x1, y1 in ((0, 0, WIDTH, 1), (0, HEIGHT - 1, WIDTH, HEIGHT), (0, 0, 1, HEIGHT),
                       (WIDTH - 1, 0, WIDTH, HEIGHT)):
    box("metal1", x0 + 0.08, y0 + 0.15, x1 - 0.08, y1 - 0.15)

# ports
label("metal1", "VSS", WIDTH / 2, 0.5, port=True)
label("metal1", "V1P2", WIDTH / 2, Y_RAIL_V1P2, port=True)
label("metal2", "V0P6", 0.6, y_v0p6, port=True)
label("metal2", "TAP", x_tap + 1.1, Y_TAP, port=True)
for bit in range(4):
    label("metal3", f"TRIM{bit}", 2.2, bus_high[f"TRIM{bit}"], port=True)
    label("metal3", f"tb{bit}", 2.2, bus_low[f"tb{bit}"])

block.write(out)  # noqa: F821
